from pathlib import Path

import numpy as np
import pytest

from benches.blocks import (AGGRESSOR_EDGE, CLOCK_DELAY, DATA_GROUPS, DESKEW_CODES, MEASURED_EDGE, PERIOD, ROUTES, STEP,
                            TAP_CODE_LEAD, UI, DataPlan, approached_level, bisect, cell_lines, clock_edges,
                            clock_pin_devices, crosstalk_figures, data_energy, data_figures, decision, deskew_table,
                            launch_edge, held_segments, level_deck, print_values, route_settings, serial_pattern,
                            slot_delays, tail_constant, tap_period, tap_source, window)
from benches.spice_run import SOURCE_STEPPING, BenchError
from model.waveform import WaveformError, crossings, load

VDD = 0.7
PS = 1e-12
TIME = np.arange(0.0, 3e-9 + 0.1 * PS, 0.25 * PS)


def ramp(times, start, width, low=0.0, high=VDD):
    """Linear edge from low to high that starts at `start`."""
    return low + (high - low) * np.clip((np.asarray(times) - start) / width, 0.0, 1.0)


def square(times, first_rise, high_time, edge=10 * PS):
    """Clock with PERIOD, rising crossings at first_rise + n*PERIOD, high for high_time between crossings."""
    wave = np.zeros_like(times)
    rise = first_rise
    while rise < times[-1] + PERIOD:
        wave += ramp(times, rise - edge / 2, edge) - ramp(times, rise + high_time - edge / 2, edge)
        rise += PERIOD
    return wave


# EDGES WITH KNOWN ANSWERS

ZERO, ONE = 0.04, 0.28
PLAN = DataPlan(rise_edge=2, fall_edge=10, stop=2.6e-9, edge_window=1.0e-9, aggressor_low=1.2e-9,
                aggressor_high=1.6e-9, aggressor_stop=2.0e-9, aggressor_window=0.25e-9)
LAUNCH = CLOCK_DELAY + 4 * PS  # kit-cell delay of the bench clock
RISE_LAUNCH = LAUNCH + PLAN.rise_edge * PERIOD
FALL_LAUNCH = LAUNCH + PLAN.fall_edge * PERIOD


def triangle(times, start, rise, fall, height):
    up = np.clip((times - start) / rise, 0.0, 1.0)
    down = np.clip((times - start - rise) / fall, 0.0, 1.0)
    return height * (up - down)


def data_wave(baseline_error=0.0, fall_end=ZERO):
    # The rise crosses the mid-level 130 ps after its launch edge and overshoots by
    # 30 mV at 190 ps; the fall starts 100 ps after its launch and ends at fall_end.
    pad = np.full_like(TIME, ZERO + baseline_error)
    pad[TIME < RISE_LAUNCH - 150 * PS] = ZERO
    pad += ramp(TIME, RISE_LAUNCH + 110 * PS, 40 * PS, 0.0, ONE - ZERO - baseline_error)
    pad += triangle(TIME, RISE_LAUNCH + 150 * PS, 40 * PS, 60 * PS, 0.03)
    pad -= ramp(TIME, FALL_LAUNCH + 100 * PS, 30 * PS, 0.0, ONE - fall_end)
    return {"time": TIME, "v(ck8)": square(TIME, LAUNCH, UI), "v(rx_pad)": pad}


def test_launch_edge_is_the_named_rise():
    clock = square(TIME, LAUNCH, UI)
    assert launch_edge(TIME, clock, VDD, 3) == pytest.approx(LAUNCH + 3 * PERIOD, abs=0.01 * PS)


def test_launch_edge_missing_fails():
    with pytest.raises(BenchError):
        launch_edge(TIME, np.zeros_like(TIME), VDD, 3)


def test_edges_with_known_answers():
    figures = data_figures(data_wave(fall_end=ZERO + 0.006), VDD, PLAN, ZERO, ONE)
    rise, fall = figures["rise_v"], figures["fall_v"]

    # each edge is stored from its launch edge, one sample each STEP
    assert len(rise) == len(fall) == round(PLAN.edge_window / STEP) + 1
    assert figures["rise_launch"] == pytest.approx(RISE_LAUNCH, abs=0.01 * PS)
    assert figures["fall_launch"] == pytest.approx(FALL_LAUNCH, abs=0.01 * PS)

    # the rise from the steady zero, with its overshoot at 190 ps
    assert rise[0] == pytest.approx(0.0, abs=1e-12)
    assert np.argmax(rise) * STEP == pytest.approx(190 * PS, abs=STEP)
    assert rise.max() == pytest.approx(ONE - ZERO + 0.03, rel=1e-9)
    assert rise[-1] == pytest.approx(ONE - ZERO, rel=1e-9)

    # the fall from the steady one, 6 mV short of the zero in the end
    assert fall[0] == pytest.approx(0.0, abs=1e-12)
    assert fall[round(115 * PS / STEP)] == pytest.approx(-(ONE - ZERO - 0.006) / 2, rel=1e-9)
    assert fall[-1] == pytest.approx(ZERO + 0.006 - ONE, rel=1e-9)

    assert figures["data_crossing_s"] == pytest.approx(130 * PS, abs=0.01 * PS)


