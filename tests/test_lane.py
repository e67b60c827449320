import re

import numpy as np
import pytest

from benches import lane as lane_bench
from model.bits import prbs, prbs7
from model.eye import Eye

UI = lane_bench.UI
VDD = 0.7


def square(time, period, first_rise, high=VDD, edge=5e-12):
    phase = ((time - first_rise) % period) / period
    level = np.where(phase < 0.5, high, 0.0)
    return np.convolve(level, np.ones(5) / 5, mode="same") if edge else level


# RECEIVED WORDS

def received_wave(words, shift=0.0):
    period = 8 * UI
    time = np.arange(0, len(words) * period, 1e-12)
    wave = {"time": time, "v(ck2o)": square(time, period, 0.25e-9 + shift)}
    since_rise = (time - 0.25e-9 - shift) % period
    index = np.clip(np.floor((time - 0.25e-9 - shift) / period).astype(int), 0, len(words) - 1)
    for output in range(8):
        # q carries its bit from 40 ps to 400 ps after each rising edge of ck2o and the
        # complement elsewhere, so only the falling edge reads it
        bit = np.array([words[i][output] for i in index])
        valid = (since_rise > 40e-12) & (since_rise < 400e-12)
        wave[f"v(q{output})"] = np.where(valid, bit, 1 - bit) * VDD
    return wave


def test_words_are_read_on_falling_edges_in_order():
    serial = prbs7(8 * 40)
    words = [serial[8 * word: 8 * word + 8] for word in range(40)]
    wave = received_wave(words)
    received = lane_bench.recover_words(wave["time"], wave, 1e-9, VDD)
    start = next(index for index in range(len(serial)) if serial[index:index + 64] == received[:64])
    assert start % 8 == 0
    assert received == serial[start:start + len(received)]


def test_words_need_enough_clock_edges():
    wave = received_wave([[0] * 8] * 4)
    with pytest.raises(lane_bench.BenchError, match="falling ck2o edges"):
        lane_bench.recover_words(wave["time"], wave, 1e-9, VDD)


# SAMPLING INSTANT AGAINST THE EYE CENTRE

def test_even_slicer_samples_on_falling_ckbd_plus_aperture():
    time = np.arange(0, 4e-9, 0.5e-12)
    first_fall = lane_bench.RX_VALID + 0.1e-9
    # ckbd high for the half period before each fall
    ckbd = square(time, 2 * UI, first_fall - UI, edge=0)
    wave = {"v(xlane.xrx.ckbd)": ckbd}
    instants = lane_bench.even_sampling_instants(time, wave, VDD, 3e-12)
    assert instants[0] == pytest.approx(first_fall + 3e-12, abs=0.5e-12)
    assert np.diff(instants) == pytest.approx(2 * UI, abs=0.5e-12)


def test_even_sampling_instants_need_clock_edges():
    time = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(lane_bench.BenchError, match="too few edges"):
        lane_bench.even_sampling_instants(time, {"v(xlane.xrx.ckbd)": np.zeros_like(time)}, VDD, 0.0)


# REFERENCE AGAINST THE STEADY LEVELS

@pytest.mark.parametrize("one, zero", [(0.30, 0.04), (0.26, 0.08)])
def test_reference_offset_is_threshold_less_midpoint(one, zero):
    serial = prbs7(200)
    eye = Eye(height_v=0.1, width_ui=0.8, phase_ui=0.5, lag_ui=2)
    time = np.arange(0, 200 * UI, 1e-12)
    bit = np.floor((time - lane_bench.FIRST_BIT) / UI).astype(int) - eye.lag_ui
    volts = np.where(np.array(serial)[np.clip(bit, 0, 199)] == 1, one, zero)
    threshold = 0.16
    offset = lane_bench.reference_offset(time, volts, eye, serial, threshold)
    assert offset == pytest.approx(threshold - (one + zero) / 2, abs=1e-6)


# STIMULUS

