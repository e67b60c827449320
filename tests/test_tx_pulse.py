import numpy as np
import pytest

from benches import tx_pulse
from benches.spice_run import BenchError, count_devices
from model.waveform import WaveformError

UI = tx_pulse.UI
LATENCY = 47e-12
LOW = 0.04
HIGH = 0.30
RAMP = 12e-12


def synthetic_pad(pattern, skew=0.0, low=LOW, high=HIGH, moves=None):
    """PWL pad waveform of a pattern, rising edges skew early and falling edges skew late.

    moves maps the bit that an edge starts to a further delay of that edge alone.
    """
    moves = moves or {}
    levels = [low if bit == 0 else high for bit in pattern]
    points = [(0.0, levels[0])]
    for index in range(1, len(pattern)):
        if pattern[index] == pattern[index - 1]:
            continue
        centre = tx_pulse.bit_start(index) + LATENCY + (-skew if pattern[index] else skew) + moves.get(index, 0.0)
        points += [(centre - RAMP / 2, levels[index - 1]), (centre + RAMP / 2, levels[index])]
    stop = tx_pulse.stop_time(pattern)
    points.append((stop, levels[-1]))
    times, volts = zip(*points)
    grid = np.arange(0.0, stop, 0.25e-12)
    return grid, np.interp(grid, times, volts)


# KNOWN WIDTHS

WIDTHS = [f"{value}_width_{parity}" for value in ("one", "zero") for parity in tx_pulse.PARITIES]


def isolated(pattern, value):
    return [index for index in range(1, len(pattern) - 1)
            if pattern[index] == value and pattern[index - 1] == pattern[index + 1] != value]


def at_parity(pattern, value, parity):
    return next(index for index in isolated(pattern, value) if index % 2 == tx_pulse.PARITIES.index(parity))


def test_pattern_has_isolated_bits_at_both_parities():
    for value in (0, 1):
        assert sorted(index % 2 for index in isolated(tx_pulse.PATTERN, value)) == [0, 1]


def test_balanced_pulses_are_one_ui():
    result = tx_pulse.pulse_widths(*synthetic_pad(tx_pulse.PATTERN))
    for name in WIDTHS:
        assert result[name] == pytest.approx(UI, abs=0.05e-12)
    assert result["difference"] == pytest.approx(0.0, abs=0.05e-12)
    assert result["latency"] == pytest.approx(LATENCY, abs=0.5e-12)


def test_skew_widens_ones_and_narrows_zeros():
    result = tx_pulse.pulse_widths(*synthetic_pad(tx_pulse.PATTERN, skew=1.5e-12))
    for parity in tx_pulse.PARITIES:
        assert result[f"one_width_{parity}"] == pytest.approx(UI + 3e-12, abs=0.05e-12)
        assert result[f"zero_width_{parity}"] == pytest.approx(UI - 3e-12, abs=0.05e-12)
        assert result[f"difference_{parity}"] == pytest.approx(6e-12, abs=0.1e-12)
    assert result["difference"] == pytest.approx(6e-12, abs=0.1e-12)


def moved_ends(one_even, one_odd, zero_even, zero_odd):
    """Moves of the closing edge of each isolated bit that set its width to UI plus the move."""
    pattern = tx_pulse.PATTERN
    moves = {}
    for value, parity, move in ((1, "even", one_even), (1, "odd", one_odd),
                                (0, "even", zero_even), (0, "odd", zero_odd)):
        moves[at_parity(pattern, value, parity) + 1] = move
    return moves


@pytest.mark.parametrize("moves, even, odd, worst", [
    ((1.0, -2.0, 0.0, 0.0), 1.0, -2.0, -2.0),  # odd parity farther from zero
    ((0.0, 0.5, 2.5, 0.0), -2.5, 0.5, -2.5),  # even parity farther from zero
    ((0.0, 0.0, -1.5, 1.0), 1.5, -1.0, 1.5),
    ((0.0, 2.0, 0.0, 0.0), 0.0, 2.0, 2.0),
])
def test_worse_parity_sets_the_row_figure(moves, even, odd, worst):
    ends = moved_ends(*(move * 1e-12 for move in moves))
    result = tx_pulse.pulse_widths(*synthetic_pad(tx_pulse.PATTERN, moves=ends))
    for name, move in zip(WIDTHS, moves):
        assert result[name] == pytest.approx(UI + move * 1e-12, abs=0.05e-12)
    assert result["difference_even"] == pytest.approx(even * 1e-12, abs=0.1e-12)
    assert result["difference_odd"] == pytest.approx(odd * 1e-12, abs=0.1e-12)
    assert result["difference"] == pytest.approx(worst * 1e-12, abs=0.1e-12)


@pytest.mark.parametrize("differences, worst", [
    ([1.0, -2.0], -2.0),
    ([-2.0, 1.0], -2.0),
    ([2.5, -0.5], 2.5),
    ([-0.5, 2.5], 2.5),
    ([-1.0, 1.0], -1.0),
])
def test_worst_difference_is_farther_from_zero_in_either_order(differences, worst):
    assert tx_pulse.worst_difference(differences) == worst


def test_mid_level_follows_the_steady_levels():
    result = tx_pulse.pulse_widths(*synthetic_pad(tx_pulse.PATTERN, low=0.1, high=0.6))
    assert result["low"] == pytest.approx(0.1, abs=1e-6)
    assert result["high"] == pytest.approx(0.6, abs=1e-6)


# FAULTS THAT MUST STOP THE BENCH

