import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import logic, logic_cases, logic_lane, train as train_module
from benches.logic_lane import (GROUP, LANES, SEGMENTS, TRAFFIC_GROUPS, WARM_UP_GROUPS, CaptureTiming, Impairment, Link, bits_group,
                                compare_words, group_bits, pack, route_of, unknown_captures, unpack)
from benches.spice_run import BenchError
from model.parameters import Parameters

UI = 62.5e-12
ROOT = Path(__file__).resolve().parents[1]


# CAPTURE MODEL

def test_unknown_window_straddles_the_change():
    timing = CaptureTiming(clock_to_output_ps=40, setup_ps=40, hold_ps=20)
    assert timing.window() == (20, 80)
    assert not timing.reads_unknown(1019, 1000)
    assert timing.reads_unknown(1020, 1000)
    assert timing.reads_unknown(1079, 1000)
    assert not timing.reads_unknown(1080, 1000)
    # the own falling edge is clean
    assert not timing.reads_unknown(1250, 1000)


def test_unknown_window_repeats_every_ck2o_period():
    timing = CaptureTiming()
    assert timing.reads_unknown(1000 + 50, 0)
    assert timing.reads_unknown(-450, 0)
    assert not timing.reads_unknown(1000 + 300, 0)


def test_unknown_captures_names_the_bits_hit():
    timing = CaptureTiming()
    rises = [200, 100, 460, 480, 250]
    # a capture at 530 ps is 70 ps after the edge at 460 and 50 ps after the one at 480
    assert unknown_captures(timing, 530, rises) == [2, 3]
    assert unknown_captures(timing, 400, rises) == []


@pytest.mark.parametrize("options", [
    {"clock_to_output_ps": 10, "hold_ps": 20},
    {"clock_to_output_ps": 220, "setup_ps": 40},
    {"setup_ps": -1},
])
def test_unknown_window_outside_the_high_phase_is_rejected(options):
    with pytest.raises(ValueError):
        CaptureTiming(**options)


# PACKING AND ROUTES

def test_observed_vector_matches_the_wrapper():
    text = (ROOT / "benches" / "logic_top.sv").read_text()
    fields = re.search(r"assign observed = \{([^}]*)\};", text).group(1)
    names = [name.strip() for name in fields.split(",")][::-1]
    expected = ["stream_pair" if name.startswith("stream_") else name for name in logic_cases.OBSERVED]
    assert names == list(dict.fromkeys(expected))
    assert "logic [2*LANES*8 + LANES*(5+5+7+5+1) + 18 - 1:0] observed;" in text
    low, width = logic_cases.OBSERVED["ref_sel"]
    assert low + width == 2 * LANES * 8 + LANES * (5 + 5 + 7 + 5 + 1) + 18


def test_pack_and_unpack_round_trip():
    fields = [3, 0, 31, 16, 7]
    assert unpack(pack(fields, 5), len(fields), 5) == fields
    with pytest.raises(ValueError):
        pack([32], 5)


def test_group_bits_put_the_first_bit_in_bit_zero():
    assert group_bits(0b0000_0011) == [1, 1, 0, 0, 0, 0, 0, 0]
    assert bits_group([1, 0, 0, 0, 0, 0, 0, 1]) == 0b1000_0001


def test_route_follows_segment_functions():
    assert route_of(0b01_01_01_01_01_01_01_10) == "long"
    assert route_of(0b01_01_01_01_11_11_11_11) == "short"
    assert route_of(0) is None
    assert set(SEGMENTS) == {"long", "short"}


# USER DATA

def words(count, start=0):
    return [[(start + index * 37 + bit * 1000) & 0xFFFF for bit in range(16)] for index in range(count)]


def packed(word):
    return pack(word, 16)


def test_compare_words_finds_the_latency():
    sent = words(100)
    received = [None, None, None] + [packed(word) for word in sent]
    assert compare_words(sent, received, 50) == (50, 0, 3)


def test_compare_words_counts_a_wrong_bit_and_an_unknown_word():
    sent = words(100)
    received = [packed(word) for word in sent]
    received[20] ^= 1 << (16 * 7)
    received[30] = None
    compared, errors, latency = compare_words(sent, received, 60)
    assert (compared, errors, latency) == (60, 2, 0)


def test_compare_words_without_a_match_fails_every_word():
    sent = words(100)
    received = [packed(word) for word in words(100, start=5)]
    assert compare_words(sent, received, 40) == (0, 40, None)


def test_compare_words_counts_missing_words_as_errors():
    sent = words(30)
    received = [packed(word) for word in sent]
    compared, errors, latency = compare_words(sent, received, 50)
    assert compared == 30 and errors == 20 and latency == 0