def test_streams_take_the_serial_order_behind_their_stand_ins():
    text, serial = lane_bench.stimulus(VDD)
    lines = text.splitlines()
    for stream in (0, 3, 7):
        line = next(line for line in lines if line.startswith(f"Vstream{stream} s{stream}_src 0 "))
        points = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
        times, levels = points[0::2], points[1::2]
        for word in (2, 5, 9):
            middle = lane_bench.STREAM_SHIFT + (word - 0.5) * 8 * UI
            level = np.interp(middle, times, levels)
            assert level == pytest.approx(serial[8 * word + stream] * VDD)
        assert f"Rdrv_s{stream} s{stream}_src s{stream} {lane_bench.STAND_IN_OHMS}" in lines


def test_stand_in_clocks_switch_where_the_kit_cell_did():
    text, _ = lane_bench.stimulus(VDD)
    line = next(line for line in text.splitlines() if line.startswith("Vck4_src "))
    low, high, delay, rise, fall, width, period = (float(value) for value in
                                                   re.search(r"pulse\((.*)\)", line).group(1).split())
    # the source fell over 69 to 79 ps and its INVx2 put the middle of ck4's rise 2.5 ps later
    assert (low, high, period) == (0.0, VDD, 250e-12)
    assert delay + rise / 2 == pytest.approx(74e-12 + lane_bench.STAND_IN_DELAY)
    assert rise / 2 + width + fall / 2 == pytest.approx(125e-12)


def test_missing_environment_is_an_error(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane_bench.BenchError, match="not set"):
        lane_bench.environment()


def smallest_period(sequence):
    return next(period for period in range(1, len(sequence) + 1)
                if all(sequence[k] == sequence[k + period] for k in range(len(sequence) - period)))


def test_victim_and_aggressors_are_true_prbs():
    count = lane_bench.SIMULATED_BITS + 8
    patterns = lane_bench.patterns(count)
    start = lane_bench.PATTERN_START
    assert patterns["victim"] == prbs(7, start + count, 0x7F)[start:]
    assert smallest_period(patterns["victim"]) == 127
    orders = {name: order for name, (order, _) in lane_bench.PATTERNS.items()}
    assert orders == {"victim": 7, "aggressor1": 9, "aggressor3": 15, "clock_aggressor": 9}
    for name in lane_bench.AGGRESSORS:
        order, seed = lane_bench.PATTERNS[name]
        assert patterns[name] == prbs(order, start + count, seed)[start:]
        # no aggressor repeats within the run
        assert smallest_period(patterns[name]) > count // 2
    seeds = [seed for _, seed in lane_bench.PATTERNS.values()]
    assert len(set(seeds)) == len(seeds)


def test_aggressor_sources_follow_their_patterns():
    text, _ = lane_bench.stimulus(VDD)
    patterns = lane_bench.patterns(lane_bench.SIMULATED_BITS + 8)
    for name in lane_bench.AGGRESSORS:
        line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
        points = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
        times, levels = points[0::2], points[1::2]
        for bit in (3, 50, 150):
            middle = lane_bench.FIRST_BIT + (bit + 0.5) * UI
            assert np.interp(middle, times, levels) == pytest.approx(patterns[name][bit] * VDD)


# COST

def test_devices_are_counted_through_includes_and_subcircuits(tmp_path):
    (tmp_path / "cells.sp").write_text(
        ".subckt inv a y vdd vss\n"
        "Np y a vdd vdd pmos_lvt l=20n nfin=1 $ comment\n"
        "Nn y a vss vss nmos_lvt\n+ l=20n nfin=1\n"
        "Cw y vss 0.15f\n"
        ".ends inv\n"
        ".subckt pair a y vdd vss\n"
        "X1 a m vdd vss inv\n"
        "X2 m y vdd vss inv params: k=1\n"
        ".ends pair\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "* title line\n"
        f".include {tmp_path / 'cells.sp'}\n"
        "Xa in out vdd 0 pair\n"
        "Xb in out2 vdd 0 inv\n"
        "Nload out 0 0 0 nmos_lvt l=20n nfin=16 m=16\n"
        "* Nnot a device\n"
        ".control\nnoise v(out) vin dec 10 1 10\n.endc\n"
        ".end\n")
    assert lane_bench.count_devices(deck) == 4 + 2 + 1


