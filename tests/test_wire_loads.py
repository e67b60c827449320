import json
import subprocess
import sys
from pathlib import Path

import pytest

from benches import wire_loads
from benches.wire_loads import (case_arguments, corner_table, find_run, folder_case, is_plain_case, main,
                                read_figures, result_rows, wall_minutes)

ROOT = Path(__file__).resolve().parents[1]
CORNERS = corner_table()

FIGURES = {"bits_compared": 128, "bit_errors": 0, "eye_height_mv": 137.7, "eye_width_ui": 0.8130,
           "energy_pj_per_bit": 0.2441}
SPLIT = "tt_rscale_0.85_tx_rscale_1.15_tx_vdd_0.665_vdd_0.735_wire_scale_2.0"

# Stands in for signoff sim: writes one run folder a bench as the real one names it, with
# the log text that FAKE_LOGS gives for "bench corner wire_scale" or else FIGURES
FAKE_SIGNOFF = """#!{python}
import json, os, sys
from pathlib import Path
args = sys.argv[1:]
corner = args[args.index("--corner") + 1]
out = Path(args[args.index("--out") + 1])
at = dict(args[index + 1].split("=") for index, word in enumerate(args) if word == "--at")
name = corner + "".join(f"_{{key}}_{{float(value)}}" for key, value in sorted(at.items()))
logs = json.loads(os.environ.get("FAKE_LOGS", "{{}}"))
for bench in ("lane_long", "lane_short"):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    key = f"{{bench}} {{corner}} {{float(at['wire_scale']):g}}"
    (folder / "command.log").write_text(logs.get(key, os.environ["FAKE_DEFAULT"]))
"""


def log_text(figures=None, extra=""):
    figures = {**FIGURES, **(figures or {})}
    return "".join(f"{name} = {value}\n" for name, value in figures.items()) + "# note\n" + extra


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def whole_run(root, logs=None):
    # folder layout of a whole sign-off run, split-die cases beside the plain ones at tt
    for route in ("long", "short"):
        for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
            write_log(root / "spec" / f"lane_{route}" / corner, (logs or {}).get((route, corner), log_text()))
        write_log(root / "spec" / f"lane_{route}" / SPLIT.replace("_wire_scale_2.0", ""), log_text({"bit_errors": 7}))
    return root


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    path = tmp_path / "fake_signoff"
    path.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    path.chmod(0o755)
    monkeypatch.setenv("FAKE_DEFAULT", log_text())
    return path


def sweep(tmp_path, fake_signoff, *options):
    record = tmp_path / "record.rst"
    argv = ["sweep", "--jobs", "2", "--out", str(tmp_path / "runs"), "--record", str(record),
            "--signoff", str(fake_signoff), *options]
    return argv, record


# FOLDERS AND CASES

@pytest.mark.parametrize("name, corner, scale, plain", [
    ("ss_cold", "ss_cold", 1, True),
    ("ss_cold_wire_scale_2.0", "ss_cold", 2, True),
    ("ss_cold_rscale_1.15_tx_rscale_1.15_tx_vdd_0.665_vdd_0.665_wire_scale_2.0", "ss_cold", 2, True),
    ("tt_rscale_1.0_tx_rscale_1.0_tx_vdd_0.7_vdd_0.7_wire_scale_1.0", "tt", 1, True),
    ("ss_cold_wire_scale_2.0", "ss_cold", 1, False),
    ("ss_hot", "ss_cold", 1, False),
    (SPLIT, "tt", 2, False),
    ("tt_wire_scale_abc", "tt", 1, False),
])
def test_plain_case_folders(name, corner, scale, plain):
    assert is_plain_case(name, corner, scale, CORNERS) is plain


def test_corner_names_with_underscores_are_split_at_the_corner():
    assert folder_case("ss_hot_tx_vdd_0.665", CORNERS) == ("ss_hot", {"tx_vdd": 0.665})


def test_every_case_is_folded_into_the_corners_own():
    arguments = case_arguments("ss_hot", 2, CORNERS)
    at = dict(arguments[index + 1].split("=") for index, word in enumerate(arguments) if word == "--at")

    assert arguments[:2] == ["--corner", "ss_hot"]
    assert at == {"wire_scale": "2", "vdd": "0.665", "rscale": "1.15", "tx_vdd": "0.665", "tx_rscale": "1.15"}


def test_estimate_counts_rounds_of_calls():
    assert wall_minutes(12, 8) == 2 * wire_loads.LANE_MINUTES
    assert wall_minutes(6, 8) == wire_loads.LANE_MINUTES
    assert wall_minutes(12, 2) == 6 * wire_loads.LANE_MINUTES
    assert wall_minutes(6, 1) == 6 * wire_loads.LANE_MINUTES


# FIGURES

def test_complete_log_has_no_problem(tmp_path):
    write_log(tmp_path, log_text())

    figures, problems = read_figures(tmp_path / "command.log")
    assert problems == [] and figures["eye_height_mv"] == 137.7