# LINK

class EchoModel:
    """Returns the group pushed lag_groups calls before, inverted where an offset is set."""

    lag_groups = 2

    def __init__(self, parameters, seed, *, offset_even_v=0.0, offset_odd_v=0.0, clock_shift_s=0.0,
                 reference_error_v=0.0, noise_v=0.0, jitter_s=0.0, reference_tau_s=0.0):
        self.flip = offset_even_v != 0.0
        self.history = [[0] * GROUP, [0] * GROUP]
        self.calls = []

    def step(self, sent, aggressor_low, aggressor_high, *, deskew, trim_even, trim_odd, reference_trim,
             calibrate):
        self.calls.append((list(aggressor_low), list(aggressor_high)))
        self.history.append(list(sent))
        out = self.history.pop(0)
        return [bit ^ 1 for bit in out] if self.flip else out

    @staticmethod
    def step_all(models, sent, aggressor_low, aggressor_high, codes):
        return [model.step(*groups, **code) for model, *groups, code in zip(models, sent, aggressor_low, aggressor_high, codes)]

    def replay_lines(self, sent, aggressor_low, aggressor_high):
        return np.asarray(sent)

    def replay_bits(self, bits, *, deskew, trim_even, trim_odd, reference_trim):
        out = np.concatenate([np.zeros((self.lag_groups, GROUP), dtype=int), bits[:-self.lag_groups]])
        return out ^ 1 if self.flip else out


def codes(deskew=40, calibrate=0):
    return [dict(deskew=deskew, trim_even=16, trim_odd=16, reference_trim=16, calibrate=calibrate)] * LANES


def test_link_counts_errors_after_the_lag():
    link = Link({"long": None}, 1, {3: Impairment(offset_even_v=0.1)}, model_class=EchoModel, reference_tau_s=0.0)
    for step in range(10):
        streams = [(step * 29 + bit) & 0xFF for bit in range(LANES)]
        link.step(streams, codes(deskew=step % 2), "long")
    logs = link.logs["long"]
    assert logs[0].errors == 0 and logs[0].bits == 8 * GROUP
    assert logs[3].errors == 8 * GROUP


def test_link_change_replaces_one_bit_on_every_route():
    link = Link({"long": None, "short": None}, 1, model_class=EchoModel, reference_tau_s=0.0)
    for _ in range(4):
        link.step([0x00] * LANES, codes(), "long")
    before = {route: list(models) for route, models in link.models.items()}
    link.reset_logs()
    link.change(3, Impairment(offset_even_v=0.1))
    for _ in range(6):
        link.step([0x00] * LANES, codes(), "long")
    for route, models in link.models.items():
        assert models[3] is not before[route][3] and models[3].flip
        assert all(models[bit] is before[route][bit] for bit in range(LANES) if bit != 3)
    assert link.impairments[3].offset_even_v == 0.1
    logs = link.logs["long"]
    assert logs[3].errors == 6 * GROUP and logs[2].errors == 0 and logs[2].bits == 6 * GROUP


def test_link_skips_calibration_groups_and_closes_an_unknown_route():
    link = Link({"long": None}, 1, model_class=EchoModel, reference_tau_s=0.0)
    for _ in range(5):
        link.step([0x55] * LANES, codes(calibrate=1), "long")
    assert link.logs["long"][0].bits == 0
    assert link.step([0x55] * LANES, codes(), None) == [0] * LANES
    assert link.route_mismatches == 1


def test_unmatched_route_closes_the_eye_but_not_calibration():
    link = Link({"long": None}, 1, model_class=EchoModel, reference_tau_s=0.0)
    for _ in range(3):
        link.step([0x55] * LANES, codes(), "long")
    assert link.step([0x55] * LANES, codes(), "long", matched=False) == [0] * LANES
    assert link.step([0x55] * LANES, codes(calibrate=1), "long", matched=False) == [0x55] * LANES
    assert link.logs["long"][0].bits == 1 * GROUP


def test_link_takes_neighbours_as_aggressors():
    link = Link({"long": None}, 1, model_class=EchoModel, reference_tau_s=0.0)
    streams = [bit for bit in range(LANES)]
    link.step(streams, codes(), "long")
    low, high = link.models["long"][5].calls[0]
    assert low == group_bits(4) and high == group_bits(6)
    # the outer bits see a bench PRBS on their outer side
    low, high = link.models["long"][0].calls[0]
    assert high == group_bits(1) and len(low) == GROUP


