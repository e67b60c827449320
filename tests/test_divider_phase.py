import numpy as np
import pytest

from benches import divider_phase
from benches.spice_run import BenchError

VDD = 0.7
STEP = 0.25e-12
PERIOD = divider_phase.PERIOD


def square(time, first_rise, period, edge=10e-12):
    """A clock that rises at first_rise plus whole periods, with linear edges, low before first_rise."""
    phase = np.mod(time - first_rise + edge / 2, period)
    level = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    level = (level - falling) * VDD
    return np.where(time < first_rise - edge / 2, 0.0, level)


def bit_wave(time, name, start, clock_rise=20e-12):
    """ck4 and ck2o of a bit whose dividers start toggling on the ckd rise after start."""
    return {f"v(ck4_{name})": square(time, start, 2 * PERIOD), f"v(ck2o_{name})": square(time, start + PERIOD, 4 * PERIOD)}


def wave_of(*bits, stop=2e-9):
    time = np.arange(0.0, stop, STEP)
    wave = {"time": time}
    for name, start in bits:
        wave.update(bit_wave(time, name, start))
    return wave


# PAIRS

def test_pair_in_phase_has_its_known_error():
    wave = wave_of(("a", 1.0e-9), ("b", 1.0e-9 + 0.4e-12))
    error = divider_phase.judge_pair(wave, "a", "b", VDD, 1.3e-9, 1.9e-9)
    assert error == pytest.approx(0.4e-12, abs=0.01e-12)


def test_pair_a_period_apart_is_out_of_phase():
    wave = wave_of(("a", 1.0e-9), ("b", 1.0e-9 + PERIOD))
    error = divider_phase.judge_pair(wave, "a", "b", VDD, 1.3e-9, 1.9e-9)
    assert error is None or error > divider_phase.PHASE_TOLERANCE


def test_stopped_bit_fails_the_pair():
    wave = wave_of(("a", 1.0e-9), ("b", 1.0e-9))
    wave["v(ck2o_b)"] = np.zeros_like(wave["time"])
    assert divider_phase.judge_pair(wave, "a", "b", VDD, 1.3e-9, 1.9e-9) is None


def test_running_needs_the_whole_window():
    time = np.arange(0.0, 2e-9, STEP)
    clock = square(time, 1.0e-9, 2 * PERIOD)
    wave = {"time": time, "v(x)": clock}
    instants, _ = divider_phase.edges(wave, "v(x)", VDD, 1.1e-9, 1.9e-9)
    assert divider_phase.running(instants, PERIOD, 1.1e-9, 1.9e-9)
    late, _ = divider_phase.edges(wave, "v(x)", VDD, 0.5e-9, 1.9e-9)
    assert not divider_phase.running(late, PERIOD, 0.5e-9, 1.9e-9)


def test_pair_phase_needs_matching_edges():
    times = np.array([1.0, 2.0]) * 1e-9
    assert divider_phase.pair_phase((times, [True, False]), (times + 1e-13, [True, False])) == pytest.approx(1e-13)
    assert divider_phase.pair_phase((times, [True, False]), (times, [False, True])) is None
    assert divider_phase.pair_phase((times, [True, False]), (times[:1], [True])) is None
    assert divider_phase.pair_phase((times[:0], []), (times[:0], [])) is None


@pytest.mark.parametrize("values", [[0.2e-12, 0.7e-12], [0.7e-12, 0.2e-12]])
def test_worst_pick_in_either_order(values):
    assert divider_phase.worst(values) == 0.7e-12


@pytest.mark.parametrize("values", [[None, 0.7e-12], [0.7e-12, None]])
def test_a_failed_pair_is_the_worst(values):
    assert divider_phase.worst(values) is None


def test_no_pairs_fails():
    with pytest.raises(BenchError, match="no pairs"):
        divider_phase.worst([])


# RELEASE AND PHASES

def test_release_delay_from_the_last_clock_rise():
    time = np.arange(0.0, 1.5e-9, STEP)
    ckd = square(time, 0.1e-9, PERIOD)
    rst = np.where(time < 0.85e-9 + 20e-12, VDD, 0.0)  # ckd rises at 0.85 ns
    rst = np.where(time < 0.45e-9, 0.0, rst)
    wave = {"time": time, "v(ckd)": ckd, "v(rst_div_a)": rst}
    assert divider_phase.release_delay(wave, "a", VDD, 0.5e-9) == pytest.approx(20e-12, abs=0.5e-12)


def test_release_delay_fails_on_two_releases():
    time = np.arange(0.0, 1.5e-9, STEP)
    rst = np.where((time > 0.6e-9) & (time < 0.7e-9), VDD, 0.0) + np.where((time > 0.9e-9) & (time < 1.0e-9), VDD, 0.0)
    wave = {"time": time, "v(ckd)": square(time, 0.1e-9, PERIOD), "v(rst_div_a)": rst}
    with pytest.raises(BenchError, match="fell 2 times"):
        divider_phase.release_delay(wave, "a", VDD, 0.5e-9)


