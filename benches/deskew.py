import os
import sys
import time
from pathlib import Path

import numpy as np

from benches.spice_run import BenchError, osdi_model, run_ngspice
from model.waveform import WaveformError, crossings, load

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")

CODE_BITS = 7
CODES = range(2 ** CODE_BITS)
CLOCK_PERIOD = 125e-12  # 8 GHz
CLOCK_EDGE = 10e-12
CLOCK_START = 20e-12
LOAD = 2e-15
MAX_STEP = 1e-12  # 2 ps moved single delays by up to 1.4 ps at tt

# The first clock pulse is held high for one and a half periods. It survives whatever state the line starts in,
# so the first rising edge at cko belongs to the first one at ck and the edge count is never off by a period.
FIRST_HIGH = 1.5 * CLOCK_PERIOD

# One transient steps the code through 0 to 127, each code changing CODE_LEAD before a rising
# edge of the clock source. Only edges that enter the line after the code has settled, and
# whose rising output leaves before the next change, are measured. The falling delay comes
# from the earlier of the two measured pulses, whose fall has left by then.
#
# Two short runs of code 0 and code 127 alone, at WINDOW periods, give the ends of the line.
# Each code of the sweep then holds the fewest periods that fit two edges at the delay
# interpolated between the ends plus the slack. A code slower than that fails the bench with
# its window too short, never with a clipped measurement.
WINDOW = 5
WINDOW_SLACK = 15e-12
WINDOW_SLACK_RANGE = 0.08  # of the range, more than the bow of the worst line seen
LEAD_PERIODS = 4  # extra periods for code 0, from the operating point
CODE_LEAD = 25e-12
CODE_SETTLED = 20e-12  # after the code source's edge
EXIT_MARGIN = 10e-12
CODE_EDGE = 10e-12

# A change of five or more code bits moves the pulses in flight by up to half the range, and
# at ss_hot the first edge after 63 to 64 came out 1.6 ps late behind them. Such codes get
# one more period for each bit beyond four, so the two measured edges follow a settled one.
MANY_BITS = 4

FULL_SWING = 0.9  # fraction of the supply that cko must reach at both rails
SETTLING_TOLERANCE = 0.5e-12  # change of delay between the two measured edges of a code
MEASURED_EDGES = 2


# SCHEDULE

def regular_rise(index):
    """Rising edge of the clock source after the widened first pulse."""
    return CLOCK_START + 2 * CLOCK_PERIOD + index * CLOCK_PERIOD


def window_periods(delay):
    """Fewest clock periods that fit the measured edges of a code with this delay."""
    span = CODE_LEAD + (MEASURED_EDGES - 1) * CLOCK_PERIOD + delay + EXIT_MARGIN
    return int(np.ceil(span / CLOCK_PERIOD))


def code_windows(first, last, codes=CODES):
    """Periods for each code, from the delays of codes 0 and 127."""
    slack = WINDOW_SLACK + WINDOW_SLACK_RANGE * abs(last - first)
    return [window_periods(first + (last - first) * code / CODES[-1] + slack) for code in codes]


def code_periods(codes=CODES, windows=None):
    """Clock periods that each code holds."""
    windows = [WINDOW] * len(codes) if windows is None else windows
    if len(windows) != len(codes):
        raise BenchError(f"{len(windows)} windows for {len(codes)} codes")
    periods = [LEAD_PERIODS + windows[0]]
    for window, earlier, later in zip(windows[1:], codes, codes[1:]):
        periods.append(window + max(0, bin(earlier ^ later).count("1") - MANY_BITS))
    return periods


def code_change(position, codes=CODES, windows=None):
    """Time at which the code sources step to the code at this position (the first holds from the start)."""
    if position == 0:
        return 0.0
    return regular_rise(sum(code_periods(codes, windows)[:position])) - CODE_LEAD


def stop_time(codes=CODES, windows=None):
    return code_change(len(codes), codes, windows) + CODE_LEAD


# WAVEFORMS

def clock_source(vdd, stop):
    """PWL points of the bench clock: rising edges every period, the first pulse widened."""
    points = [(0.0, 0.0)]
    rise = CLOCK_START
    while rise < stop:
        fall = rise + (FIRST_HIGH if rise == CLOCK_START else CLOCK_PERIOD / 2)
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0.0)]
        rise = fall + CLOCK_PERIOD / 2 if rise == CLOCK_START else rise + CLOCK_PERIOD
    return points


