import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import dies
from benches.spice_run import SOURCE_STEPPING, BenchError, count_devices, environment, run_ngspice
from model.waveform import WaveformError, crossings, load

REPOSITORY = Path(__file__).resolve().parent.parent
PARENTS = ["channel_section", "channel_short"]

UI = 62.5e-12
PERIOD = 2 * UI  # ck8
CLOCK_START = 100e-12  # first rising edge of ck at the kit-cell output
EDGE = 10e-12  # bench PWL edges into the kit-cell drivers
# In tx_bit the ck4 edges come 74 ps after the ck8 edges, and with an estimated 20 ps of
# 4 GHz mux delay even and odd change about 30 ps before the next rising edge of ck.
# The bench keeps that phase, because it sets the setup time of the final mux's d0 latch.
DATA_CHANGE = 95e-12
MAX_STEP = 2e-12
PAD_CAP = 150e-15

# Serial pattern: isolated ones at bits 5 and 12, isolated zeros at bits 23 and 30
# Even bits pass the d0 latch and leave while ck is high, odd bits pass the d1 master and
# slave and leave while ck is low. A run one bit longer before the second isolated bit of
# each kind puts it at the other parity, so the mux's even/odd difference is seen apart
# from the rise-fall difference.
RUN = 5
PATTERN = ([0] * RUN + [1] + [0] * (RUN + 1) + [1] + [0] * RUN
           + [1] * RUN + [0] + [1] * (RUN + 1) + [0] + [1] * RUN)
PARITIES = ("even", "odd")
STEADY_BITS = 3  # bits at the end of a run whose centres set a steady level
MAX_LATENCY_UI = 4  # from the clock edge that starts a bit to its edge at the pad


@dataclass
class Load:
    name: str
    functions: str  # fn15 first
    probe: str


# The short route is read at its far pad. At the near pad of the open line each edge
# stops near the mid-level for the 45 ps round trip, so its crossings are not defined.
LOADS = {
    "long": Load("long", "0101010101010110", "pad"),
    "short": Load("short", "0101010111111111", "far"),
}


# STIMULUS

def bit_start(index):
    """Time at which serial bit index starts at the output of the final mux, less its latency."""
    return CLOCK_START + index * UI


def data_sources(vdd, pattern=PATTERN):
    """Inverted PWL sources for the even and odd inputs, since each passes one kit inverter."""
    even, odd = pattern[0::2], pattern[1::2]
    lines = []
    for name, levels in (("even", even), ("odd", odd)):
        points = [(0.0, (1 - levels[0]) * vdd)]
        for word, (previous, level) in enumerate(zip(levels, levels[1:])):
            if level != previous:
                change = CLOCK_START + word * PERIOD + DATA_CHANGE - EDGE / 2
                points += [(change, (1 - previous) * vdd), (change + EDGE, (1 - level) * vdd)]
        text = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
        lines.append(f"V{name}_src {name}_src 0 pwl({text})")
    return lines


def stop_time(pattern=PATTERN):
    return bit_start(len(pattern) + 2)


# DECK

def load_lines(load):
    if load.name == "long":
        return ["* 50 OHM LOAD BEHIND THE PAD", "Rload pad 0 50"]
    return [
        "* OPEN SHORT ROUTE, QUIET AGGRESSORS BEHIND 50 OHM",
        "Xchannel aggressor1_near pad aggressor3_near aggressor1_far far aggressor3_far 0 channel_short",
        f"Cpad_far far 0 {PAD_CAP:g}",
        "Raggressor1 aggressor1_near 0 50",
        "Raggressor3 aggressor3_near 0 50",
        f"Cpad_aggressor1_near aggressor1_near 0 {PAD_CAP:g}",
        f"Cpad_aggressor3_near aggressor3_near 0 {PAD_CAP:g}",
        f"Cpad_aggressor1_far aggressor1_far 0 {PAD_CAP:g}",
        f"Cpad_aggressor3_far aggressor3_far 0 {PAD_CAP:g}",
    ]


def grouped_driver(load, env):
    """The route's driver with one slice and one segment a function, as the lane simulates it."""
    if "dies" not in env:
        dies.prepare(env)
    name = f"tx_driver_{load.name}"
    bits = {pin: int(level) for pin, level in zip(dies.FUNCTIONS, load.functions)}
    return name, dies.grouped_driver(env, bits, name)