def crosstalk_wave(low_height=0.01, high_height=-0.02):
    """One aggressor bit on each line, the victim held at its steady zero."""
    pad = np.full_like(TIME, ZERO)
    pad += triangle(TIME, PLAN.aggressor_low + 80 * PS, 20 * PS, 20 * PS, low_height)
    pad += triangle(TIME, PLAN.aggressor_high + 80 * PS, 20 * PS, 20 * PS, high_height)
    return {"time": TIME, "v(rx_pad)": pad}


def test_aggressors_with_known_answers():
    figures = crosstalk_figures(crosstalk_wave(), PLAN, ZERO)
    assert len(figures["aggressor_low_v"]) == round(PLAN.aggressor_window / STEP) + 1
    assert figures["aggressor_low_v"].max() == pytest.approx(0.01, rel=1e-9)
    assert figures["aggressor_high_v"].min() == pytest.approx(-0.02, rel=1e-9)


def test_held_victim_off_its_steady_zero_fails():
    wave = crosstalk_wave()
    wave["v(rx_pad)"] = wave["v(rx_pad)"] + 1e-3
    with pytest.raises(BenchError, match="held victim"):
        crosstalk_figures(wave, PLAN, ZERO)


def test_swapped_aggressors_come_back_swapped():
    figures = crosstalk_figures(crosstalk_wave(low_height=-0.02, high_height=0.01), PLAN, ZERO)
    assert figures["aggressor_low_v"].min() == pytest.approx(-0.02, rel=1e-9)
    assert figures["aggressor_high_v"].max() == pytest.approx(0.01, rel=1e-9)


def test_pad_off_its_steady_zero_fails():
    with pytest.raises(BenchError, match="steady zero"):
        data_figures(data_wave(baseline_error=2e-3), VDD, PLAN, ZERO, ONE)


def test_rise_that_never_crosses_fails():
    wave = data_wave()
    wave["v(rx_pad)"] = np.minimum(wave["v(rx_pad)"], 0.5 * (ZERO + ONE) - 1e-3)
    with pytest.raises(BenchError):
        data_figures(wave, VDD, PLAN, ZERO, ONE)


def test_falling_window_past_the_run_fails():
    wave = data_wave()
    inside = TIME < FALL_LAUNCH + PLAN.edge_window - 10 * PS
    wave = {name: values[inside] for name, values in wave.items()}
    with pytest.raises(BenchError, match="outside the run"):
        data_figures(wave, VDD, PLAN, ZERO, ONE)


def test_window_outside_the_run_fails():
    with pytest.raises(BenchError):
        window(TIME, np.zeros_like(TIME), TIME[-1] - 10 * PS, 20 * PS)


def test_serial_pattern_holds_ones_between_the_edges():
    bits = serial_pattern(PLAN, 24)
    assert bits == [0] * 4 + [1] * 16 + [0] * 4


# TAIL FIT

def test_tail_constant_of_an_exponential():
    # 0.2 V step approached from 10 mV short with a 1.1 ns time constant
    times = np.arange(0, 1.375e-9 + STEP / 2, STEP)
    response = 0.2 - 0.01 * np.exp(-times / 1.1e-9)
    assert tail_constant(response, 0.2) == pytest.approx(1.1e-9, rel=1e-3)
    assert tail_constant(-response, -0.2) == pytest.approx(1.1e-9, rel=1e-3)


def test_tail_constant_without_a_shrinking_shortfall_is_zero():
    times = np.arange(0, 1.375e-9 + STEP / 2, STEP)
    growing = 0.2 - 0.01 * np.exp(times / 1.1e-9)
    assert tail_constant(growing, 0.2) == 0
    assert tail_constant(np.full_like(times, 0.2), 0.2) == 0
    # a shortfall that changes sign over the span
    assert tail_constant(0.2 - 0.01 * np.cos(times / 0.5e-9), 0.2) == 0