def code_levels(code, vdd):
    """Level of each code pin, code6 first."""
    if code not in CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES[-1]}")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in reversed(range(CODE_BITS))]


def code_sources(vdd, codes=CODES, windows=None):
    """PWL points of each code source, code6 first."""
    changes = [code_change(position, codes, windows) for position in range(len(codes))]
    sources = []
    for pin in range(CODE_BITS):
        levels = [code_levels(code, vdd)[pin] for code in codes]
        points = [(0.0, levels[0])]
        for position, (previous, level) in enumerate(zip(levels, levels[1:]), start=1):
            if level != previous:
                start = changes[position] - CODE_EDGE / 2
                points += [(start, previous), (start + CODE_EDGE, level)]
        sources.append(points)
    return sources


def clean_edges(clock_rises, output_rises, offset, settled, ends):
    """ck edges that enter after the code has settled and whose rising cko edge leaves before it changes."""
    clean = []
    for edge, clock_rise in enumerate(clock_rises):
        paired = edge + offset
        if clock_rise < settled or paired < 0:
            continue
        if paired >= len(output_rises):
            break
        if output_rises[paired] + EXIT_MARGIN > ends:
            break
        clean.append(edge)
    return clean


def code_figures(times, clock, output, current, vdd, codes=CODES, windows=None):
    """Settled rising and falling delay and supply power of every code from the stepped run."""
    times = np.asarray(times, dtype=float)
    stop = stop_time(codes, windows)
    if times[-1] < stop * (1.0 - 1e-6):
        raise BenchError(f"the run stopped at {times[-1]:.4g} s of {stop:.4g} s")
    half = vdd / 2
    output = np.asarray(output, dtype=float)
    current = np.asarray(current, dtype=float)
    if output[0] > half:
        raise BenchError("cko does not start low")

    clock_rises = crossings(times, clock, half, True)
    clock_falls = crossings(times, clock, half, False)
    output_rises = crossings(times, output, half, True)
    output_falls = crossings(times, output, half, False)
    if len(output_rises) < 2:
        raise BenchError(f"cko has {len(output_rises)} rising edges")

    # Each cko edge is paired with its own ck edge by count. A code change moves the pulses in
    # flight (by up to 82 ps at ss_hot from 63 to 64) and could merge two of them, so after each
    # change the pairing is taken again from the first edge that sees the new code, as the cko
    # edge nearest the previous code's delay.
    changes = [code_change(position, codes, windows) for position in range(len(codes))] + [stop]
    results = {}
    offset = 0
    for position, code in enumerate(codes):
        settled = changes[position] + CODE_SETTLED if position else 0.0
        ends = changes[position + 1]
        if position:
            first = int(np.searchsorted(clock_rises, settled))
            if first >= len(clock_rises):
                raise BenchError(f"code {code}: ck has no edge after the code change")
            expected = clock_rises[first] + results[codes[position - 1]]["delay"]
            paired = [first + offset + shift for shift in range(-2, 3)
                      if 0 <= first + offset + shift < len(output_rises)]
            if not paired:
                raise BenchError(f"code {code}: cko has no edge after the code change")
            nearest = min(paired, key=lambda index: abs(output_rises[index] - expected))
            if abs(output_rises[nearest] - expected) > CLOCK_PERIOD / 2:
                raise BenchError(f"cko lost or gained an edge between codes {codes[position - 1]} and {code}")
            offset = nearest - first

        clean = clean_edges(clock_rises, output_rises, offset, settled, ends)
        if position == 0:
            # from the operating point on, no pulse may be lost before the measured ones
            start_delays = output_rises[:clean[-1] + 1] - clock_rises[:clean[-1] + 1] if clean else []
            if len(clean) and np.any(np.abs(start_delays - start_delays[-1]) > CLOCK_PERIOD / 2):
                raise BenchError(f"cko lost or gained an edge at start-up (delays "
                                 f"{np.round(np.asarray(start_delays) * 1e12, 1)} ps)")
            clean = clean[-MEASURED_EDGES:]
        if len(clean) < MEASURED_EDGES:
            raise BenchError(f"code {code}: {len(clean)} edges pass the line between code changes,"
                             f" {MEASURED_EDGES} are needed (window too short for the delay)")

        last, previous = clean[-1], clean[-2]
        rise, earlier_rise = output_rises[last + offset], output_rises[previous + offset]
        delay = rise - clock_rises[last]
        if delay <= 0:
            raise BenchError(f"code {code}: cko gained an edge (delay {delay * 1e12:.1f} ps)")
        clean_delays = output_rises[np.array(clean) + offset] - clock_rises[clean]
        if np.any(np.abs(clean_delays - delay) > CLOCK_PERIOD / 2):
            raise BenchError(f"cko lost or gained an edge while code {code} held")
        change = delay - (earlier_rise - clock_rises[previous])
        if abs(change) > SETTLING_TOLERANCE:
            raise BenchError(f"code {code}: delay still moves by {change * 1e12:.2f} ps a period")

        output_fall = output_falls[output_falls > earlier_rise]
        if not len(output_fall) or output_fall[0] > rise:
            raise BenchError(f"code {code}: cko does not fall between its measured rising edges")
        clock_fall = clock_falls[clock_falls > clock_rises[previous]][0]
        fall_delay = output_fall[0] - clock_fall

        window = (times >= rise - CLOCK_PERIOD) & (times <= rise)
        span = times[window][-1] - times[window][0]
        charge = np.trapezoid(current[window], times[window])
        swing = output[(times >= earlier_rise) & (times <= rise)]
        if swing.max() < FULL_SWING * vdd or swing.min() > (1.0 - FULL_SWING) * vdd:
            raise BenchError(f"code {code}: cko swings only from {swing.min():.3f} to {swing.max():.3f} V")
        results[code] = {"delay": delay, "fall_delay": fall_delay, "rise_fall": fall_delay - delay,
                         "power": -charge * vdd / span, "pairing": offset}
    return results


