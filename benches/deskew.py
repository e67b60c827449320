import os
import sys
import time
from pathlib import Path

import numpy as np

from benches.spice_run import BenchError, osdi_model, run_ngspice
from model.waveform import crossings

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")

CODE_BITS = 7
CODES = range(2 ** CODE_BITS)
CLOCK_PERIOD = 125e-12  # 8 GHz
CLOCK_EDGE = 10e-12
CLOCK_START = 20e-12
LOAD = 2e-15
MAX_STEP = 1e-12
STOP_TIME = 1.05e-9

# The first clock pulse is held high for one and a half periods. It survives whatever state the line starts in,
# so the first rising edge at cko belongs to the first one at ck and the edge count is never off by a period.
FIRST_HIGH = 1.5 * CLOCK_PERIOD

SETTLED_EDGES = 3  # rising edges at cko before the one that is measured
FULL_SWING = 0.9  # fraction of the supply that cko must reach at both rails
SETTLING_TOLERANCE = 0.5e-12  # change of delay over the last period


# WAVEFORMS

def clock_source(vdd, stop=STOP_TIME):
    """PWL points of the bench clock: rising edges every period, the first pulse widened."""
    points = [(0.0, 0.0)]
    rise = CLOCK_START
    while rise < stop:
        fall = rise + (FIRST_HIGH if rise == CLOCK_START else CLOCK_PERIOD / 2)
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0.0)]
        rise = fall + CLOCK_PERIOD / 2 if rise == CLOCK_START else rise + CLOCK_PERIOD
    return points


def code_figures(times, clock, output, current, vdd):
    """Settled delay, duty error and supply power of one code from its waveforms."""
    times = np.asarray(times, dtype=float)
    if times[-1] < STOP_TIME * (1.0 - 1e-6):
        raise BenchError(f"the run stopped at {times[-1]:.4g} s")
    half = vdd / 2
    output = np.asarray(output, dtype=float)
    if output[0] > half:
        raise BenchError("cko does not start low")

    clock_rises = crossings(times, clock, half, True)
    clock_falls = crossings(times, clock, half, False)
    output_rises = crossings(times, output, half, True)
    output_falls = crossings(times, output, half, False)

    # the measured pulse is the last whole one at cko
    complete = [index for index, rise in enumerate(output_rises) if np.any(output_falls > rise)]
    if not complete or complete[-1] < SETTLED_EDGES:
        raise BenchError(f"cko has {len(output_rises)} rising edges, too few to settle")
    last = complete[-1]
    if last >= len(clock_rises):
        raise BenchError("cko has more rising edges than ck")

    delays = output_rises[:last + 1] - clock_rises[:last + 1]
    if np.any(np.abs(delays - delays[-1]) > CLOCK_PERIOD / 2):
        raise BenchError(f"cko lost or gained an edge (delays {np.round(delays * 1e12, 1)} ps)")
    if abs(delays[-1] - delays[-2]) > SETTLING_TOLERANCE:
        raise BenchError(f"delay still moves by {(delays[-1] - delays[-2]) * 1e12:.2f} ps a period")

    output_fall = output_falls[output_falls > output_rises[last]][0]
    clock_fall = clock_falls[clock_falls > clock_rises[last]][0]
    duty_error = (output_fall - output_rises[last]) - (clock_fall - clock_rises[last])

    window = (times >= output_rises[last] - CLOCK_PERIOD) & (times <= output_rises[last])
    span = times[window][-1] - times[window][0]
    charge = np.trapezoid(np.asarray(current, dtype=float)[window], times[window])
    swing = output[times >= output_rises[last] - CLOCK_PERIOD]
    if swing.max() < FULL_SWING * vdd or swing.min() > (1.0 - FULL_SWING) * vdd:
        raise BenchError(f"cko swings only from {swing.min():.3f} to {swing.max():.3f} V")
    return {"delay": delays[-1], "duty_error": duty_error, "power": -charge * vdd / span}


# RESULTS