def test_slow_tail_is_held_at_its_limit():
    times = np.arange(0, 1.375e-9 + STEP / 2, STEP)
    assert tail_constant(0.2 - 0.01 * np.exp(-times / 20e-9), 0.2) == pytest.approx(2e-9)


def test_tail_fit_of_a_short_response_fails():
    with pytest.raises(BenchError, match="too short"):
        tail_constant(np.zeros(round(0.4e-9 / STEP)), 0.2)


def slow_line_wave(short_fraction):
    """A linear line whose edges end short_fraction of the step short, with a 1.1 ns tail."""
    tau, short = 1.1e-9, short_fraction * (ONE - ZERO)

    def edge(times):
        after = np.clip(times - 110 * PS, 0.0, None)
        return ramp(times, 110 * PS, 40 * PS, 0.0, 1.0) * (ONE - ZERO - short * np.exp(-after / tau))

    pad = ZERO + edge(TIME - RISE_LAUNCH) - edge(TIME - FALL_LAUNCH)
    return {"time": TIME, "v(ck8)": square(TIME, LAUNCH, UI), "v(rx_pad)": pad}


def test_fall_is_taken_net_of_the_rising_tail():
    # The rise's 1.1 ns tail is still decaying when the fall is launched, and the
    # fall must come back as -rise.
    figures = data_figures(slow_line_wave(0.02), VDD, PLAN, ZERO, ONE)
    assert figures["rise_tail_s"] == pytest.approx(1.1e-9, rel=0.01)
    assert figures["fall_tail_s"] == pytest.approx(1.1e-9, rel=0.01)
    assert figures["fall_v"] == pytest.approx(-figures["rise_v"], abs=2e-5)


def test_approached_level_of_an_exponential():
    # 10 mV short of 0.2 V with a 1.1 ns time constant, still 1.6 mV short after 2 ns
    times = np.arange(0, 2e-9 + STEP / 2, STEP)
    response = 0.2 - 0.01 * np.exp(-times / 1.1e-9)
    assert response[-1] == pytest.approx(0.2 - 1.6e-3, abs=0.1e-3)
    assert approached_level(response) == pytest.approx(0.2, abs=1e-6)
    assert approached_level(-response) == pytest.approx(-0.2, abs=1e-6)


def test_approached_level_without_a_geometric_approach_is_the_last_mean():
    times = np.arange(0, 2e-9 + STEP / 2, STEP)
    assert approached_level(np.full_like(times, 0.2)) == pytest.approx(0.2)
    growing = 0.2 + 1e-3 * times / 1e-9
    period = round(PERIOD / STEP)
    assert approached_level(growing) == pytest.approx(np.mean(growing[-period:]))


def test_approached_level_of_a_short_response_fails():
    with pytest.raises(BenchError, match="too short"):
        approached_level(np.zeros(round(2.5 * PERIOD / STEP)))


@pytest.mark.parametrize("error", [0.03, -0.03])
def test_steady_one_off_the_rising_edge_fails(error):
    # the levels deck's one 3% of the step above or below where the rise settles
    wave = slow_line_wave(0.01)
    data_figures(wave, VDD, PLAN, ZERO, ONE)
    with pytest.raises(BenchError, match="heads for"):
        data_figures(wave, VDD, PLAN, ZERO, ONE + error * (ONE - ZERO))


def test_levels_deck_solves_both_points_with_klu_and_source_stepping():
    env = {"header": "header.spice", "netlist": "cells.spice", "dies": "dies.sp", "far_cells": [],
           "driver": Path("spice/tx_driver.sp"), "vdd": 0.7, "vdd_tx": 0.7, "osdi": "bsimcmg.osdi",
           "clock_midpoint": 0.15}
    lines = level_deck(ROUTES["long"], env).splitlines()
    assert lines.count("op") == 2
    assert "option klu" in lines[lines.index(".control"):lines.index("op")]
    assert f"option {SOURCE_STEPPING}" in lines[lines.index(".control"):lines.index("op")]


def test_levels_deck_falls_back_to_default_stepping_on_klu():
    env = {"header": "header.spice", "netlist": "cells.spice", "dies": "dies.sp", "far_cells": [],
           "driver": Path("spice/tx_driver.sp"), "vdd": 0.7, "vdd_tx": 0.7, "osdi": "bsimcmg.osdi",
           "clock_midpoint": 0.15}
    lines = level_deck(ROUTES["long"], env, source_stepping=False).splitlines()
    assert "option klu" in lines[lines.index(".control"):lines.index("op")]
    assert not any(SOURCE_STEPPING in line for line in lines)