# RESULTS

def read_waveforms(path):
    """Time, ck, cko and the line's supply current from the run's wrdata file."""
    try:
        wave = load(path, PROBES)
    except WaveformError as error:
        raise BenchError(str(error)) from None
    return np.vstack([wave["time"]] + [wave[name] for name in PROBES])


def delay_figures(delays):
    """Range, largest increase and decrease between adjacent codes, and integral nonlinearity in mean steps."""
    missing = [code for code in CODES if code not in delays]
    if missing:
        raise BenchError(f"{len(missing)} codes have no delay, the first is {missing[0]}")
    series = np.array([delays[code] for code in CODES], dtype=float)
    if not np.all(np.isfinite(series)):
        raise BenchError(f"code {CODES[int(np.argmin(np.isfinite(series)))]} has no finite delay")
    steps = np.diff(series)
    span = series[-1] - series[0]
    if span <= 0:
        raise BenchError(f"code {CODES[-1]} is no later than code 0 ({span * 1e12:.2f} ps)")

    # integral nonlinearity against the end-point line
    mean_step = span / CODES[-1]
    line = series[0] + mean_step * np.arange(len(series))
    distance = np.abs(series - line)
    return {
        "range": span,
        "max_step": steps.max(),
        "worst_decrease": max(0.0, -steps.min()),
        "max_inl_steps": distance.max() / mean_step,
        "worst_inl_code": CODES[int(distance.argmax())],
    }


def worst_rise_fall(results):
    """Code whose falling delay differs most from its rising delay, and that signed difference."""
    if not results:
        raise BenchError("no code has a falling delay")
    code = max(results, key=lambda code: abs(results[code]["rise_fall"]))
    return code, results[code]["rise_fall"]


# DECK

WAVEFORM_FILE = "deskew_steps.txt"
PROBES = ["v(clock)", "v(output)", "i(vline)"]


def pwl_text(points):
    return " ".join(f"{time:.9g} {level:g}" for time, level in points)


