import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches.results_table import NOT_PRINTED, main, table


def write_run(runs, bench, text, folder="tt_wire_scale_1.0"):
    path = runs / "spec" / bench / folder / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


LANE = "bits_compared = 127\nbit_errors = {errors}\neye_height_mv = 150.5\n# note line\n"
CHANNEL = "short_loss_db = 2.059\nlong_loss_db = 6.46\nlong_fext_db = -26.0\npulse_error_pct = 0.008\n"


@pytest.fixture
def runs(tmp_path):
    write_run(tmp_path, "lane_long", LANE.format(errors=0))
    write_run(tmp_path, "lane_short", LANE.format(errors=0))
    write_run(tmp_path, "channel", CHANNEL, folder="tt")
    return tmp_path


def test_complete_run_has_no_problem(runs):
    lines, problems = table(runs)

    assert problems == []
    assert "| bit errors | 0 | 0 |  |" in lines
    assert "| eye height at the slicer input | 150.5 | 150.5 | mV |" in lines
    assert f"| trained deskew code | {NOT_PRINTED} | {NOT_PRINTED} |  |" in lines


def test_bit_error_fails(runs, capsys):
    write_run(runs, "lane_short", LANE.format(errors=3))

    with pytest.raises(SystemExit) as exit_info:
        main([str(runs)])
    assert "lane_short at tt: 3 bit errors" in str(exit_info.value)
    assert "| bit errors | 0 | 3 |  |" in capsys.readouterr().out


def test_crashed_lane_run_fails_but_the_table_prints(runs, capsys):
    write_run(runs, "lane_long", "lane_long: error: ngspice failed\n")

    with pytest.raises(SystemExit) as exit_info:
        main([str(runs)])
    assert "lane_long at tt did not finish" in str(exit_info.value)
    assert f"| bit errors | {NOT_PRINTED} | 0 |  |" in capsys.readouterr().out


def test_missing_bench_folder_fails(tmp_path):
    write_run(tmp_path, "lane_long", LANE.format(errors=0))

    _, problems = table(tmp_path)
    assert len(problems) == 2


def test_two_plain_tt_runs_of_one_bench_are_refused(runs):
    write_run(runs, "lane_long", LANE.format(errors=0), folder="tt")

    with pytest.raises(SystemExit):
        main([str(runs)])


@pytest.mark.parametrize("folder", ["tt_wire_scale_2.0", "tt_rscale_0.85_tx_rscale_1.15_tx_vdd_0.665_vdd_0.735_wire_scale_1.0"])
def test_other_tt_cases_are_left_out(runs, folder):
    write_run(runs, "lane_long", LANE.format(errors=5), folder=folder)

    lines, problems = table(runs)
    assert problems == []
    assert "| bit errors | 0 | 0 |  |" in lines


def test_only_other_tt_cases_give_no_run(tmp_path):
    write_run(tmp_path, "lane_long", LANE.format(errors=0), folder="tt_wire_scale_2.0")

    _, problems = table(tmp_path)
    assert any("lane_long at tt did not finish" in problem for problem in problems)


def test_make_lane_runs_the_benches_it_tabulates():
    # The recipe is checked without running it: its sim names real benches, and the
    # table reads the folder that the sim writes
    root = Path(__file__).resolve().parents[1]
    recipe = subprocess.run(["make", "-n", "lane"], cwd=root, capture_output=True, text=True, check=True).stdout
    sim = next(line for line in recipe.splitlines() if " sim " in line)
    table = next(line for line in recipe.splitlines() if "benches.results_table" in line)
    benches = {bench["name"] for bench in tomllib.loads((root / "signoff/lane.toml").read_text())["bench"]}

    named = sim.split(" sim ")[1].split()[1:4]
    assert set(named) == {"lane_long", "lane_short", "channel"} <= benches
    assert "--corner tt" in sim and "--at wire_scale=1" in sim
    assert re.search(r"--out (\S+)", sim).group(1) == table.split()[-1]
