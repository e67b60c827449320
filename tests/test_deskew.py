import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from benches.deskew import (CLOCK_PERIOD, CLOCK_START, CODE_BITS, CODE_LEAD, CODES, WINDOW, BenchError,  # noqa: E402
                            build_deck, clock_source, code_change, code_periods, code_figures, code_levels, code_sources,
                            code_windows, crossings, delay_figures, read_waveforms, stop_time, window_periods,
                            worst_rise_fall)

VDD = 0.7
PS = 1e-12
STEPPED = range(4)  # a short stepped run keeps the synthetic waveforms small


def ramp(times, start, edge=10 * PS):
    return np.clip((times - start + edge / 2) / edge, 0.0, 1.0)


def stepped_waveforms(delay_of, codes=STEPPED, high=None, lost=None, drift=0.0, stop=None, windows=None):
    """Clock from the bench source and a cko whose delay follows the code held when each edge enters."""
    stop = stop_time(codes, windows) if stop is None else stop
    times = np.arange(0.0, stop + 0.25 * PS, 0.25 * PS)
    points = clock_source(VDD, stop)
    clock = np.interp(times, [time for time, _ in points], [level for _, level in points])
    rises = crossings(times, clock, VDD / 2, True)
    falls = crossings(times, clock, VDD / 2, False)
    output = np.zeros_like(times)
    for index, rise in enumerate(rises):
        if index == lost:
            continue
        position = max(p for p in range(len(codes)) if code_change(p, codes, windows) <= rise)
        delay = delay_of(position) + drift * index
        width = falls[falls > rise][0] - rise if high is None else high(position) if callable(high) else high
        output += VDD * (ramp(times, rise + delay) - ramp(times, rise + delay + width))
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
    points = clock_source(VDD, 2e-9)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    rises = crossings(times, levels, VDD / 2, True)
    falls = crossings(times, levels, VDD / 2, False)
    assert rises[:4] == pytest.approx(CLOCK_START + 5 * PS + np.array([0, 2, 3, 4]) * CLOCK_PERIOD)
    assert falls[0] - rises[0] == pytest.approx(1.5 * CLOCK_PERIOD)
    assert falls[1] - rises[1] == pytest.approx(CLOCK_PERIOD / 2)


def test_code_changes_fall_between_clock_edges():
    for position in range(1, len(CODES)):
        offset = (code_change(position) - CLOCK_START) % CLOCK_PERIOD
        assert 0.5 * CLOCK_PERIOD < offset < CLOCK_PERIOD
    assert code_change(2) - code_change(1) == pytest.approx(WINDOW * CLOCK_PERIOD)


def test_codes_after_changes_of_many_bits_hold_longer():
    periods = code_periods()
    assert periods[1] == periods[2] == WINDOW
    assert periods[16] == periods[112] == WINDOW + 1
    assert periods[32] == periods[96] == WINDOW + 2
    assert periods[64] == WINDOW + 3
    assert stop_time() == pytest.approx(code_change(127) + periods[127] * CLOCK_PERIOD + CODE_LEAD)


def test_code_sources_hold_each_code_through_its_window():
    sources = code_sources(VDD)
    for position in (0, 1, 63, 64, 127):
        middle = code_change(position) + WINDOW * CLOCK_PERIOD / 2
        levels = [np.interp(middle, [t for t, _ in points], [v for _, v in points]) for points in sources]
        assert levels == pytest.approx(code_levels(position, VDD))


def test_window_fits_two_edges_and_the_exit_margin():
    # 25 ps lead, one period between the measured edges, the delay and 10 ps margin
    assert window_periods(200 * PS) == 3
    assert window_periods(215 * PS) == 3
    assert window_periods(216 * PS) == 4


def test_windows_follow_the_line_between_its_ends():
    # slack 15 ps plus 8% of the 160 ps range
    windows = code_windows(120 * PS, 280 * PS)
    assert len(windows) == len(CODES)
    assert windows[0] == 3 and windows[-1] == 4
    assert windows.index(4) == 54
    assert code_windows(280 * PS, 120 * PS)[0] == 4