def build_deck(header, netlist, osdi, vdd, codes=CODES, windows=None):
    stop = stop_time(codes, windows)
    pins = " ".join(f"code{bit}" for bit in reversed(range(CODE_BITS)))
    circuit = [
        f"vsupply vdd 0 {vdd:g}",
        f"vline vline 0 {vdd:g}",
        f"vclock source 0 pwl({pwl_text(clock_source(vdd, stop))})",
        "xdriver1 0 vdd source clock_b INVx2_ASAP7_75t_SL",
        "xdriver2 0 vdd clock_b clock INVx1_ASAP7_75t_SL",
    ]
    # The code pins are driven straight from their sources. They only switch the load
    # switches between windows, and kit inverters there cost 13% of the run.
    for bit, points in zip(reversed(range(CODE_BITS)), code_sources(vdd, codes, windows)):
        circuit.append(f"vcode{bit} code{bit} 0 pwl({pwl_text(points)})")
    circuit += [f"xline clock {pins} output vline 0 clk_deskew", f"cload output 0 {LOAD:g}"]
    control = [
        ".control", "set num_threads=1", f"pre_osdi {osdi}", "option klu",
        f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"wrdata {WAVEFORM_FILE} {' '.join(PROBES)}",
        "quit", ".endc",
    ]
    includes = [f".include {header}", f".include {netlist}"]
    return "\n".join(["* clk_deskew delay against code, one stepped transient", *includes, "",
                      *circuit, "", *control, ".end", ""])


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


def sweep(directory, header, netlist, osdi, vdd, codes=CODES, windows=None, name="deskew_sweep"):
    (directory / WAVEFORM_FILE).unlink(missing_ok=True)
    run_ngspice(directory, name, build_deck(header, netlist, osdi, vdd, codes, windows))
    return code_figures(*read_waveforms(directory / WAVEFORM_FILE), vdd, codes, windows)


def measure(directory, header, netlist, osdi, vdd):
    """Each end alone at a full window, then every code in a window cut to its delay."""
    ends = [sweep(directory, header, netlist, osdi, vdd, (code,), name=f"deskew_code{code}")[code]["delay"]
            for code in (CODES[0], CODES[-1])]
    windows = code_windows(*ends)
    return sweep(directory, header, netlist, osdi, vdd, CODES, windows), windows


def write_table(path, results):
    lines = ["code,delay_ps,fall_delay_ps,rise_fall_ps,power_uw"]
    for code, row in sorted(results.items()):
        lines.append(f"{code},{row['delay'] * 1e12:.3f},{row['fall_delay'] * 1e12:.3f},"
                     f"{row['rise_fall'] * 1e12:.3f},{row['power'] * 1e6:.2f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        header, netlist, directory, vdd, osdi = environment()
        start = time.monotonic()
        results, windows = measure(directory, header, netlist, osdi, vdd)
        write_table(directory / "deskew_delay.csv", results)
        figures = delay_figures({code: row["delay"] for code, row in results.items()})
        worst_code, worst = worst_rise_fall(results)
    except BenchError as failure:
        print(f"deskew bench: {failure}", file=sys.stderr)
        return 1

    print(f"range_ps = {figures['range'] * 1e12:.3f}")
    print(f"max_step_ps = {figures['max_step'] * 1e12:.3f}")
    print(f"worst_decrease_ps = {figures['worst_decrease'] * 1e12:.3f}")
    print(f"rise_fall_ps = {abs(worst) * 1e12:.3f}")
    print(f"max_inl_steps = {figures['max_inl_steps']:.3f}")
    pairings = [row["pairing"] for _, row in sorted(results.items())]
    moved = sum(later != earlier for earlier, later in zip(pairings, pairings[1:]))
    print(f"deskew bench: {len(results)} codes in {time.monotonic() - start:.0f} s, {moved} code changes"
          " swallowed or added a pulse in flight", file=sys.stderr)
    print(f"deskew bench: {sum(windows)} clock periods in the sweep, {min(windows)} to {max(windows)} a code,"
          f" {stop_time(CODES, windows) * 1e9:.1f} ns", file=sys.stderr)
    print(f"deskew bench: largest distance from the end-point line at code {figures['worst_inl_code']},"
          f" mean step {figures['range'] / CODES[-1] * 1e12:.3f} ps", file=sys.stderr)
    differences = [row["rise_fall"] * 1e12 for row in results.values()]
    print(f"deskew bench: falling less rising delay from {min(differences):.2f} to {max(differences):.2f} ps,"
          f" worst {worst * 1e12:+.2f} ps at code {worst_code}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