def read_waveforms(path):
    """Time, ck, cko and the line's supply current from a wrdata file with one scale and names."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            values = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(names) != 4 or values.shape[0] < 2 or values.shape[1] != 4 or not np.all(np.isfinite(values)):
        raise BenchError(f"{path} does not hold four finite columns")
    return values.T


def delay_figures(delays):
    """Range, largest increase and largest decrease between adjacent codes, from a delay per code."""
    missing = [code for code in CODES if code not in delays]
    if missing:
        raise BenchError(f"{len(missing)} codes have no delay, the first is {missing[0]}")
    series = [delays[code] for code in CODES]
    steps = [later - earlier for earlier, later in zip(series, series[1:])]
    return {
        "range": series[-1] - series[0],
        "max_step": max(steps),
        "worst_decrease": max(0.0, -min(steps)),
    }


def worst_magnitude(values):
    return max(abs(value) for value in values)


# DECK

def code_levels(code, vdd):
    """Level of each code pin, code6 first."""
    if code not in CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES[-1]}")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in reversed(range(CODE_BITS))]


def waveform_file(code):
    return f"deskew_code{code:03d}.txt"


def build_deck(header, netlist, osdi, vdd, codes=CODES):
    pins = " ".join(f"code{bit}" for bit in reversed(range(CODE_BITS)))
    source = " ".join(f"{time:.4g} {level:g}" for time, level in clock_source(vdd))
    circuit = [
        f"vsupply vdd 0 {vdd:g}",
        f"vline vline 0 {vdd:g}",
        f"vclock source 0 pwl({source})",
        "xdriver1 0 vdd source clock_b INVx2_ASAP7_75t_SL",
        "xdriver2 0 vdd clock_b clock INVx1_ASAP7_75t_SL",
        *(f"vcode{bit} code{bit} 0 0" for bit in reversed(range(CODE_BITS))),
        f"xline clock {pins} output vline 0 clk_deskew",
        f"cload output 0 {LOAD:g}",
    ]
    control = [".control", "set num_threads=1", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        for bit, level in zip(reversed(range(CODE_BITS)), code_levels(code, vdd)):
            control.append(f"alter vcode{bit} dc={level:g}")
        control += [f"tran {MAX_STEP:g} {STOP_TIME:g} 0 {MAX_STEP:g}",
                    f"wrdata {waveform_file(code)} v(clock) v(output) i(vline)",
                    "destroy all"]
    control += ["quit", ".endc"]
    includes = [f".include {header}", f".include {netlist}"]
    return "\n".join(["* clk_deskew delay against code", *includes, "", *circuit, "", *control, ".end", ""])


# BENCH

def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment variable {', '.join(missing)} not set")
    header, netlist, directory = (Path(os.environ[name]).resolve() for name in ENVIRONMENT[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    osdi = osdi_model()
    directory.mkdir(parents=True, exist_ok=True)
    return header, netlist, directory, vdd, osdi


def sweep(directory, header, netlist, osdi, vdd, codes=CODES):
    for code in codes:
        (directory / waveform_file(code)).unlink(missing_ok=True)
    run_ngspice(directory, "deskew_sweep", build_deck(header, netlist, osdi, vdd, codes))
    results = {}
    for code in codes:
        try:
            results[code] = code_figures(*read_waveforms(directory / waveform_file(code)), vdd)
        except BenchError as failure:
            raise BenchError(f"code {code}: {failure}") from None
    return results


def write_table(path, results):
    lines = ["code,delay_ps,duty_error_ps,power_uw"]
    for code, row in sorted(results.items()):
        lines.append(f"{code},{row['delay'] * 1e12:.3f},{row['duty_error'] * 1e12:.3f},{row['power'] * 1e6:.2f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        header, netlist, directory, vdd, osdi = environment()
        start = time.monotonic()
        results = sweep(directory, header, netlist, osdi, vdd)
        write_table(directory / "deskew_delay.csv", results)
        figures = delay_figures({code: row["delay"] for code, row in results.items()})
    except BenchError as failure:
        print(f"deskew bench: {failure}", file=sys.stderr)
        return 1

    print(f"range_ps = {figures['range'] * 1e12:.3f}")
    print(f"max_step_ps = {figures['max_step'] * 1e12:.3f}")
    print(f"worst_decrease_ps = {figures['worst_decrease'] * 1e12:.3f}")
    print(f"duty_error_ps = {worst_magnitude(row['duty_error'] for row in results.values()) * 1e12:.3f}")
    print(f"deskew bench: {len(results)} codes in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