def test_stepped_delays_are_recovered_in_cut_windows():
    windows = [3, 3, 4, 4]
    waves = stepped_waveforms(lambda position: (200 + 10 * position) * PS, windows=windows)
    results = code_figures(*waves, VDD, STEPPED, windows)
    assert code_change(2, STEPPED, windows) - code_change(1, STEPPED, windows) == pytest.approx(3 * CLOCK_PERIOD)
    for position, row in results.items():
        assert row["delay"] == pytest.approx((200 + 10 * position) * PS, abs=0.01 * PS)
        assert row["rise_fall"] == pytest.approx(0.0, abs=0.01 * PS)


def test_cut_window_too_short_for_the_delay_is_caught():
    windows = [3, 3, 3, 3]
    with pytest.raises(BenchError, match="window too short"):
        code_figures(*stepped_waveforms(lambda position: 230 * PS, windows=windows), VDD, STEPPED, windows)


def test_stepped_delays_are_recovered_per_code():
    results = code_figures(*stepped_waveforms(lambda position: (180 + 3 * position) * PS), VDD, STEPPED)
    assert sorted(results) == list(STEPPED)
    for position, row in results.items():
        assert row["delay"] == pytest.approx((180 + 3 * position) * PS, abs=0.01 * PS)
        assert row["fall_delay"] == pytest.approx((180 + 3 * position) * PS, abs=0.01 * PS)
        assert row["rise_fall"] == pytest.approx(0.0, abs=0.01 * PS)
        assert row["power"] == pytest.approx(1e-4 * VDD, rel=1e-6)