@pytest.mark.parametrize("value, parity", [(1, "even"), (1, "odd"), (0, "even"), (0, "odd")])
def test_pattern_without_an_isolated_bit_fails(value, parity):
    pattern = list(tx_pulse.PATTERN)
    pattern[at_parity(pattern, value, parity)] = 1 - value
    name = "one" if value else "zero"
    with pytest.raises(BenchError, match=f"no isolated {name} at an {parity} bit"):
        tx_pulse.pulse_widths(*synthetic_pad(pattern), pattern=pattern)


def test_swapped_edge_fails():
    pattern = list(tx_pulse.PATTERN)
    second = isolated(pattern, 1)[1]
    pattern[second - 1:second + 2] = [1, 0, 1]  # the pad falls where it should rise
    with pytest.raises(BenchError, match=f"rising edge of bit {second} .*fall at"):
        tx_pulse.pulse_widths(*synthetic_pad(pattern), pattern=tx_pulse.PATTERN)


def test_early_first_edge_fails():
    pattern = list(tx_pulse.PATTERN)
    first = isolated(pattern, 1)[0]
    pattern[first - 1:first + 2] = [1, 0, 1]
    with pytest.raises(BenchError, match="first edge"):
        tx_pulse.pulse_widths(*synthetic_pad(pattern), pattern=tx_pulse.PATTERN)


def test_missing_isolated_zero_fails():
    pattern = list(tx_pulse.PATTERN)
    zero = isolated(pattern, 0)[-1]
    pattern[zero] = 1
    with pytest.raises(BenchError, match=f"falling edge of bit {zero} .*no crossing"):
        tx_pulse.pulse_widths(*synthetic_pad(pattern), pattern=tx_pulse.PATTERN)


def test_flat_waveform_fails():
    times, _ = synthetic_pad(tx_pulse.PATTERN)
    with pytest.raises(BenchError):
        tx_pulse.pulse_widths(times, np.full_like(times, 0.2))


def test_values_that_are_not_finite_fail():
    times, volts = synthetic_pad(tx_pulse.PATTERN)
    volts[len(volts) // 2] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        tx_pulse.pulse_widths(times, volts)


def test_time_that_does_not_increase_fails():
    times, volts = synthetic_pad(tx_pulse.PATTERN)
    times[100] = times[99]
    with pytest.raises(BenchError, match="does not increase"):
        tx_pulse.pulse_widths(times, volts)


def test_columns_of_unequal_length_fail():
    times, volts = synthetic_pad(tx_pulse.PATTERN)
    with pytest.raises(BenchError):
        tx_pulse.pulse_widths(times, volts[:-1])


# WAVEFORM FILES

def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "tx_pulse_long.txt"
    path.write_text("time v(pad)\n0 0.1\n1e-12 abc\n")
    with pytest.raises(WaveformError):
        tx_pulse.read_pad(path, "pad", 1e-12)


def test_short_run_fails(tmp_path):
    path = tmp_path / "tx_pulse_long.txt"
    path.write_text("time v(pad)\n0 0.1\n1e-12 0.2\n2e-12 0.2\n")
    with pytest.raises(WaveformError, match="short of the stop time"):
        tx_pulse.read_pad(path, "pad", tx_pulse.stop_time())


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        tx_pulse.read_pad(tmp_path / "absent.txt", "pad", 1e-12)


# DEVICE COUNT

NETLIST = """* two levels
.subckt leaf a b vss
N1 a b vss vss nmos_lvt l=20n nfin=1
N2 a b vss vss nmos_lvt l=20n nfin=1
R1 a b 1k
.ends leaf
.subckt tx_predriver a b vss
N3 a b vss vss nmos_lvt l=20n nfin=2
Xone a b vss leaf
Xtwo a b
+ vss leaf
.ends tx_predriver
"""


def test_device_count_follows_instances(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert count_devices(path, "tx_predriver") == 5


def test_device_count_without_the_predriver_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("tx_predriver", "other"))
    with pytest.raises(BenchError, match="no subcircuit tx_predriver"):
        count_devices(path, "tx_predriver")


# STIMULUS

def test_sources_change_between_the_sampling_edges():
    # even and odd must hold from each rising edge of ck to the falling edge after it
    for line in tx_pulse.data_sources(0.7):
        values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        for time in values[2::2]:
            phase = (time - tx_pulse.CLOCK_START) % tx_pulse.PERIOD
            assert UI < phase < tx_pulse.PERIOD


def test_environment_is_required(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        tx_pulse.main([])
    assert stop.value.code not in (0, None)


def test_deck_solves_the_operating_point_by_source_stepping():
    env = {"vdd": 0.7, "header": "header.sp", "netlist": "netlist.sp", "osdi": "model.osdi"}
    deck, _ = tx_pulse.build_deck(tx_pulse.LOADS["long"], env, "wave.txt")
    assert deck.index("\noption gminsteps=0 noopiter\n") < deck.index("\ntran ")


def test_deck_drives_the_pad_through_the_given_driver():
    env = {"vdd": 0.7, "header": "header.sp", "netlist": "netlist.sp", "osdi": "model.osdi"}
    deck, _ = tx_pulse.build_deck(tx_pulse.LOADS["short"], env, "wave.txt", ("tx_driver_short", "grouped.sp"))
    assert ".include grouped.sp" in deck
    assert "tx_driver.sp" not in deck
    assert any(line.startswith("Xdriver ") and line.endswith(" tx_driver_short") for line in deck.splitlines())
