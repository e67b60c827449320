import shutil
import subprocess

import numpy as np
import pytest

from benches import slicer_offset
from benches.slicer_offset import TRIM_MIDDLE, Step, TrimSearch, session, summary
from benches.spice_run import BenchError
from tests.conftest import ROOT

SLOTS = 6


def replay_rtl(tmp_path, sequences):
    """Trims and flags that the RTL gives after each slot, for pairs of (even, odd) vote counts."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on the path")
    votes = tmp_path / "votes.txt"
    lines = [f"{len(sequences)} {SLOTS}"]
    for sequence in sequences:
        lines += [f"{even} {odd}" for even, odd in sequence]
    votes.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "viepp_offset_cal.sv"),
                    str(ROOT / "tests" / "offset_cal_replay.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+votes={votes}"], check=True, capture_output=True,
                            text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("slot ")]
    assert len(rows) == len(sequences) * SLOTS
    return [[int(field) for field in row] for row in rows]


def replay_python(sequences):
    rows = []
    for index, sequence in enumerate(sequences):
        even, odd = TrimSearch(), TrimSearch()
        for slot, (ones_even, ones_odd) in enumerate(sequence):
            even.slot(ones_even)
            odd.slot(ones_odd)
            rows.append([index, slot, even.trim, odd.trim, int(even.busy), int(even.out_of_range),
                         int(odd.out_of_range)])
    return rows


def test_search_matches_the_rtl(tmp_path):
    generator = np.random.default_rng(7)
    sequences = [[(int(even), int(odd)) for even, odd in generator.integers(0, 9, size=(SLOTS, 2))]
                 for _ in range(40)]
    # every end: all ones, all zeros and ties (four of eight counts as a 0)
    sequences += [[(8, 0)] * SLOTS, [(0, 8)] * SLOTS, [(4, 5)] * SLOTS, [(5, 4)] * SLOTS]
    assert replay_python(sequences) == replay_rtl(tmp_path, sequences)


def search_for(threshold_code):
    """The search against a slicer whose decision turns to 0 above a code."""
    search = TrimSearch()
    while search.busy:
        search.slot(8 if search.trim <= threshold_code else 0)
    return search


@pytest.mark.parametrize("threshold_code", [0, 5, 15, 16, 23, 30])
def test_search_ends_on_the_last_code_that_reads_high(threshold_code):
    search = search_for(threshold_code)
    assert search.trim == threshold_code
    assert not search.out_of_range


def test_search_flags_both_ends():
    assert search_for(31).trim == 31 and search_for(31).out_of_range
    low = search_for(-1)
    assert low.trim == 0 and low.out_of_range


def test_search_refuses_a_slot_after_it_ends():
    search = search_for(10)
    with pytest.raises(BenchError):
        search.slot(8)


def result(trimmed, untrimmed, low, high, current, out_of_range=None):
    count = len(trimmed)
    return {
        "trimmed": np.array(trimmed), "untrimmed": np.array(untrimmed),
        "span_low": np.array(low), "span_high": np.array(high), "current": np.array(current),
        "out_of_range": np.zeros(count, bool) if out_of_range is None else np.array(out_of_range),
    }


def test_summary_takes_the_worst_in_either_order():
    first = result([0.002, -0.004], [0.030, -0.010], [-0.070, -0.060], [0.066, 0.072], [20e-9, -35e-9])
    second = result([-0.001, 0.0035], [-0.041, 0.005], [-0.058, -0.075], [0.080, 0.055], [-10e-9, 5e-9])
    for order in ([("a", first), ("b", second)], [("b", second), ("a", first)]):
        figures = summary(dict(order))
        assert figures["samples"] == 2
        assert figures["worst_trimmed_mv"] == pytest.approx(4.0)
        assert figures["worst_untrimmed_mv"] == pytest.approx(41.0)
        assert figures["trim_span_mv"] == pytest.approx(55.0)
        assert figures["worst_trim_current_na"] == pytest.approx(35.0)


def test_summary_span_uses_both_ends():
    figures = summary({"a": result([0.0], [0.0], [-0.045], [0.090], [0.0])})
    assert figures["trim_span_mv"] == pytest.approx(45.0)
    figures = summary({"a": result([0.0], [0.0], [-0.090], [0.048], [0.0])})
    assert figures["trim_span_mv"] == pytest.approx(48.0)


def test_summary_fails_on_missing_or_unequal_input():
    with pytest.raises(BenchError):
        summary({})
    with pytest.raises(BenchError):
        summary({"a": result([0.0], [0.0], [-0.06], [0.06], [0.0]),
                 "b": result([0.0, 0.0], [0.0, 0.0], [-0.06, -0.06], [0.06, 0.06], [0.0, 0.0])})
    with pytest.raises(BenchError):
        summary({"a": result([np.nan], [0.0], [-0.06], [0.06], [0.0])})


# SESSION LOG

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(log_text):
        def run(directory, name, text):
            log = directory / f"{name}.log"
            log.write_text(log_text)
            return log
        monkeypatch.setattr(slicer_offset, "run_ngspice", run)
        monkeypatch.setattr(slicer_offset, "includes", lambda env, names: [])
        return {"folder": tmp_path, "vdd": 0.7, "osdi": "model.osdi"}
    return install


def test_session_reads_gate_current_and_decision(fake_ngspice):
    stop = slicer_offset.STOP
    env = fake_ngspice(f"noise\nresult 0.36 2.5e-08 {stop} 0.69 0.01\nresult 0.29 -1e-08 {stop} 0 0\n")
    steps = [Step(seed=1, code=20), Step(seed=1, code=0, evaluate=False)]
    found = session(env, "check", 0.35, steps, {1: []})
    assert found[0]["gate"] == pytest.approx(0.01)
    assert found[0]["current"] == pytest.approx(25e-9)
    assert found[0]["decision"] == 1
    assert found[1]["gate"] == pytest.approx(-0.06)
    assert found[1]["decision"] is None


def test_session_decision_follows_the_outputs(fake_ngspice):
    stop = slicer_offset.STOP
    env = fake_ngspice(f"result 0.35 0 {stop} 0.02 0.68\n")
    assert session(env, "check", 0.35, [Step(seed=1, code=16)], {1: []})[0]["decision"] == 0


def test_session_accepts_a_run_stopped_once_resolved(fake_ngspice):
    stopped = slicer_offset.CLOCK_FALL + 20e-12
    env = fake_ngspice(f"result 0.35 0 {stopped} 0.02 0.40\n")
    assert session(env, "check", 0.35, [Step(seed=1, code=16)], {1: []})[0]["decision"] == 0


def test_only_evaluating_decks_stop_once_resolved(fake_ngspice):
    env = fake_ngspice("")
    text = slicer_offset.finish(slicer_offset.slicer_deck(env, 0.35, resolve=True), [])
    assert "Bresolved resolved 0 v=(time < 6.7500e-11) ? (v(outp)-v(outn))*(v(outp)-v(outn)) : 0" in text
    assert "stop when v(resolved) > 0.1225" in text
    assert "stop when" not in slicer_offset.finish(slicer_offset.slicer_deck(env, 0.35), [])


@pytest.mark.parametrize("log_text", [
    "",  # no result
    "result 0.35 0 1e-12 0.6 0.0\n",  # stopped before the clock fell
    f"result 0.35 0 {slicer_offset.CLOCK_FALL + 20e-12} 0.3 0.1\n",  # stopped early, unresolved
    "result 0.35 0 1 0.3 0.3\n",  # unresolved
    "result 0.35 zero 1 0.6 0.0\n",  # garbled
    "result 0.35 0 1 0.6\n",  # short line
])
def test_session_fails_on_a_bad_log(fake_ngspice, log_text):
    env = fake_ngspice(log_text)
    with pytest.raises(BenchError):
        session(env, "check", 0.35, [Step(seed=1, code=16)], {1: []})


def test_deck_solves_operating_points_by_source_stepping(fake_ngspice):
    env = fake_ngspice("")
    deck = slicer_offset.slicer_deck(env, 0.3)
    assert deck.index("option gminsteps=0 noopiter") > deck.index("pre_osdi model.osdi")
    text = slicer_offset.finish(deck, slicer_offset.step_lines(
        slicer_offset.Step(1, 16), 0.3, 0.7, {1: [("n.xslc.n1", 0.001)]}))
    assert text.index("option gminsteps=0 noopiter") < text.index("\ntran ")


def test_deck_with_a_nodeset_starts_from_newton(fake_ngspice):
    env = fake_ngspice("")
    nodes = {f"xslc.node{index}": 0.01 * index for index in range(8)}
    deck = slicer_offset.slicer_deck(env, 0.3, nodeset=nodes, latch_low=True)
    assert deck[deck.index(".control") + 3] == "option gminsteps=0"
    nodeset = [line for line in deck if line.startswith((".nodeset", "+ "))]
    assert len(nodeset) == 2 and "v(xslc.node7)=0.07" in nodeset[1]
    assert any(line.startswith("Rlatch_low q 0 ") for line in deck)


def test_session_reads_each_nodes_level(fake_ngspice):
    stop = slicer_offset.STOP
    env = fake_ngspice(f"node outp 0.01\nnode xslc.tail 0.69\nresult 0.36 2.5e-08 {stop} 0.69 0.01\n")
    found = session(env, "check", 0.35, [Step(seed=1, code=20)], {1: []}, probes=["outp", "xslc.tail"])
    assert found[0]["nodes"] == {"outp": 0.01, "xslc.tail": 0.69}
    env = fake_ngspice(f"node outp 0.01\nresult 0.36 2.5e-08 {stop} 0.69 0.01\n")
    with pytest.raises(BenchError, match="no level"):
        session(env, "check", 0.35, [Step(seed=1, code=20)], {1: []}, probes=["outp", "xslc.tail"])


# THRESHOLD

def test_thresholds_inside_and_beyond_the_bracket(monkeypatch):
    # seeds 1 and 2 lie inside the bracket at the reset code, seed 3 beyond it at every code
    offsets = {1: 0.0031, 2: -0.0079, 3: 0.15}
    names = []

    def threshold(seed, code):
        return offsets[seed] + 0.002 * (code - TRIM_MIDDLE)

    def fake_session(env, name, common_mode, steps, samples, nodeset=None, probes=()):
        names.append((name, nodeset is not None))
        found = []
        for step in steps:
            result = {"gate": 0.002 * step.code, "current": 1e-9, "decision": None}
            if step.evaluate:
                difference = step.input_v - threshold(step.seed, step.code)
                result["decision"] = int(difference > 0)
                times = np.linspace(0.0, slicer_offset.STOP, 60)
                result["wave"] = (times, difference * np.exp((times - slicer_offset.CLOCK_FALL) / 4e-12))
            if probes:
                result["nodes"] = {node: 0.1 for node in probes}
            found.append(result)
        return found

    monkeypatch.setattr(slicer_offset, "session", fake_session)
    result = slicer_offset.measure({}, "check", 0.35, {seed: [] for seed in offsets}, ["outp"])
    for index, seed in enumerate(offsets):
        assert result["trimmed"][index] == pytest.approx(threshold(seed, result["codes"][index]), abs=1e-6)
    # a code and select met before takes that operating point as its nodeset
    assert ("check_search0_code16_cal", True) in [(name.replace("slicer_offset_", ""), used) for name, used in names]
    assert all(used == ("_code" in name) for name, used in names)


def test_walk_steps_out_and_interpolates():
    times = np.linspace(0.0, slicer_offset.STOP, 80)

    def point(value, threshold):
        difference = value - threshold
        return (value, int(difference > 0), (times, difference * np.exp((times - slicer_offset.CLOCK_FALL) / 4e-12)))

    step = slicer_offset.STEP_V
    points = [point(0.0, -2.6 * step)]
    assert slicer_offset.next_input(points) == (None, pytest.approx(-step))
    points += [point(-step, -2.6 * step), point(-2 * step, -2.6 * step)]
    assert slicer_offset.next_input(points)[1] == pytest.approx(-3 * step)
    points.append(point(-3 * step, -2.6 * step))
    threshold, value = slicer_offset.next_input(points)
    assert value is None and threshold == pytest.approx(-2.6 * step, abs=1e-9)


def test_walk_doubles_beyond_the_bracket_and_stops_at_the_wide_one():
    times = np.linspace(0.0, slicer_offset.STOP, 10)
    wave = (times, np.full(10, 0.7))
    bracket = slicer_offset.BRACKET
    assert slicer_offset.next_input([(bracket - 0.001, 0, wave)])[1] == pytest.approx(bracket - 0.001 + slicer_offset.STEP_V)
    assert slicer_offset.next_input([(bracket, 0, wave)])[1] == pytest.approx(2 * bracket)
    assert slicer_offset.next_input([(0.16, 0, wave)])[1] == pytest.approx(slicer_offset.WIDE_BRACKET)
    assert slicer_offset.next_input([(slicer_offset.WIDE_BRACKET, 0, wave)]) == (None, None)


def test_interpolation_needs_opposite_signs_in_the_linear_range():
    times = np.linspace(0.0, slicer_offset.STOP, 40)
    saturated = (times, np.full(40, 0.6))
    assert slicer_offset.interpolated((0.0, saturated), (0.001, saturated)) is None
