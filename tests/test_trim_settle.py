import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import trim_settle


@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on the path")
    folder = tmp_path_factory.mktemp("trim_settle")
    built = trim_settle.compile_logic({"folder": folder})
    subprocess.run(["vvp", "-n", str(built["plan"])], cwd=folder, check=True, capture_output=True)
    return trim_settle.read_log(folder / "trim_settle_rtl.log")


def test_every_slot_counts_one_word_after_its_trim_change(plan):
    slots = trim_settle.counted_groups(plan)
    changes = sorted({time for bit, time, *_ in plan["trims"] if bit == 0})
    timing = plan["timing"]
    assert len(slots) == 6
    for slot, groups in enumerate(slots):
        assert groups[1] == groups[0] + 1
        first = timing["first_fall_ps"] + 4 * timing["ck8_ps"] * groups[0]
        change = max(time for time in changes if time < first)
        # seven trim node time constants at ss_cold after each step of the search
        if slot > 0:
            assert first - change > 7 * 5800


def test_clock_rises_only_inside_the_spans(plan):
    spans = trim_settle.clocked_spans(plan)
    timing = plan["timing"]
    line = trim_settle.clock_source("ck", spans, timing["first_fall_ps"] * 1e-12, timing["ck8_ps"] * 1e-12,
                                    0.0, 0.7)
    values = np.array([float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()])
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    rises = times[1:][(levels[1:] > 0.35) & (levels[:-1] <= 0.35)]
    assert len(rises) > 0
    for rise in rises:
        assert any(start <= rise <= end for start, end in spans)
    trim_settle.check_counted(plan, spans)


# RUNNING CLOCK

PERIOD = 125e-12
VDD = 0.7


def free_clock_wave(monkeypatch, after_zero, after_one, threshold=1e-3, levels=None, cycles=None, stop=None):
    """Clock and outputs of a slicer whose threshold follows its last decision, on a 0.5 ps grid.

    An evaluation's output difference grows as (input - threshold) * exp(t / 5 ps), held at vdd.
    """
    monkeypatch.setattr(trim_settle, "RUNNING_RUN_IN_CYCLES", 4)
    levels = trim_settle.running_levels(threshold) if levels is None else levels
    inputs = [levels[0]] * 4 + list(levels)
    cycles = len(inputs) if cycles is None else cycles
    stop = trim_settle.RUNNING_FIRST + PERIOD * (cycles - 1) + 60e-12 if stop is None else stop
    time = np.arange(0.0, stop, 0.5e-12)
    clock = np.full(len(time), VDD)
    difference = np.zeros(len(time))
    last = 0
    for cycle in range(cycles):
        fall = trim_settle.RUNNING_FIRST + PERIOD * cycle + 3e-12
        clock[(time >= fall) & (time < fall + PERIOD / 2)] = 0.0
        active = (time >= fall) & (time < fall + PERIOD / 2)
        threshold_now = after_one if last else after_zero
        growth = (inputs[cycle] - threshold_now) * np.exp((time[active] - fall) / 5e-12)
        difference[active] = np.clip(growth, -VDD, VDD)
        last = 1 if inputs[cycle] > threshold_now else 0
    return {"time": time, "v(ck)": clock,
            "v(outp)": np.maximum(difference, 0.0), "v(outn)": np.maximum(-difference, 0.0)}


def test_free_clock_thresholds_known_answer(monkeypatch):
    wave = free_clock_wave(monkeypatch, after_zero=1.37e-3, after_one=0.62e-3)
    after_zero, after_one = trim_settle.running_thresholds(wave, VDD, PERIOD, 1e-3)
    assert after_zero == pytest.approx(1.37e-3, abs=2e-6)
    assert after_one == pytest.approx(0.62e-3, abs=2e-6)


def test_worst_shift_takes_the_larger_either_way():
    assert trim_settle.worst_shift(1e-3, 1.5e-3, -1e-3) == pytest.approx(-2e-3)
    assert trim_settle.worst_shift(1e-3, -1e-3, 1.5e-3) == pytest.approx(-2e-3)
    assert trim_settle.worst_shift(0.0, 0.3e-3, -0.2e-3) == pytest.approx(0.3e-3)
    assert trim_settle.worst_shift(0.0, -0.2e-3, 0.3e-3) == pytest.approx(0.3e-3)