@pytest.mark.parametrize("text, problem", [
    (log_text().replace("eye_width_ui = 0.813\n", ""), "no eye_width_ui"),
    (log_text().replace("eye_width_ui = 0.813", "eye_width_ui = 0.8.13"), "eye_width_ui reads '0.8.13'"),
    (log_text().replace("energy_pj_per_bit = 0.2441", "energy_pj_per_bit = nan"), "energy_pj_per_bit reads 'nan'"),
    (log_text({"bits_compared": 96}), "only 96 bits compared"),
    (log_text(extra="eye_height_mv = 120.0\n"), "eye_height_mv printed twice"),
    ("lane_long: error: ngspice failed on lane_long.sp\n", "lane_long: error: ngspice failed"),
])
def test_missing_or_garbled_figures_fail(tmp_path, text, problem):
    write_log(tmp_path, text)

    _, problems = read_figures(tmp_path / "command.log")
    assert any(found.startswith(problem) for found in problems)


def test_whole_run_gives_the_plain_folder_not_the_split_one(tmp_path):
    root = whole_run(tmp_path)

    run = find_run(root, "long", "tt", "plain", CORNERS)
    assert run.finished and run.folder.name == "tt" and run.figures["bit_errors"] == 0


def test_missing_run_folder_is_a_failure(tmp_path):
    run = find_run(tmp_path, "short", "ss_hot", "doubled", CORNERS)

    assert not run.finished and "0 run folders" in run.problem


# THE SWEEP

def test_sweep_records_every_run_and_the_changes(tmp_path, fake_signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_LOGS", json.dumps({
        "lane_long ss_cold 2": log_text({"eye_height_mv": 127.8, "bit_errors": 10}),
    }))
    argv, record = sweep(tmp_path, fake_signoff, "--command", "make wire-loads JOBS=2")

    main(argv)
    text = record.read_text()
    assert "- Command: ``make wire-loads JOBS=2``" in text
    assert "- Runs that did not finish: 0 of 12" in text
    assert text.count("--at wire_scale=2 ") == 3 and text.count("--at wire_scale=1 ") == 3
    assert text.count(" finished") == 12
    rows = [line.split() for line in text.splitlines()]
    assert ["long", "ss_cold", "eye", "height", "(mV)", "137.7", "127.8", "-9.9"] in rows
    assert ["long", "ss_cold", "bit", "errors", "0", "of", "128", "10", "of", "128"] in rows
    assert "137.7" in capsys.readouterr().out


def test_sweep_takes_the_plain_runs_from_a_whole_run(tmp_path, fake_signoff):
    plain = whole_run(tmp_path / "whole", {("short", "ss_hot"): log_text({"eye_width_ui": 0.828})})
    argv, record = sweep(tmp_path, fake_signoff, "--plain", str(plain))

    main(argv)
    text = record.read_text()
    assert text.count("--at wire_scale=2 ") == 3 and "--at wire_scale=1 " not in text
    assert f"whole sign-off run in ``{plain}``" in text
    assert ["short", "ss_hot", "eye", "width", "(UI)", "0.828", "0.813", "-0.015"] in [
        line.split() for line in text.splitlines()]


def test_failed_run_is_recorded_and_fails_the_target(tmp_path, fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_LOGS", json.dumps({
        "lane_short ss_hot 2": "lane_short: error: deskew code 127: 1 of 3 falling edges leave the line\n",
        "lane_long tt 2": log_text().replace("eye_height_mv = 137.7", "eye_height_mv = ***"),
    }))
    argv, record = sweep(tmp_path, fake_signoff)

    with pytest.raises(SystemExit) as exit_info:
        main(argv)
    assert "lane_short at ss_hot, doubled loads" in str(exit_info.value)
    text = record.read_text()
    assert "- Runs that did not finish: 2 of 12" in text
    assert "failed: lane_short: error: deskew code 127" in text
    assert "failed: eye_height_mv reads '***'" in text
    rows = [line.split() for line in text.splitlines()]
    assert ["short", "ss_hot", "eye", "width", "(UI)", "0.813", "no", "figure"] in rows


def test_plain_folder_without_runs_fails_before_simulating(tmp_path, fake_signoff):
    argv, record = sweep(tmp_path, fake_signoff, "--plain", str(tmp_path / "nothing"))

    with pytest.raises(SystemExit):
        main(argv)
    assert not record.exists() and not (tmp_path / "runs").exists()


def test_result_rows_leave_a_missing_run_empty():
    _, rows = result_rows([])
    assert all(row[3] == row[4] == "no figure" and row[5] == "" for row in rows)


# MAKE

def test_make_targets_call_the_sweep_and_the_plan():
    lane = subprocess.run(["make", "-n", "lane", "JOBS=3"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.splitlines()
    sweep_lines = subprocess.run(["make", "-n", "wire-loads", "PLAIN=build/signoff/lane"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout

    plan = next(index for index, line in enumerate(lane) if "benches.wire_loads lane-plan --jobs 3" in line)
    sim = next(index for index, line in enumerate(lane) if " sim " in line)
    assert plan < sim and "-j 3" in lane[sim]
    assert "benches.wire_loads sweep" in sweep_lines and "--plain build/signoff/lane" in sweep_lines
    assert '--command "make wire-loads PLAIN=build/signoff/lane"' in sweep_lines


def test_a_linked_run_folder_keeps_its_name(tmp_path, monkeypatch):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    link = tmp_path / "repository" / "build" / "runs"
    link.parent.mkdir(parents=True)
    link.symlink_to(elsewhere)
    monkeypatch.setattr(wire_loads, "REPOSITORY", tmp_path / "repository")
    assert wire_loads.shown(link) == "build/runs"
    assert wire_loads.shown(elsewhere) == str(elsewhere)
    assert wire_loads.shown(None) == "none"