def test_replay_uses_the_traffic_after_calibration():
    link = Link({"long": None}, 1, {3: Impairment(offset_even_v=0.1)}, model_class=EchoModel, reference_tau_s=0.0)
    link.step([0x00] * LANES, codes(), "long")
    assert link.traffic["long"] == []
    link.step([0x00] * LANES, codes(calibrate=1), "long")
    with pytest.raises(ValueError, match="training traffic"):
        link.replay("long", 0, [(40, 16)], (16, 16))
    for step in range(TRAFFIC_GROUPS + 5):
        link.step([(step * 37 + bit) & 0xFF for bit in range(LANES)], codes(), "long")
    assert len(link.traffic["long"]) == TRAFFIC_GROUPS
    assert link.replay("long", 0, [(40, 16), (41, 16)], (16, 16)) == [0, 0]
    assert link.replay("long", 3, [(40, 16)], (16, 16)) == [(TRAFFIC_GROUPS - 2 - WARM_UP_GROUPS) * GROUP]


def test_reference_residual_is_taken_from_the_midpoint_of_the_levels():
    parameters = small_parameters()
    # the reference sits on the midpoint, so a 12 mV error needs trim code 4
    assert logic_cases.reference_residual(parameters, 12e-3, 4) == pytest.approx(0.0, abs=1e-12)
    assert logic_cases.reference_residual(parameters, 12e-3, 16) == pytest.approx(12e-3)


def test_sampling_instant_interpolates_between_codes():
    parameters = small_parameters()
    whole = logic_cases.sampling_instant(parameters, 40)
    assert logic_cases.sampling_instant(parameters, 40.5) == pytest.approx(whole + 0.5e-12)
    assert logic_cases.local_step(parameters, 40) == pytest.approx(1e-12)


# RESULTS

def result_text(**changes):
    values = {"case": "reset", "passed": True, "reason": "", "figures": {"unknown_outputs": 0}}
    values.update(changes)
    return json.dumps(values)


def test_result_parses():
    assert logic.parse_result(result_text(), "reset")["figures"] == {"unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    result_text(case="other"),
    result_text(passed="yes"),
    result_text(passed=False, reason=""),
    result_text(figures=None),
    result_text(figures={"unknown_outputs": "none"}),
    json.dumps({"case": "reset", "passed": True, "reason": "", "figures": {"x": math.inf}}).replace("Infinity", "1e999"),
])
def test_bad_result_cannot_pass(text):
    with pytest.raises(BenchError):
        logic.parse_result(text, "reset")


class FakeRunner:
    """Stands in for the cocotb runner: writes a chosen result and results file, or crashes."""

    def __init__(self, result=None, failures=0, crash=None):
        self.result, self.failures, self.crash = result, failures, crash

    def test(self, *, test_dir, extra_env, **options):
        if self.crash:
            raise self.crash
        if self.result is not None:
            with open(extra_env["LOGIC_RESULT"], "w") as file:
                file.write(self.result)
        path = test_dir / "results.xml"
        path.write_text(f'<testsuites><testsuite tests="1" failures="{self.failures}"></testsuite></testsuites>')
        return path


def test_run_case_reads_the_result(tmp_path):
    result = logic.run_case(FakeRunner(result_text()), "reset", tmp_path, {})
    assert result["passed"]


@pytest.mark.parametrize("runner", [
    FakeRunner(None),
    FakeRunner(result_text(), failures=1),
    FakeRunner(crash=SystemExit(1)),
    FakeRunner(crash=RuntimeError("vvp died")),
])
def test_run_case_without_a_clean_result_fails(tmp_path, runner):
    with pytest.raises(BenchError):
        logic.run_case(runner, "reset", tmp_path, {})


def test_stale_result_is_not_reused(tmp_path):
    (tmp_path / "reset").mkdir()
    (tmp_path / "reset" / "result.json").write_text(result_text())
    with pytest.raises(BenchError, match="no result"):
        logic.run_case(FakeRunner(None), "reset", tmp_path, {})


def test_sources_listing_a_missing_file_fails(tmp_path):
    listing = tmp_path / "sources.f"
    listing.write_text("rtl/no_such_module.sv\n")
    with pytest.raises(BenchError, match="missing"):
        logic.sources(listing)
    with pytest.raises(BenchError, match="missing"):
        logic.sources(tmp_path / "none.f")


# BENCH

def fake_results(failing=()):
    results = {}
    for case in logic.CASES:
        figures = {"code_changes": 10, "code_changes_without_reset": 0, "early_window_words": 0}
        if case == "reset":
            figures["unknown_outputs"] = 0
        if case == "routes_prbs":
            figures["long_training_time_us"] = 1.25
        if case in logic.SHIFT_CASES:
            figures["misses"] = 0
        passed = case not in failing
        results[case] = {"case": case, "passed": passed, "reason": "" if passed else "window edge taken",
                         "figures": figures}
    return results