def test_free_clock_without_a_change_of_decision_fails(monkeypatch):
    wave = free_clock_wave(monkeypatch, after_zero=20e-3, after_one=20e-3)
    with pytest.raises(trim_settle.BenchError, match="do not change once"):
        trim_settle.running_thresholds(wave, VDD, PERIOD, 1e-3)


def test_free_clock_decided_high_in_the_run_in_fails(monkeypatch):
    wave = free_clock_wave(monkeypatch, after_zero=-20e-3, after_one=-20e-3)
    with pytest.raises(trim_settle.BenchError, match="first step"):
        trim_settle.running_thresholds(wave, VDD, PERIOD, 1e-3)


def test_free_clock_stopped_early_fails(monkeypatch):
    wave = free_clock_wave(monkeypatch, after_zero=1.37e-3, after_one=1.37e-3, cycles=20)
    with pytest.raises(trim_settle.BenchError, match="evaluations"):
        trim_settle.running_thresholds(wave, VDD, PERIOD, 1e-3)


def test_free_clock_cut_inside_an_evaluation_fails(monkeypatch):
    levels = trim_settle.running_levels(1e-3)
    stop = trim_settle.RUNNING_FIRST + PERIOD * (4 + len(levels) - 1) + 20e-12
    wave = free_clock_wave(monkeypatch, after_zero=1.37e-3, after_one=1.37e-3, stop=stop)
    with pytest.raises(trim_settle.BenchError, match="no whole evaluation"):
        trim_settle.running_thresholds(wave, VDD, PERIOD, 1e-3)


def test_free_clock_evaluation_with_equal_outputs_fails(monkeypatch):
    wave = free_clock_wave(monkeypatch, after_zero=1.37e-3, after_one=1.37e-3)
    wave["v(outp)"] = np.zeros(len(wave["time"]))
    wave["v(outn)"] = np.zeros(len(wave["time"]))
    with pytest.raises(trim_settle.BenchError, match="equal outputs"):
        trim_settle.running_thresholds(wave, VDD, PERIOD, 1e-3)


def test_free_clock_waveform_garbled_or_missing_fails(tmp_path):
    names = ["v(ck)", "v(outp)", "v(outn)"]
    with pytest.raises(trim_settle.WaveformError):
        trim_settle.load(tmp_path / "trim_settle_running.txt", names)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(ck) v(outp) v(outn)\n 0 0.7 0 0\n 1e-12 0.7 nan 0\n")
    with pytest.raises(trim_settle.WaveformError):
        trim_settle.load(garbled, names)
    short = tmp_path / "short.txt"
    short.write_text(" time v(ck) v(outp) v(outn)\n 0 0.7 0 0\n 1e-12 0.7 0 0\n 2e-12 0.7 0 0\n")
    with pytest.raises(trim_settle.WaveformError, match="short of the stop time"):
        trim_settle.load(short, names, stop_time=1e-9)


def test_free_clock_sources_step_once_a_cycle_after_the_run_in():
    clock, source, stop = trim_settle.running_sources(VDD, PERIOD, 0.3, 1e-3)
    values = np.array([float(value) for value in re.search(r"pwl\((.*)\)", source).group(1).split()])
    times, levels = values[0::2], values[1::2] - 0.3
    assert np.all(np.diff(times) > 0)
    expected = trim_settle.running_levels(1e-3)
    run_in_end = trim_settle.RUNNING_FIRST + PERIOD * trim_settle.RUNNING_RUN_IN_CYCLES
    assert np.all(np.abs(levels[times < run_in_end - PERIOD / 2] - expected[0]) < 1e-9)
    assert len(np.unique(np.round(levels, 9))) == trim_settle.RUNNING_RAMP_CYCLES + 1
    clock_values = np.array([float(value) for value in re.search(r"pwl\((.*)\)", clock).group(1).split()])
    rises = clock_values[0::2][1:][(clock_values[1::2][1:] > VDD / 2) & (clock_values[1::2][:-1] <= VDD / 2)]
    assert len(rises) == trim_settle.RUNNING_RUN_IN_CYCLES + len(expected)
    assert stop > rises[-1]