# ENERGY

def test_prbs_energy_from_held_and_edge_powers():
    # held zero 1 mW, held one 3 mW in tx_drv (1 mW elsewhere), the rise adds 0.2 pJ
    # in its first 100 ps and the fall 0.1 pJ in its first 100 ps
    one = np.full_like(TIME, 1e-3)
    one[(TIME >= RISE_LAUNCH) & (TIME < FALL_LAUNCH)] = 3e-3
    power = np.full_like(TIME, 1e-3)
    power[(TIME >= RISE_LAUNCH) & (TIME < RISE_LAUNCH + 100 * PS)] += 0.2e-12 / (100 * PS)
    power[(TIME >= FALL_LAUNCH) & (TIME < FALL_LAUNCH + 100 * PS)] += 0.1e-12 / (100 * PS)
    currents = {f"i(v{group})": -power / VDD for group in DATA_GROUPS}
    currents["i(vtx_drv)"] = -(power + one - 1e-3) / VDD
    energy = data_energy({"time": TIME, **currents}, VDD, PLAN, RISE_LAUNCH, FALL_LAUNCH)

    assert energy["tx_drv"] == pytest.approx(UI * (1e-3 + 3e-3) / 2 + 0.3e-12 / 4, rel=1e-2)
    assert energy["tx_ser"] == pytest.approx(UI * 1e-3 + 0.3e-12 / 4, rel=1e-2)


# DESKEW TABLE

CODES = [0, 4, 8, 127]


def test_table_interpolates_between_measured_codes():
    table = deskew_table(CODES, [100e-12, 104e-12, 112e-12, 250e-12])
    assert len(table) == DESKEW_CODES
    assert table[4] == pytest.approx(104e-12)
    assert table[6] == pytest.approx(108e-12)
    assert table[127] == pytest.approx(250e-12)


def test_table_takes_the_low_bit_steps_of_the_anchor_group():
    # 8 ps a group of four, rising 1, 5 and 6 ps above its base, where a straight line gives 2, 4 and 6
    low = [0.0, 1e-12, 5e-12, 6e-12]

    def delay(code):
        return 100e-12 + 2e-12 * (code - code % 4) + low[code % 4]

    codes = sorted(set(range(0, 128, 4)) | {65, 66, 67, 127})
    table = deskew_table(codes, [delay(code) for code in codes])
    assert table == pytest.approx([delay(code) for code in range(128)], abs=1e-16)
    assert table[9] - table[8] == pytest.approx(1e-12)
    assert table[10] - table[8] == pytest.approx(5e-12)


def test_low_bits_may_step_back_but_multiples_of_four_may_not():
    codes = [0, 4, 8, 64, 65, 66, 67, 68, 127]
    delays = [100e-12, 105e-12, 110e-12, 170e-12, 171e-12, 174e-12, 175e-12, 174.5e-12, 250e-12]
    table = deskew_table(codes, delays)
    assert table[68] < table[67]
    delays[2] = 104e-12
    with pytest.raises(BenchError, match="code 8"):
        deskew_table(codes, delays)


def test_table_that_steps_back_fails():
    with pytest.raises(BenchError, match="not monotonic"):
        deskew_table(CODES, [100e-12, 104e-12, 103e-12, 250e-12])


def test_table_with_a_flat_step_fails():
    with pytest.raises(BenchError, match="not monotonic"):
        deskew_table(CODES, [100e-12, 104e-12, 104e-12, 250e-12])


def test_table_missing_a_delay_or_an_end_fails():
    with pytest.raises(BenchError):
        deskew_table(CODES, [100e-12, 104e-12, 112e-12])
    with pytest.raises(BenchError):
        deskew_table([0, 4, 8, 120], [100e-12, 104e-12, 112e-12, 250e-12])
    with pytest.raises(BenchError):
        deskew_table(CODES, [100e-12, np.nan, 112e-12, 250e-12])


def slot_wave(delays, starts, pulses=2):
    time = np.arange(0.0, starts[-1], 0.25 * PS)
    line_in = np.full_like(time, VDD)
    output = np.full_like(time, VDD)
    for start, delay in zip(starts[:-1], delays):
        for pulse in range(pulses):
            fall = start + 20 * PS + pulse * PERIOD
            line_in -= ramp(time, fall, 10 * PS) - ramp(time, fall + UI, 10 * PS)
            output -= ramp(time, fall + delay, 10 * PS) - ramp(time, fall + UI + delay, 10 * PS)
    return {"time": time, "v(line_in)": line_in, "v(cko)": output}