def run_main(monkeypatch, capsys, tmp_path, results, errors=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "parameter_files", lambda: {})
    monkeypatch.setattr(logic, "build", lambda folder: None)

    def run_case(runner, case, folder, parameter_sets):
        if case in errors:
            raise BenchError(f"case {case}: no result was written")
        return results[case]

    monkeypatch.setattr(logic, "run_case", run_case)
    try:
        logic.main([])
        code = 0
    except SystemExit as exit:
        code = exit.code
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, separator, number = line.partition(" = ")
        if separator and not name.startswith("#"):
            figures[name] = float(number)
    return code, figures, out


def test_bench_counts_failed_cases(monkeypatch, capsys, tmp_path):
    code, figures, out = run_main(monkeypatch, capsys, tmp_path, fake_results(failing=["even_window"]))
    assert code == 0
    assert figures == {"cases": len(logic.CASES), "failures": 1, "window_shift_misses": 0,
                       "reset_unknown_outputs": 0, "training_time_us": 1.25, "code_changes_without_reset": 0}
    assert f"# code_changes = {10 * len(logic.CASES)}" in out
    assert "# case even_window: FAIL window edge taken" in out


def test_bench_counts_missed_shifts_apart_from_failed_cases(monkeypatch, capsys, tmp_path):
    results = fake_results()
    for misses, case in enumerate(logic.SHIFT_CASES, start=2):
        results[case].update(passed=False, reason="no deskew window")
        results[case]["figures"]["misses"] = misses
    code, figures, out = run_main(monkeypatch, capsys, tmp_path, results)
    assert code == 0
    assert figures["failures"] == 0
    assert figures["window_shift_misses"] == 5


def test_shift_case_without_its_count_exits_non_zero(monkeypatch, capsys, tmp_path):
    results = fake_results()
    del results[logic.SHIFT_CASES[0]]["figures"]["misses"]
    code, figures, out = run_main(monkeypatch, capsys, tmp_path, results)
    assert code not in (0, None)
    assert "window_shift_misses" not in figures


def test_case_without_its_divider_counts_exits_non_zero(monkeypatch, capsys, tmp_path):
    results = fake_results()
    del results["even_window"]["figures"]["code_changes_without_reset"]
    code, figures, out = run_main(monkeypatch, capsys, tmp_path, results)
    assert code not in (0, None)
    assert "code_changes_without_reset" not in figures


def test_bench_sums_code_changes_without_a_reset(monkeypatch, capsys, tmp_path):
    results = fake_results()
    results["reset"]["figures"]["code_changes_without_reset"] = 2
    code, figures, out = run_main(monkeypatch, capsys, tmp_path, results)
    assert code == 0
    assert figures["code_changes_without_reset"] == 2


def test_bench_with_a_case_that_cannot_run_exits_non_zero(monkeypatch, capsys, tmp_path):
    code, figures, out = run_main(monkeypatch, capsys, tmp_path, fake_results(), errors=["reset"])
    assert code not in (0, None)
    assert "failures" not in figures and "cases" not in figures


def test_bench_without_parameter_sets_exits_non_zero(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "PARAMETER_SETS", {"long": tmp_path / "none.json"})
    with pytest.raises(SystemExit) as exit:
        logic.main([])
    assert exit.value.code not in (0, None)


# REFERENCE FILTER