def test_delay_longer_than_a_period_is_counted_from_its_own_edge():
    results = code_figures(*stepped_waveforms(lambda position: 310 * PS), VDD, STEPPED)
    assert results[3]["delay"] == pytest.approx(310 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("shift", [3 * PS, -2 * PS])
def test_late_fall_is_positive(shift):
    waves = stepped_waveforms(lambda position: 200 * PS, high=CLOCK_PERIOD / 2 + shift)
    row = code_figures(*waves, VDD, STEPPED)[2]
    assert row["delay"] == pytest.approx(200 * PS, abs=0.01 * PS)
    assert row["fall_delay"] == pytest.approx(200 * PS + shift, abs=0.01 * PS)
    assert row["rise_fall"] == pytest.approx(shift, abs=0.01 * PS)


@pytest.mark.parametrize("shifts", [{1: -2.5 * PS, 2: 1.5 * PS}, {1: 1.5 * PS, 2: -2.5 * PS}])
def test_worst_rise_fall_over_codes(shifts):
    waves = stepped_waveforms(lambda position: (180 + 3 * position) * PS,
                              high=lambda position: CLOCK_PERIOD / 2 + shifts.get(position, 0.0))
    results = code_figures(*waves, VDD, STEPPED)
    code, worst = worst_rise_fall(results)
    assert code == min(shifts, key=shifts.get)
    assert worst == pytest.approx(-2.5 * PS, abs=0.01 * PS)


def test_worst_rise_fall_keeps_the_larger_positive_value():
    results = {0: {"rise_fall": 0.5 * PS}, 1: {"rise_fall": 1.25 * PS}, 2: {"rise_fall": -1.0 * PS}}
    assert worst_rise_fall(results) == (1, 1.25 * PS)
    with pytest.raises(BenchError):
        worst_rise_fall({})


def test_delay_too_long_for_the_window_is_caught():
    with pytest.raises(BenchError, match="window too short"):
        code_figures(*stepped_waveforms(lambda position: 520 * PS), VDD, STEPPED)


def first_edge_of(position, codes=STEPPED):
    rises = crossings(*stepped_waveforms(lambda p: 200 * PS, codes)[:2], VDD / 2, True)
    return int(np.searchsorted(rises, code_change(position, codes) + 20 * PS))


@pytest.mark.parametrize("which", [0, 1])
def test_lost_pulse_in_a_measured_window_is_caught(which):
    lost = first_edge_of(2) + which
    with pytest.raises(BenchError, match="lost or gained|still moves"):
        code_figures(*stepped_waveforms(lambda position: 200 * PS, lost=lost), VDD, STEPPED)


def test_lost_pulse_at_start_up_is_caught():
    with pytest.raises(BenchError, match="start-up"):
        code_figures(*stepped_waveforms(lambda position: 200 * PS, lost=2), VDD, STEPPED)


def test_pulse_lost_in_flight_at_a_code_change_is_allowed():
    lost = first_edge_of(2) - 1
    results = code_figures(*stepped_waveforms(lambda position: 200 * PS, lost=lost), VDD, STEPPED)
    assert results[3]["delay"] == pytest.approx(200 * PS, abs=0.01 * PS)


def test_edges_in_flight_at_a_code_change_may_jump():
    # the edge that enters just before code 2 sees part of the old loads and part of the new
    waves = list(stepped_waveforms(lambda position: 200 * PS))
    times, clock, output = waves[0], waves[1], waves[2]
    rises = crossings(times, clock, VDD / 2, True)
    inflight = rises[rises < code_change(2)][-1]
    start = inflight + 200 * PS
    pulse = (times > start - 6 * PS) & (times < start + CLOCK_PERIOD / 2 + 6 * PS)
    output[pulse] = 0.0
    output += VDD * (ramp(times, start + 90 * PS) - ramp(times, start + 90 * PS + CLOCK_PERIOD / 2))
    results = code_figures(times, clock, output, waves[3], VDD, STEPPED)
    assert results[2]["delay"] == pytest.approx(200 * PS, abs=0.01 * PS)


def test_unsettled_delay_is_caught():
    with pytest.raises(BenchError, match="still moves"):
        code_figures(*stepped_waveforms(lambda position: 200 * PS, drift=1 * PS), VDD, STEPPED)
    results = code_figures(*stepped_waveforms(lambda position: 200 * PS, drift=0.1 * PS), VDD, STEPPED)
    assert results[1]["delay"] > 200 * PS


def test_stuck_output_is_caught():
    times, clock, _, current = stepped_waveforms(lambda position: 200 * PS)
    with pytest.raises(BenchError, match="rising edges"):
        code_figures(times, clock, np.full_like(times, 0.01), current, VDD, STEPPED)


def test_short_run_is_caught():
    times, clock, output, current = stepped_waveforms(lambda position: 200 * PS)
    keep = times < stop_time(STEPPED) / 2
    with pytest.raises(BenchError, match="stopped"):
        code_figures(times[keep], clock[keep], output[keep], current[keep], VDD, STEPPED)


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


def test_linear_line_has_no_nonlinearity():
    figures = delay_figures(delays_with({}))
    assert figures["max_inl_steps"] == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_of_one_large_step():
    # steps of 1 ps with one of 1 + 3 ps into code 32: the mean step is 130/127 ps and code 32
    # lies 3 - 3 * 32 / 127 ps above the end-point line, code 31 only 3 * 31 / 127 ps below it
    figures = delay_figures(delays_with({32: 4 * PS}))
    assert figures["max_inl_steps"] == pytest.approx(95 * 3 / 130, rel=1e-6)
    assert figures["worst_inl_code"] == 32


def test_nonlinearity_of_a_bow():
    # a parabola through both ends lies 0.01 * 63.5 ** 2 ps below the line at its middle
    delays = {code: (100 + code - 0.01 * code * (127 - code)) * PS for code in CODES}
    figures = delay_figures(delays)
    assert figures["max_inl_steps"] == pytest.approx(0.01 * 63 * 64, rel=1e-6)
    assert figures["worst_inl_code"] in (63, 64)


def test_line_without_range_is_rejected():
    delays = {code: (200 - 0.5 * code) * PS for code in CODES}
    with pytest.raises(BenchError, match="no later"):
        delay_figures(delays)


def test_garbled_delay_is_rejected():
    delays = delays_with({})
    delays[40] = float("nan")
    with pytest.raises(BenchError):
        delay_figures(delays)


def test_missing_code_is_rejected():
    delays = delays_with({})
    del delays[127]
    with pytest.raises(BenchError, match="first is 127"):
        delay_figures(delays)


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


def test_deck_is_one_transient_over_every_code():
    deck = build_deck("header.sp", "netlist.sp", "bsimcmg.osdi", VDD)
    assert deck.count("\ntran ") == 1
    assert f"tran 1e-12 {stop_time():.6g} " in deck
    assert "set num_threads=1" in deck
    assert deck.index("\noption klu\n") < deck.index("\ntran ")
    assert "alter" not in deck
    for bit in range(CODE_BITS):
        assert f"\nvcode{bit} code{bit} 0 pwl(" in deck
    assert "xcode" not in deck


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