def test_slot_delays_with_known_delays():
    starts = np.array([0.0, 400e-12, 800e-12])
    wave = slot_wave([120e-12, 180e-12], starts)
    assert slot_delays(wave, starts, VDD) == pytest.approx([120e-12, 180e-12], abs=0.01 * PS)


def test_edge_that_leaves_after_its_slot_fails():
    starts = np.array([0.0, 300e-12, 600e-12])
    wave = slot_wave([120e-12, 260e-12], starts)
    with pytest.raises(BenchError, match="within the slot"):
        slot_delays(wave, starts, VDD)


def test_a_line_that_loses_pulses_names_its_code():
    # the second slot's line passes only its first pulse, as the line does when it swallows the clock
    starts = np.array([0.0, 500e-12, 1000e-12])
    wave = slot_wave([120e-12, 150e-12], starts, pulses=3)
    wave["v(cko)"] = np.where(wave["time"] > 700e-12, VDD, wave["v(cko)"])
    assert slot_delays(wave, starts[:2], VDD, 3, [4]) == pytest.approx([120e-12], abs=0.01 * PS)
    with pytest.raises(BenchError, match="deskew code 68: 1 of 3"):
        slot_delays(wave, starts, VDD, 3, [4, 68])


# SPINE TAP REPLAY

TAP_HIGH, TAP_LOW = 0.58, 0.04  # a tap that does not reach the rails
TAP_RISE = 1000 * PS
TAP_HIGH_TIME = 56 * PS


def tap_wave():
    time = np.arange(0.0, 1.6e-9, 0.25 * PS)
    wave = TAP_LOW + (TAP_HIGH - TAP_LOW) / VDD * square(time, TAP_RISE, TAP_HIGH_TIME)
    return {"time": time, "v(ckb)": wave}


def test_tap_period_starts_half_way_through_the_high_phase():
    times, levels, offset = tap_period(tap_wave(), "v(ckb)", VDD, 990 * PS)
    assert times[0] == 0.0 and times[-1] == pytest.approx(PERIOD)
    assert levels[0] == pytest.approx(TAP_HIGH) and levels[-1] == levels[0]
    # vdd/2 lies above the middle of the tap's 10 ps edges, so it is high for a little less
    late = ((VDD / 2 - TAP_LOW) / (TAP_HIGH - TAP_LOW) - 0.5) * 10 * PS
    assert offset == pytest.approx(TAP_HIGH_TIME / 2 - late, abs=0.05 * PS)
    assert np.min(levels) == pytest.approx(TAP_LOW)


def test_tap_that_never_crosses_or_has_no_whole_period_fails():
    wave = tap_wave()
    with pytest.raises(BenchError):
        tap_period({"time": wave["time"], "v(ckb)": np.full_like(wave["time"], TAP_HIGH)}, "v(ckb)", VDD, 0.0)
    with pytest.raises(BenchError):
        tap_period(wave, "v(ckb)", VDD, 1.45e-9)


