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


# BISECTION

def test_thresholds_inside_and_beyond_the_bracket(monkeypatch):
    # the trim reaches zero for seeds 1 and 2, while seed 3's threshold lies beyond the
    # bracket at every code, so it must start again wide
    offsets = {1: 0.0031, 2: -0.0079, 3: 0.15}
    sessions = []

    def threshold(seed, code):
        return offsets[seed] + 0.002 * (code - TRIM_MIDDLE)

    def fake_session(env, name, common_mode, steps, samples):
        sessions.append((name, [step.seed for step in steps]))
        found = []
        for step in steps:
            decision = int(step.input_v > threshold(step.seed, step.code)) if step.evaluate else None
            found.append({"gate": 0.002 * step.code, "current": 1e-9, "decision": decision})
        return found

    monkeypatch.setattr(slicer_offset, "session", fake_session)
    result = slicer_offset.measure({}, "check", 0.35, {seed: [] for seed in offsets})
    for index, seed in enumerate(offsets):
        expected = threshold(seed, result["codes"][index])
        assert abs(result["trimmed"][index] - expected) <= slicer_offset.RESOLUTION / 2
    brackets = [seeds for name, seeds in sessions if name.endswith("_bracket")]
    assert brackets == [[3]]
    assert [seeds for name, seeds in sessions if name.endswith("_wide")] == [[3, 3]]