def build_deck(load, env, waveform_file, driver=None):
    """The deck of one route's functions; driver is a (subcircuit, file) pair, tx_driver by default."""
    vdd = env["vdd"]
    stop = stop_time()
    driver_name, driver_file = driver or ("tx_driver", REPOSITORY / "spice" / "tx_driver.sp")
    includes = [env["header"], env["netlist"], driver_file]
    includes += [REPOSITORY / "spice" / f"{name}.sp" for name in PARENTS]
    functions = " ".join(f"fn{bit}" for bit in range(15, -1, -1))
    lines = [f"* tx_pulse, {load.name} route functions"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        "* SUPPLIES",
        f"Vser vdd_ser 0 {vdd:g}",
        f"Vpre vdd_pre 0 {vdd:g}",
        f"Vdrv vdd_drv 0 {vdd:g}",
        f"Vbench vdd_bench 0 {vdd:g}",
        "",
        "* CLOCK AND DATA THROUGH KIT INVERTERS, SO THE SOURCES ARE INVERTED",
        f"Vck_src ck_src 0 pulse({vdd:g} 0 {CLOCK_START - EDGE / 2:.4e} {EDGE:g} {EDGE:g}"
        f" {UI - EDGE:.4e} {PERIOD:.4e})",
        f"Vckb_src ckb_src 0 pulse({vdd:g} 0 {CLOCK_START + UI - EDGE / 2:.4e} {EDGE:g} {EDGE:g}"
        f" {UI - EDGE:.4e} {PERIOD:.4e})",
        *data_sources(vdd),
        "Xdrv_ck 0 vdd_bench ck_src ck INVx2_ASAP7_75t_SL",
        "Xdrv_ckb 0 vdd_bench ckb_src ckb INVx2_ASAP7_75t_SL",
        "* INVx1 stands in for the two-fin output of the 4 GHz mux",
        "Xdrv_even 0 vdd_bench even_src even INVx1_ASAP7_75t_SL",
        "Xdrv_odd 0 vdd_bench odd_src odd INVx1_ASAP7_75t_SL",
        "",
        "* FINAL MUXES, dp ONE UI AFTER d",
        "Xmux_d even odd ck ckb d vdd_ser 0 tx_mux2_half_rate",
        "Xmux_dp even odd ckb ck dp vdd_ser 0 tx_mux2_half_rate",
        "",
        "* SEGMENT FUNCTIONS",
        *(f"Vfn{15 - index} fn{15 - index} 0 {int(level) * vdd:g}" for index, level in enumerate(load.functions)),
        "",
        "* DRIVER",
        f"Xdriver d dp {functions} pad vdd_pre vdd_drv 0 {driver_name}",
        f"Cpad pad 0 {PAD_CAP:g}",
        *load_lines(load),
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {env['osdi']}",
        f"option {SOURCE_STEPPING}",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {waveform_file} v({load.probe}) v(d) v(dp)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# MEASUREMENTS

def transitions(pattern=PATTERN):
    """(bit index, rising) for every change of the serial pattern."""
    return [(index, bool(pattern[index])) for index in range(1, len(pattern))
            if pattern[index] != pattern[index - 1]]


def steady_level(time, volts, pattern, value, latency):
    """Mean of the pad at the centres of the last bits of every run of value."""
    samples = []
    for index in range(len(pattern)):
        run = pattern[max(0, index - RUN + 1):index + 1]
        ends = index + 1 == len(pattern) or pattern[index + 1] != value
        if len(run) == RUN and set(run) == {value} and ends:
            for bit in range(index - STEADY_BITS + 1, index + 1):
                samples.append(np.interp(bit_start(bit) + latency + UI / 2, time, volts))
    if not samples:
        raise BenchError(f"no steady run of {value}s in the pattern")
    return float(np.mean(samples))


def pulse_widths(time, volts, pattern=PATTERN):
    """Widths of the isolated ones and zeros at the mid-level of the steady levels."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise BenchError("the waveform needs one time and one voltage column of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise BenchError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the waveform's time does not increase")
    expected = transitions(pattern)
    if not expected:
        raise BenchError("the pattern has no transitions")

    # The first edge after the first bit sets the latency, at the middle of the whole swing
    first_index, first_rising = expected[0]
    middle = 0.5 * (volts.max() + volts.min())
    first = crossings(time, volts, middle, first_rising)
    first = first[first > bit_start(1)]
    if len(first) == 0:
        raise BenchError("the pad never makes its first edge")
    latency = first[0] - bit_start(first_index)
    if not 0 <= latency < MAX_LATENCY_UI * UI:
        raise BenchError(f"the pad's first edge comes {latency * 1e12:.1f} ps after its bit,"
                         f" outside 0 to {MAX_LATENCY_UI} UI")

    high = steady_level(time, volts, pattern, 1, latency)
    low = steady_level(time, volts, pattern, 0, latency)
    if high - low <= 0:
        raise BenchError(f"the steady high level ({high:.4f} V) is not above the low level ({low:.4f} V)")
    level = 0.5 * (high + low)
    rises = crossings(time, volts, level, True)
    falls = crossings(time, volts, level, False)

    # every expected edge must have exactly one crossing within half a UI, in its own direction
    edges = {}
    for index, rising in expected:
        centre = bit_start(index) + latency
        inside = [(instant, True) for instant in rises if abs(instant - centre) < UI / 2]
        inside += [(instant, False) for instant in falls if abs(instant - centre) < UI / 2]
        if len(inside) != 1 or inside[0][1] != rising:
            found = ", ".join(f"{'rise' if up else 'fall'} at {instant * 1e12:.1f} ps" for instant, up in inside)
            raise BenchError(f"the {'rising' if rising else 'falling'} edge of bit {index} near"
                             f" {centre * 1e12:.1f} ps is not found alone at the mid-level ({found or 'no crossing'})")
        edges[index] = inside[0][0]

    widths = {(value, parity): [] for value in ("one", "zero") for parity in PARITIES}
    for index in range(1, len(pattern) - 1):
        if pattern[index - 1] == pattern[index + 1] != pattern[index]:
            value = "one" if pattern[index] else "zero"
            widths[value, PARITIES[index % 2]].append(edges[index + 1] - edges[index])
    missing = [f"isolated {value} at an {parity} bit" for (value, parity), found in widths.items() if not found]
    if missing:
        raise BenchError(f"the pattern has no {', no '.join(missing)}")

    result = {"high": high, "low": low, "latency": latency}
    for (value, parity), found in widths.items():
        result[f"{value}_width_{parity}"] = float(np.mean(found))
    for parity in PARITIES:
        result[f"difference_{parity}"] = result[f"one_width_{parity}"] - result[f"zero_width_{parity}"]
    result["difference"] = worst_difference([result[f"difference_{parity}"] for parity in PARITIES])
    return result


def worst_difference(differences):
    """The difference farthest from zero, the first of equals."""
    return max(differences, key=abs)


def read_pad(path, probe, stop):
    wave = load(path, [f"v({probe})"], stop_time=stop)
    return wave["time"], wave[f"v({probe})"]


# BENCH

def run_load(load, env):
    waveform_file = env["folder"] / f"tx_pulse_{load.name}.txt"
    waveform_file.unlink(missing_ok=True)
    deck, stop = build_deck(load, env, waveform_file, grouped_driver(load, env))
    run_ngspice(env["folder"], f"tx_pulse_{load.name}", deck)
    time, volts = read_pad(waveform_file, load.probe, stop)
    return pulse_widths(time, volts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.tx_pulse")
    parser.parse_args(argv)
    figures = {}
    notes = []
    try:
        env = environment()
        figures["devices"] = f"{count_devices(env['netlist'], 'tx_predriver')}"
        for route_load in LOADS.values():
            result = run_load(route_load, env)
            route = route_load.name
            for parity in PARITIES:
                figures[f"{route}_one_width_{parity}_ps"] = f"{result[f'one_width_{parity}'] * 1e12:.3f}"
                figures[f"{route}_zero_width_{parity}_ps"] = f"{result[f'zero_width_{parity}'] * 1e12:.3f}"
                figures[f"{route}_width_difference_{parity}_ps"] = f"{result[f'difference_{parity}'] * 1e12:.3f}"

            # the row figure is the parity farther from zero
            figures[f"{route}_width_difference_ps"] = f"{result['difference'] * 1e12:.3f}"
            notes.append(f"{route}: steady {result['low'] * 1e3:.1f} to {result['high'] * 1e3:.1f} mV,"
                         f" latency {result['latency'] * 1e12:.1f} ps from the ck edge")
    except (BenchError, WaveformError) as error:
        sys.exit(f"tx_pulse: error: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")
    for note in notes:
        print(f"# {note}")


if __name__ == "__main__":
    main()