def test_shortest_phase_known_answer():
    time = np.arange(0.0, 1e-9, STEP)
    level = np.where((time > 0.2e-9) & (time < 0.2e-9 + 62.5e-12), VDD, 0.0)
    level += np.where((time > 0.4e-9) & (time < 0.4e-9 + 18e-12), VDD, 0.0)
    wave = {"time": time, "v(ckd_test)": level}
    assert divider_phase.shortest_phase(wave, "v(ckd_test)", VDD, 0.1e-9, 0.9e-9) == pytest.approx(18e-12, abs=0.5e-12)


def test_shortest_phase_without_edges_fails():
    time = np.arange(0.0, 1e-9, STEP)
    wave = {"time": time, "v(ckd_test)": np.zeros_like(time)}
    with pytest.raises(BenchError, match="0 edges"):
        divider_phase.shortest_phase(wave, "v(ckd_test)", VDD, 0.1e-9, 0.9e-9)


# SLIPS

def test_every_rise_followed_once_is_no_slip():
    rises = np.arange(5) * PERIOD
    assert divider_phase.count_slips(rises, rises + 90e-12, 90e-12, 25e-12) == 0


def test_missed_and_extra_edges_are_slips():
    rises = np.arange(5) * PERIOD
    divider = rises + 90e-12
    assert divider_phase.count_slips(rises, np.delete(divider, 2), 90e-12, 25e-12) == 1
    assert divider_phase.count_slips(rises, np.append(divider, divider[-1] + 40e-12), 90e-12, 25e-12) == 1


# WIRING

def test_wiring_follows_rx_bit():
    lines = divider_phase.divider_wiring()
    bit = divider_phase.bit_lines("a0", "rst_in0", lines)
    retimer = next(line for line in bit if line.lower().startswith("xret_a0 "))
    first = next(line for line in bit if line.lower().startswith("xdiv4_a0 "))
    assert retimer.split()[1:3] == ["rst_in0", "ckd"]
    # the first divider takes ckd and the retimer's inversion, never ckbd
    assert first.split()[1] == "ckd" and first.split()[2] == retimer.split()[3]
    assert not any("ckbd" in line.split() for line in bit)


def test_wiring_missing_an_instance_fails(tmp_path):
    bit = tmp_path / "rx_bit.sp"
    bit.write_text(".subckt rx_bit a b\nXdiv4 a b c d e vdd vss rx_divider2\n.ends rx_bit\n")
    with pytest.raises(BenchError, match="of xdiv2, xdiv4, xret"):
        divider_phase.divider_wiring(bit)


def test_wiring_of_a_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        divider_phase.divider_wiring(tmp_path / "none.sp")


def test_reset_source_pulses():
    line = divider_phase.reset_source("rst", [(0.0, 0.4e-9), (2.1e-9, 2.35e-9)])
    times = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times == sorted(times) and len(times) == len(set(times))


# RELEASE SWEEP DECK

ENV = {"header": "header.sp", "netlist": "cells.sp", "osdi": "bsimcmg.osdi"}


def test_sweep_spreads_the_steps_over_the_three_lines():
    counts = [sum(1 for step in range(divider_phase.STEPS) if divider_phase.step_offset(step) == index)
              for index in range(len(divider_phase.OFFSETS))]
    assert counts == [6, 5, 5]
    assert sorted(divider_phase.OFFSETS) == [-12e-12, 0.0, 12e-12]


def test_sweep_deck_holds_every_step_and_line():
    deck, probes = divider_phase.sweep_deck(ENV, "sweep.txt", divider_phase.divider_wiring())
    lines = deck.splitlines()
    sources = [line for line in lines if line.startswith("Vckb")]
    delays = sorted(float(line.split("pulse(")[1].split()[2]) - divider_phase.CLOCK_START for line in sources)
    assert delays == pytest.approx([-12e-12, 0.0, 12e-12])
    releases = [line for line in lines if line.startswith("Vrst")]
    assert len(releases) == divider_phase.STEPS
    for step in range(divider_phase.STEPS):
        for side in "ab":
            assert f"v(ck4_{side}{step})" in probes and f"v(ck2o_{side}{step})" in probes
            assert any(line.lower().startswith(f"xret_{side}{step} ") for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 1


def test_sweep_deck_puts_both_bits_of_a_pair_on_one_line():
    wiring = divider_phase.divider_wiring()
    wiring.append("Xload ckbd vdd_dmx vss some_load")  # a load on ckbd, as a later rx_bit might carry
    deck, _ = divider_phase.sweep_deck(ENV, "sweep.txt", wiring)
    lines = deck.splitlines()
    for step in range(divider_phase.STEPS):
        line = f"ckbd{divider_phase.step_offset(step)}"
        for side in "ab":
            load = next(text for text in lines if text.lower().startswith(f"xload_{side}{step} "))
            assert load.split()[1] == line
