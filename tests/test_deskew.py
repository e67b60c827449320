import os
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from benches.deskew import (CLOCK_PERIOD, CLOCK_START, CODES, STOP_TIME, BenchError,  # noqa: E402
                                build_deck, clock_source, code_figures, code_levels, crossings, delay_figures,
                                read_waveforms, worst_magnitude)

VDD = 0.7
PS = 1e-12


def square(times, rises, high, edge=10 * PS, vdd=VDD):
    """Trapezoid clock with linear edges, centred on the given rising crossings."""
    wave = np.zeros_like(times)
    for rise in rises:
        up = np.clip((times - rise + edge / 2) / edge, 0.0, 1.0)
        down = np.clip((times - rise - high + edge / 2) / edge, 0.0, 1.0)
        wave += up - down
    return vdd * wave


def clock_rises():
    return np.array([CLOCK_START, CLOCK_START + 2 * CLOCK_PERIOD]
                    + [CLOCK_START + k * CLOCK_PERIOD for k in range(3, 9)])


def waveforms(delay=200 * PS, output_high=None, lost=None, drift=0.0):
    times = np.arange(0.0, STOP_TIME + 0.25 * PS, 0.25 * PS)
    rises = clock_rises()
    highs = [1.5 * CLOCK_PERIOD] + [CLOCK_PERIOD / 2] * (len(rises) - 1)
    clock = sum(square(times, [rise], high) for rise, high in zip(rises, highs))
    out_highs = list(highs) if output_high is None else [highs[0]] + [output_high] * (len(rises) - 1)
    kept = [index for index in range(len(rises)) if index != lost]
    output = sum(square(times, [rises[index] + delay + drift * index], out_highs[index]) for index in kept)
    current = np.full_like(times, -1e-4)
    return times, clock, output, current


def delays_with(steps):
    delays = {0: 100 * PS}
    for code in CODES[1:]:
        delays[code] = delays[code - 1] + steps.get(code, 1 * PS)
    return delays


# WAVEFORMS

def test_crossings_interpolate_both_directions():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(times, values, 0.25, True) == pytest.approx([0.25])
    assert crossings(times, values, 0.25, False) == pytest.approx([2.75])


def test_clock_source_widens_only_the_first_pulse():
    points = clock_source(VDD)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    rises = crossings(times, levels, VDD / 2, True)
    falls = crossings(times, levels, VDD / 2, False)
    assert rises[:4] == pytest.approx(CLOCK_START + 5 * PS + np.array([0, 2, 3, 4]) * CLOCK_PERIOD)
    assert falls[0] - rises[0] == pytest.approx(1.5 * CLOCK_PERIOD)
    assert falls[1] - rises[1] == pytest.approx(CLOCK_PERIOD / 2)


def test_delay_larger_than_a_period_is_counted_from_the_first_edge():
    figures = code_figures(*waveforms(delay=310 * PS), VDD)
    assert figures["delay"] == pytest.approx(310 * PS, abs=0.01 * PS)
    assert figures["duty_error"] == pytest.approx(0.0, abs=0.01 * PS)
    assert figures["power"] == pytest.approx(1e-4 * VDD, rel=1e-6)


def test_duty_error_sign():
    figures = code_figures(*waveforms(output_high=CLOCK_PERIOD / 2 + 3 * PS), VDD)
    assert figures["duty_error"] == pytest.approx(3 * PS, abs=0.01 * PS)


def test_lost_pulse_is_caught():
    with pytest.raises(BenchError, match="lost or gained"):
        code_figures(*waveforms(lost=2), VDD)


def test_unsettled_delay_is_caught():
    with pytest.raises(BenchError, match="still moves"):
        code_figures(*waveforms(drift=1 * PS), VDD)
    assert code_figures(*waveforms(drift=0.1 * PS), VDD)["delay"] > 200 * PS


def test_stuck_output_is_caught():
    times, clock, _, current = waveforms()
    with pytest.raises(BenchError, match="too few"):
        code_figures(times, clock, np.full_like(times, 0.01), current, VDD)


def test_short_run_is_caught():
    times, clock, output, current = waveforms()
    keep = times < STOP_TIME / 2
    with pytest.raises(BenchError, match="stopped"):
        code_figures(times[keep], clock[keep], output[keep], current[keep], VDD)


# RESULTS

def test_range_and_steps_of_a_linear_line():
    figures = delay_figures(delays_with({}))
    assert figures["range"] == pytest.approx(127 * PS)
    assert figures["max_step"] == pytest.approx(1 * PS)
    assert figures["worst_decrease"] == 0.0


def test_largest_step_and_decrease():
    figures = delay_figures(delays_with({64: 3.5 * PS, 96: -0.75 * PS}))
    assert figures["max_step"] == pytest.approx(3.5 * PS)
    assert figures["worst_decrease"] == pytest.approx(0.75 * PS)
    assert figures["range"] == pytest.approx(125 * PS + 3.5 * PS - 0.75 * PS)


def test_decrease_at_the_last_code():
    figures = delay_figures(delays_with({127: -2 * PS}))
    assert figures["worst_decrease"] == pytest.approx(2 * PS)
    assert figures["range"] == pytest.approx(124 * PS)


def test_missing_code_is_rejected():
    delays = delays_with({})
    del delays[127]
    with pytest.raises(BenchError, match="first is 127"):
        delay_figures(delays)


def test_worst_magnitude_keeps_negative_errors():
    assert worst_magnitude([0.5, -2.5, 1.0]) == 2.5


def test_code_levels_are_msb_first():
    assert code_levels(1, VDD) == [0.0] * 6 + [VDD]
    assert code_levels(64, VDD) == [VDD] + [0.0] * 6
    with pytest.raises(BenchError):
        code_levels(128, VDD)


def test_read_waveforms_rejects_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(clock) v(output) i(vline)\n0 0 0 0\n1e-12 0.1 0 -1e-6\n")
    assert read_waveforms(good).shape == (4, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(clock) v(output) i(vline)\n0 0 0 0\n1e-12 0.1 nan\n")
    with pytest.raises(BenchError):
        read_waveforms(bad)
    with pytest.raises(BenchError):
        read_waveforms(tmp_path / "absent.txt")


def test_deck_runs_every_code_once():
    deck = build_deck("header.sp", "netlist.sp", "bsimcmg.osdi", VDD)
    assert deck.count("\ntran ") == len(CODES)
    assert "set num_threads=1" in deck
    assert "wrdata deskew_code127.txt" in deck
    assert "alter vcode6 dc=0.7" in deck


# COMMAND

@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"])
def test_missing_environment_exits_non_zero(run_cli, tmp_path, monkeypatch, name):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header, "SIGNOFF_DIR": tmp_path / "run",
              "SIGNOFF_VDD": "0.7", "PDK_ROOT": tmp_path}
    for key, value in values.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.delenv(name)
    result = run_cli("benches.deskew")
    assert result.returncode != 0
    assert name in result.stderr
    assert "range_ps" not in result.stdout