def netlist_value(text, name):
    """The value of an element of rx_reference, before its scale parameter."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kp])\*[rc]scale\}}", text, flags=re.MULTILINE)
    assert match, f"{name} not found in rx_reference"
    return float(match.group(1)) * {"k": 1e3, "p": 1e-12}[match.group(2)]


def test_reference_filter_matches_the_netlist():
    text = (ROOT / "spice" / "rx_reference.sp").read_text()
    assert netlist_value(text, "Rckp") == netlist_value(text, "Rckn") == logic_lane.PAD_OHMS
    assert netlist_value(text, "Cfilter") == logic_lane.FILTER_FARADS
    assert netlist_value(text, "Rcentre") == logic_lane.CENTRE_OHMS
    # the ladder's rungs are half its legs, so it looks like one rung from its top node
    rung, leg = netlist_value(text, "Rrung3"), netlist_value(text, "Rleg4")
    assert leg == 2 * rung
    assert netlist_value(text, "Rtrim") + rung == logic_lane.TRIM_PATH_OHMS


def test_reference_time_constants():
    assert logic_lane.reference_tau_s("short") == pytest.approx(47.62e-9, rel=1e-3)
    assert logic_lane.reference_tau_s("long") == pytest.approx(44.94e-9, rel=1e-3)
    assert logic_lane.reference_tau_s("short", 1.15, 1.10) == pytest.approx(60.24e-9, rel=1e-3)
    assert logic_lane.reference_tau_s("long", *logic_lane.corner_passives("ss_hot")) == pytest.approx(56.85e-9, rel=1e-3)
    assert logic_lane.corner_passives("ff_cold") == (0.85, 0.90)
    with pytest.raises(ValueError, match="no corner"):
        logic_lane.corner_passives("nokit_corner")


def test_scan_waits_are_sized_for_the_slowest_filter():
    package = (ROOT / "rtl" / "viepp_pkg.sv").read_text()
    tau_ps = int(re.search(r"REFERENCE_TAU_PS\s*=\s*(\d+);", package).group(1))
    slowest = max(logic_lane.reference_tau_s(route, *logic_lane.corner_passives(corner))
                  for route in ("long", "short") for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"))
    assert slowest <= tau_ps * 1e-12 < slowest + 10e-12


def test_training_takes_the_passives_of_the_run(monkeypatch):
    parameters = small_parameters()
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_CSCALE", raising=False)
    assert train_module.training_tau_s(parameters) == pytest.approx(logic_lane.reference_tau_s("long"))
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.15")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.10")
    assert train_module.training_tau_s(parameters) == pytest.approx(logic_lane.reference_tau_s("long", 1.15, 1.10))
    monkeypatch.delenv("SIGNOFF_CSCALE")
    with pytest.raises(BenchError, match="only one"):
        train_module.training_tau_s(parameters)


def test_training_on_a_set_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_CSCALE", raising=False)
    parameters = small_parameters()
    parameters.corner = "nokit_corner"
    with pytest.raises(BenchError, match="reference filter"):
        train_module.training_tau_s(parameters)


# TRAINING

def small_parameters():
    step = 0.5e-12
    rise = [0.0] * 20 + [0.2] * 20
    return Parameters(
        route="long", corner="tt", generated_by="tests/test_logic_bench.py", vdd=0.7, ui_s=UI, step_s=step,
        zero_v=0.05, one_v=0.25, reference_v=0.15, edge_start_s=0.0, rise_v=rise,
        fall_v=[-value for value in rise], rise_tail_s=0.0, fall_tail_s=0.0,
        reference_trim_v=[(code - 16) * 1e-3 for code in range(32)], clock_average_v=0.15,
        aggressor_start_s=0.0, aggressor_low_v=[0.0] * 8, aggressor_high_v=[0.0] * 8,
        clock_aggressor_start_s=0.0, clock_aggressor_v=[0.0] * 8, clock_slope_v_per_s=3e10,
        trim_offset_v=[(code - 15.5) * 3.2e-3 for code in range(32)], aperture_s=3e-12, decision_time_s=20e-12,
        sample_even_s=[120e-12 + code * 1e-12 for code in range(128)],
        sample_odd_s=[57.5e-12 + code * 1e-12 for code in range(128)],
        data_crossing_s=12e-12, energy_pj_per_bit=0.3, energy_breakdown_fj={"driver": 100.0})


def test_train_returns_codes_of_a_passed_run(monkeypatch, tmp_path):
    figures = {"trim_even": 14, "trim_odd": 17, "deskew": 63, "reference_trim": 16, "training_time_us": 1.3}
    monkeypatch.setattr(train_module, "build", lambda folder: None)
    monkeypatch.setattr(train_module, "run_case", lambda *args: {"case": "train", "passed": True, "reason": "",
                                                                 "figures": figures})
    trained = train_module.train(small_parameters(), tmp_path)
    assert trained == {"trim_even": 14, "trim_odd": 17, "deskew": 63, "reference_trim": 16,
                       "training_time_us": 1.3}
    assert (tmp_path / "train_long.json").is_file()


@pytest.mark.parametrize("result", [
    {"case": "train", "passed": False, "reason": "no link-up within 6000 words", "figures": {}},
    {"case": "train", "passed": True, "reason": "", "figures": {"trim_even": 14}},
])
def test_train_without_codes_raises(monkeypatch, tmp_path, result):
    monkeypatch.setattr(train_module, "build", lambda folder: None)
    monkeypatch.setattr(train_module, "run_case", lambda *args: result)
    with pytest.raises(BenchError):
        train_module.train(small_parameters(), tmp_path)