def test_undefined_subcircuit_is_an_error(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nXa in out vdd 0 nowhere\n.end\n")
    with pytest.raises(lane_bench.BenchError, match="nowhere"):
        lane_bench.count_devices(deck)
    missing = tmp_path / "missing.sp"
    missing.write_text(f"* title\n.include {tmp_path / 'absent.sp'}\n.end\n")
    with pytest.raises(lane_bench.BenchError, match="cannot read"):
        lane_bench.count_devices(missing)


# START-UP

def test_run_holds_a_whole_energy_period_and_enough_words():
    start = lane_bench.PLAIN_START
    assert start.energy_start >= start.rx_valid
    assert start.energy_start + lane_bench.PRBS_PERIOD * UI <= start.stop
    # a word is read every 8 UI after RX_VALID, and at least 127 bits must be compared
    assert (start.stop - start.rx_valid) // (8 * UI) * 8 >= 127


def test_start_keeps_the_bench_constants():
    start = lane_bench.PLAIN_START
    assert (start.reset_release, start.rx_valid, start.energy_start, start.bits, start.pattern_start) == (
        lane_bench.RESET_RELEASE, lane_bench.RX_VALID, lane_bench.ENERGY_START, lane_bench.SIMULATED_BITS,
        lane_bench.PATTERN_START)


def test_window_holds_the_bits_of_the_earlier_timing():
    # the earlier runs opened the window a word sooner, with every pattern a word into its sequence
    start = lane_bench.PLAIN_START
    assert start.rx_valid - 1.3e-9 == pytest.approx(8 * UI)
    count = 149 + 8
    shifted = lane_bench.patterns(count + 8, start)
    for name, (order, seed) in lane_bench.PATTERNS.items():
        earlier = prbs(order, 8 + count, seed)[8:]
        assert shifted[name][8:] == earlier


def test_reset_is_released_at_a_fixed_time():
    release = lane_bench.PLAIN_START.reset_release
    assert release == lane_bench.RESET_RELEASE
    line = next(line for line in lane_bench.reset_stimulus(release).splitlines() if line.startswith("Vrst_src "))
    points = [value for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    assert float(points[4]) + lane_bench.STAND_IN_RAMP / 2 == pytest.approx(release)
    assert points[3] == points[5] == "{vdd}" and float(points[7]) == 0


def test_codes_deck_sets_the_reference_trim_and_its_start():
    from test_parameters import make_parameters
    table = [(code - 16) * 1e-3 for code in range(32)]
    parameters = make_parameters(reference_v=0.16, reference_trim_v=table, clock_average_v=0.158)
    codes = {"deskew": 57, "trim_even": 15, "trim_odd": 14, "reference_trim": 19}
    text = lane_bench.codes_deck(codes, parameters)

    assert ".param trained_vt4=1 trained_vt3=0 trained_vt2=0 trained_vt1=1 trained_vt0=1" in text
    assert ".param trained_code6=0 trained_code5=1 trained_code4=1 trained_code3=1" in text
    assert ".param start_clock_average=0.158" in text


def test_codes_deck_rejects_a_reference_code_out_of_range():
    from test_parameters import make_parameters
    codes = {"deskew": 57, "trim_even": 15, "trim_odd": 14, "reference_trim": 32}
    with pytest.raises(lane_bench.BenchError, match="reference_trim"):
        lane_bench.codes_deck(codes, make_parameters())


def test_internal_nodes_leave_out_ports_ground_and_fast_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_slicer in vref ck vdd vss\n"
                       "Rbias vdd bias_p {3.2Meg*rscale}\n"
                       "Nbias bias_p bias_p vss vss nmos_lvt l=20n nfin=1\n"
                       "Ntail tail ck vdd vdd pmos_slvt l=20n nfin=8\n"
                       "Ctrim trim_out 0 {30f*cscale}\n"
                       "Rtrim vref trim_out {128k*rscale}\n"
                       ".ends rx_slicer\n")
    assert lane_bench.internal_nodes(netlist, "rx_slicer") == ["bias_p", "trim_out"]


def test_internal_nodes_need_the_cell_and_known_elements(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_slicer in vss\nBsource in vss v=1\n.ends rx_slicer\n")
    with pytest.raises(lane_bench.BenchError, match="unexpected element"):
        lane_bench.internal_nodes(netlist, "rx_slicer")
    with pytest.raises(lane_bench.BenchError, match="no single subcircuit rx_reference"):
        lane_bench.internal_nodes(netlist, "rx_reference")


# GROUPED CLOCK DRIVERS

def test_lane_clock_functions_match_the_grouping():
    # the clock drivers are grouped on blocks.CLOCK_FUNCTIONS, so the deck's sources must hold them
    text = (lane_bench.REPOSITORY / "benches" / "lane_common.sp").read_text()
    levels = dict(re.findall(r"^Vcfn(\d+) cfn\d+ 0 \{(\d)\*vdd_tx\}", text, flags=re.MULTILINE))
    assert [int(levels[str(bit)]) for bit in reversed(range(16))] == lane_bench.blocks.CLOCK_FUNCTIONS


# START-UP CHARGE OF THE FILTER

def settle(time, pads, average, tau, pad_ohms, farads, start):
    # the filter node against its settled value, stepped forward in time
    offset = start
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        drive = (pads[index - 1] - average) / (pad_ohms / 2) / farads
        offset += step * (drive - offset / tau)
    return offset


def test_filter_start_puts_the_node_back_on_its_value_after_the_pads_start():
    time = np.linspace(0, 1.6e-9, 16001)
    pads = np.where(time < 0.2e-9, 0.0, 0.157)
    start = lane_bench.filter_start_v(time, pads, 0.157, 44.9e-9, 50e3, 2e-12)

    assert start == pytest.approx(0.157 * 0.2e-9 / (25e3 * 2e-12), rel=0.01)
    assert settle(time, pads, 0.157, 44.9e-9, 50e3, 2e-12, start) == pytest.approx(0, abs=2e-6)
    assert settle(time, pads, 0.157, 44.9e-9, 50e3, 2e-12, 0.0) < -0.5e-3


def test_filter_start_is_zero_for_pads_at_their_average():
    time = np.linspace(0, 1e-9, 101)
    assert lane_bench.filter_start_v(time, np.full(101, 0.2), 0.2, 45e-9, 50e3, 2e-12) == pytest.approx(0)


def test_filter_start_scales_with_the_passives():
    time = np.linspace(0, 1e-9, 1001)
    pads = np.where(time < 0.3e-9, 0.0, 0.15)
    plain = lane_bench.filter_start_v(time, pads, 0.15, 45e-9, 50e3, 2e-12)
    assert lane_bench.filter_start_v(time, pads, 0.15, 45e-9 * 1.15, 50e3 * 1.15, 2e-12) == pytest.approx(
        plain / 1.15, rel=1e-3)


@pytest.mark.parametrize("time, pads, tau", [
    ([0.0], [0.1], 45e-9),
    ([0.0, 1e-9, 0.5e-9], [0.1, 0.1, 0.1], 45e-9),
    ([0.0, 1e-9], [0.1], 45e-9),
    ([0.0, 1e-9], [0.1, 0.1], 0.0),
    ([0.0, 1e-9], [0.1, 0.1], float("nan")),
])
def test_filter_start_rejects_a_bad_record_or_filter(time, pads, tau):
    with pytest.raises(lane_bench.BenchError):
        lane_bench.filter_start_v(time, pads, 0.1, tau, 50e3, 2e-12)


def test_passive_scales_need_both_settings(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "0.85")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.1")
    assert lane_bench.passive_scales() == (0.85, 1.1)
    monkeypatch.delenv("SIGNOFF_CSCALE")
    with pytest.raises(lane_bench.BenchError, match="CSCALE"):
        lane_bench.passive_scales()