def source_points(lines):
    text = " ".join(line.lstrip("+") for line in lines)
    values = [float(field) for field in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_tap_source_replays_the_period_in_every_slot():
    tap = tap_period(tap_wave(), "v(ckb)", VDD, 990 * PS)
    starts = np.array([0.0, 600 * PS, 1200 * PS])
    times, levels = source_points(tap_source(tap, starts, 3))
    assert np.all(np.diff(times) > 0)
    falls = crossings(times, levels, VDD / 2, rising=False)
    # the tap falls later in its period than the code lead, so each slot starts inside its first period
    assert tap[2] > TAP_CODE_LEAD
    expected = [start + TAP_CODE_LEAD + pulse * PERIOD for start in starts[:-1] for pulse in range(3)]
    assert falls == pytest.approx(expected, abs=0.1 * PS)
    # held at the high level between the slots
    assert np.interp(550 * PS, times, levels) == pytest.approx(TAP_HIGH)


def test_tap_source_keeps_the_whole_period_when_it_falls_early():
    # falls through vdd/2 at 5 ps, before the code lead
    times = np.array([0.0, 2.0, 8.0, 65.0, 71.0, 125.0]) * PS
    levels = np.array([0.6, 0.6, 0.1, 0.1, 0.6, 0.6])
    offset = crossings(times, levels, VDD / 2, rising=False)[0]
    source_times, source_levels = source_points(tap_source((times, levels, offset), np.array([0.0, 600 * PS]), 2))
    falls = crossings(source_times, source_levels, VDD / 2, rising=False)
    assert falls == pytest.approx([TAP_CODE_LEAD, TAP_CODE_LEAD + PERIOD], abs=0.01 * PS)
    assert source_times[1] == pytest.approx(TAP_CODE_LEAD - offset)


def test_tap_source_with_slots_shorter_than_its_periods_fails():
    tap = tap_period(tap_wave(), "v(ckb)", VDD, 990 * PS)
    with pytest.raises(BenchError, match="shorter"):
        tap_source(tap, np.array([0.0, 300 * PS, 600 * PS]), 3)


# SLICER CLOCK PIN

SLICER_TEXT = """
.subckt rx_slicer in vref cal_en ck trim0 outp outn vdd vss
* trim side
Rtrim vref trim_out {205k*rscale}
Nbias bias bias vdd vdd pmos_lvt l=20n nfin=4
Nsteer trim_out trim0 bias vdd pmos_lvt l=20n nfin=2 $ a trim switch
Nrp trim_out vss gate_ref vdd pmos_lvt l=20n
+ nfin=4
Ndn in cal_en gate_data vss nmos_lvt l=20n nfin=4
* clocked part
Ntail tail ck vdd vdd pmos_slvt l=20n nfin=12
Nin_data x_data gate_data tail vdd pmos_slvt l=20n nfin=6
Nin_ref x_ref gate_ref tail vdd pmos_slvt l=20n nfin=6
Npx outn outp x_data vdd pmos_lvt l=20n nfin=6
Nrst outp ck vss vss nmos_lvt l=20n nfin=1
Cw_tail tail vss {0.15f*wire_scale}
Cw_trim_out trim_out vss {0.15f*wire_scale}
.ends rx_slicer
"""


def test_clock_pin_keeps_what_the_clock_reaches_and_holds_the_gates_it_leaves():
    lines = cell_lines(SLICER_TEXT, "rx_slicer")
    ports, kept, held = clock_pin_devices(lines)
    assert ports == ["in", "vref", "cal_en", "ck", "trim0", "outp", "outn", "vdd", "vss"]
    assert [line.split()[0] for line in kept] == ["Ntail", "Nin_data", "Nin_ref", "Npx", "Nrst", "Cw_tail"]
    assert held == ["gate_data", "gate_ref"]
    assert all("$" not in line for line in kept)


def test_clock_pin_stops_on_an_element_it_cannot_cut():
    text = SLICER_TEXT.replace("Cw_tail tail", "Ltail tail")
    with pytest.raises(BenchError, match="not a device"):
        clock_pin_devices(cell_lines(text, "rx_slicer"))


# CLOCK CHAIN

def test_clock_chain_follows_each_edge_causally():
    time = np.arange(0.0, 2.5e-9, 0.25 * PS)
    launch = CLOCK_DELAY + 4 * PS
    ck8 = square(time, launch, UI)
    # transmit 60 ps, channel 75 ps, receiver 45 ps, deskew 170 ps (more than a period)
    transmit = square(time, launch + 60 * PS, UI) - VDD / 2
    receive = square(time, launch + 135 * PS, UI) - VDD / 2
    ck = square(time, launch + 180 * PS, UI)
    ckd = square(time, launch + 350 * PS, UI)
    wave = {"time": time, "v(ck8)": ck8, "v(tx_ckp)": transmit, "v(tx_ckn)": np.zeros_like(time),
            "v(rx_ckp)": receive, "v(rx_ckn)": np.zeros_like(time), "v(ck)": ck, "v(ckb)": VDD - ck,
            "v(ckd)": ckd, "v(ckbd)": VDD - ckd}
    found, edges = clock_edges(wave, VDD, 170 * PS)

    measured = launch + MEASURED_EDGE * PERIOD
    assert found == pytest.approx(measured, abs=0.01 * PS)
    # even slicer: falling ckbd caused by the launch edge itself
    assert edges["even"]["deskew"] - found == pytest.approx(350 * PS, abs=0.01 * PS)
    # odd slicer: falling ckd caused by the ck8 fall half a period later
    assert edges["odd"]["deskew"] - found == pytest.approx(350 * PS + UI, abs=0.01 * PS)
    assert edges["even"]["slope"] > 0 > edges["odd"]["slope"]


def test_clock_chain_with_a_wrong_deskew_delay_fails():
    time = np.arange(0.0, 2.5e-9, 0.25 * PS)
    launch = CLOCK_DELAY + 4 * PS
    clock = square(time, launch, UI)
    wave = {"time": time, "v(ck8)": clock, "v(tx_ckp)": clock - VDD / 2, "v(tx_ckn)": np.zeros_like(time),
            "v(rx_ckp)": clock - VDD / 2, "v(rx_ckn)": np.zeros_like(time), "v(ck)": clock, "v(ckb)": VDD - clock,
            "v(ckd)": np.zeros_like(time), "v(ckbd)": np.zeros_like(time)}
    with pytest.raises(BenchError):
        clock_edges(wave, VDD, 170 * PS)


# SLICER SEARCH

def test_bisect_finds_a_known_boundary():
    assert bisect(lambda value: int(value > 3.3e-3), -0.03, 0.03, 20) == pytest.approx(3.3e-3, abs=1e-7)


def test_bisect_without_a_boundary_fails():
    with pytest.raises(BenchError):
        bisect(lambda value: 1, -0.03, 0.03, 10)
    with pytest.raises(BenchError):
        bisect(lambda value: int(value < 0), -0.03, 0.03, 10)


def test_decision_reads_the_winning_output():
    assert decision({"v(outp)": np.array([0.0, 0.69]), "v(outn)": np.array([0.0, 0.01])}, VDD) == 1
    assert decision({"v(outp)": np.array([0.0, 0.30]), "v(outn)": np.array([0.0, 0.32])}, VDD) == 0
    with pytest.raises(BenchError):
        decision({"v(outp)": np.array([0.0, 0.01]), "v(outn)": np.array([0.0, 0.02])}, VDD)


# GARBLED OUTPUT

def test_print_values_reads_ngspice_prints(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("v(rx_pad) = 3.795924e-02\nv(vref) = 1.574867e-01\nv(rx_pad) = 2.782610e-01\n")
    values = print_values(log, ["v(rx_pad)", "v(vref)"])
    assert values == {"v(rx_pad)": [0.03795924, 0.278261], "v(vref)": [0.1574867]}


def test_print_values_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("v(rx_pad) = 3.79e-02x\n")
    with pytest.raises(BenchError):
        print_values(log, ["v(rx_pad)"])


def test_garbled_waveform_fails(write_wrdata, tmp_path):
    path = write_wrdata("data.txt", {"time": [0.0, 1e-12, 2e-12], "v(ck8)": [0.0, 0.1, 0.2],
                                     "v(rx_pad)": [0.0, 0.0, 0.0]})
    text = path.read_text().splitlines()
    text[2] = text[2].replace("0.00000000e+00", "nan", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError):
        load(path, ["v(ck8)", "v(rx_pad)"])
    with pytest.raises(WaveformError):
        load(tmp_path / "missing.txt", ["v(ck8)"])


def test_aggressor_edge_is_the_lane_edge():
    assert AGGRESSOR_EDGE == pytest.approx(15 * PS)


# ROUTE SETTINGS

def test_route_decks_give_the_segment_functions():
    long_params, long_elements = route_settings(ROUTES["long"])
    short_params, _ = route_settings(ROUTES["short"])
    assert long_params["route_term_en"] == 1 and short_params["route_term_en"] == 0
    assert "xdata_channel" in long_elements and "raggressor1_far" in long_elements

    # long route: seven main segments pull down, the post segment (0) pulls up
    long_lines = held_segments(long_params)
    assert long_lines[-1] == "Xsegment0 gate_low gate_low tx_pad vdd_drv 0 tx_driver_segment"
    assert all(line.split()[1:3] == ["gate_high", "gate_high"] for line in long_lines[:-1])

    # short route: four main segments pull down, the four assist segments drive neither leg
    short_lines = held_segments(short_params)
    assert all(line.split()[1:3] == ["gate_high", "gate_high"] for line in short_lines[:4])
    assert all(line.split()[1:3] == ["gate_high", "gate_low"] for line in short_lines[4:])


# CLOCK PADS' AVERAGE AND THE REFERENCE TABLE

def test_pad_average_takes_whole_periods_of_both_pads():
    # ckp high 70 ps of 125 and ckn its complement: each pad averages its own duty,
    # and the pair's mean is the midpoint of 0.05 and 0.35 V whatever the duty
    from benches.blocks import pad_average
    ckp = 0.05 + 0.3 * (np.mod(TIME, PERIOD) < 70 * PS)
    wave = {"time": TIME, "v(rx_ckp)": ckp, "v(rx_ckn)": 0.4 - ckp}
    assert pad_average(wave, 500 * PS, 500 * PS + 2 * PERIOD) == pytest.approx(0.2, abs=1e-4)

    # both pads high for 70 ps of 125: the mean rises with the high time
    wave = {"time": TIME, "v(rx_ckp)": ckp, "v(rx_ckn)": ckp}
    assert pad_average(wave, 500 * PS, 500 * PS + 2 * PERIOD) == pytest.approx(0.05 + 0.3 * 70 / 125, abs=1e-3)


def test_pad_average_window_must_lie_inside_the_run():
    from benches.blocks import pad_average
    wave = {"time": TIME, "v(rx_ckp)": np.zeros_like(TIME), "v(rx_ckn)": np.zeros_like(TIME)}
    with pytest.raises(BenchError, match="outside the run"):
        pad_average(wave, 2.9e-9, 2.9e-9 + 2 * PERIOD)


def reference_log(tmp_path, values):
    log = tmp_path / "reference.log"
    log.write_text("".join(f"op{code + 1}.v(vref) = {value:.9e}\n" for code, value in enumerate(values)))
    return log


def test_reference_table_reads_every_code(tmp_path, monkeypatch):
    from benches import blocks
    values = [0.15 + (code - 16) * 1e-3 for code in range(32)]
    monkeypatch.setattr(blocks, "reference_deck", lambda route, env, pads: "")
    monkeypatch.setattr(blocks, "run_ngspice", lambda folder, name, deck: reference_log(tmp_path, values))
    table = blocks.reference_table(ROUTES["long"], {"folder": tmp_path}, 0.15)
    assert table[16] == pytest.approx(0.15) and table[31] - table[0] == pytest.approx(0.031)


@pytest.mark.parametrize("values", [[0.15] * 31, [0.15 + (16 - code) * 1e-3 for code in range(32)]])
def test_reference_table_must_hold_32_rising_codes(tmp_path, monkeypatch, values):
    from benches import blocks
    monkeypatch.setattr(blocks, "reference_deck", lambda route, env, pads: "")
    monkeypatch.setattr(blocks, "run_ngspice", lambda folder, name, deck: reference_log(tmp_path, values))
    with pytest.raises(BenchError):
        blocks.reference_table(ROUTES["long"], {"folder": tmp_path}, 0.15)


# SLICER DECKS

@pytest.mark.parametrize("trim_sweep", [False, True])
def test_slicer_decks_solve_operating_points_by_source_stepping(monkeypatch, trim_sweep):
    from benches import blocks
    monkeypatch.setattr(blocks, "includes", lambda env, names: [])
    env = {"vdd": VDD, "osdi": "model.osdi", "clock_midpoint": 0.15}
    deck = blocks.slicer_deck(ROUTES["long"], env, 16, "Vin in_src 0 0.15", "tran 0.2p 285p 0 1p", "wave.txt",
                              trim_sweep=trim_sweep)
    option = deck.index("\n.option gminsteps=0 noopiter\n")
    assert option < deck.index("\n.control\n")
    assert deck.index("\nXslc ") < option


def test_reference_deck_solves_every_code_by_source_stepping(monkeypatch):
    from benches import blocks
    monkeypatch.setattr(blocks, "includes", lambda env, names: [])
    deck = blocks.reference_deck(ROUTES["long"], {"vdd": VDD, "osdi": "model.osdi"}, 0.15)
    assert deck.index("\n.option gminsteps=0 noopiter\n") < deck.index("\n.control\n")
    assert deck.count("\nop\n") == 32


def test_slicer_deck_falls_back_to_gmin_stepping(monkeypatch, tmp_path):
    from benches import blocks
    decks = []

    def fake_run(folder, name, deck):
        decks.append(deck)
        if "noopiter" in deck:
            raise BenchError(f"ngspice reported an error on {name}.sp: Error: Transient op failed, timestep too small")
        return tmp_path / f"{name}.log"

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    log = blocks.run_stepped_deck(tmp_path, "slicer", lambda stepping: "deck\n" + (".option gminsteps=0 noopiter\n" if stepping else ""))
    assert log == tmp_path / "slicer.log"
    assert len(decks) == 2 and "noopiter" not in decks[1]


def test_slicer_deck_keeps_other_errors(monkeypatch, tmp_path):
    from benches import blocks

    def fake_run(folder, name, deck):
        raise BenchError("ngspice failed on slicer.sp with exit code 1")

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    with pytest.raises(BenchError, match="exit code 1"):
        blocks.run_stepped_deck(tmp_path, "slicer", lambda stepping: "deck\n")
