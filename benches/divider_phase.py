import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import blocks, dies
from benches.clock_skew import CORE, child_cpu, slicer_core
from benches.spice_run import BenchError, environment, run_ngspice
from model.waveform import WaveformError, crossings, load

REPOSITORY = Path(__file__).resolve().parent.parent
RX_BIT = REPOSITORY / "spice" / "rx_bit.sp"
WIRED = ("xret", "xdiv4", "xdiv2")  # taken from rx_bit, so the bench follows its wiring

PERIOD = 125e-12  # ck8
CLOCK_START = 100e-12
EDGE = 10e-12
RESET_EDGE = 15e-12
# 3 and 5 ps step limits (5 ps with Gear or the looser tolerances too) stopped decks on a
# time step too small in a kit inverter of the clock drivers, so every deck keeps 2 ps.
MAX_STEP = 2e-12
DEMUX_LOAD = "0.6f"  # a demux stage's clock input on each divider output

# Divider edges, rising and falling, lie half a period of their own apart within this, and
# two bits in phase within PHASE_TOLERANCE. A bit one ck8 period off is 125 ps away.
SPACING_TOLERANCE = 10e-12
PHASE_TOLERANCE = 1e-12

# RELEASE SWEEP
# Both bits of a pair run from opposite states, are reset together and released together.
# Sixteen pairs release at sixteen phases over one ck8 period in one transient. The bit's
# other line (ckbd) runs on time, 12 ps early and 12 ps late, as far as mismatch takes it at
# equal codes, and the steps take the three lines in turn. Three whole sweeps, one for each
# line, gave the same edges within 0.06 ps, since nothing in the dividers' path is wired to
# ckbd, and cost three times as much.
STEPS = 16
OFFSETS = (0.0, -12e-12, 12e-12)
ASSERT = 450e-12  # after both bits have shown their first ck4 edges
RELEASE = 575e-12  # first step; step k releases k/16 of a period later
SWEEP_CHECK = 1.275e-9  # after every retimed release has started its dividers
SWEEP_STOP = 1.825e-9
# The lane's looser tolerances, here only, as the pairs' phase errors are far below a picosecond
SWEEP_OPTIONS = "reltol=2e-3 trtol=14"

# CODE CHANGES (design review X5)
# A test line runs through each change while a reference line holds the new code. Both bits
# are reset together before the change, so the test bit's dividers run through it, and
# again after it, as the logic is to do inside the slot's settling wait.
CHANGES = ((127, 2), (127, 0), (63, 0), (63, 64))
SETTLE = 400e-12  # both lines take their codes in reset, then the bits are released
CHANGE = 1000e-12  # after the segment's start
SURVIVE_CHECK = (1600e-12, 2100e-12)  # dividers after the change, before the second reset
SECOND_ASSERT = 2100e-12
SECOND_RELEASE = 2350e-12
FINAL_CHECK = (2850e-12, 3400e-12)
SEGMENT = 3400e-12
PHASE_WINDOW = 600e-12  # ckd phases after the change, covering the line's delay
# Each rise of the test line's ckd must give one ck4 edge this close to the divider's delay
# before the change. Rises more than 50 ps apart keep the windows apart.
SLIP_TOLERANCE = 25e-12
SLIP_WINDOW = (CHANGE - 2 * PERIOD, 2000e-12)
SLICER_INPUT = 0.3  # of vdd on both inputs of the odd slicer's core, 2 mV apart
SLICER_OFFSET = 2e-3


# DECKS

def kit_inverter(name, source, output, size=2):
    return f"X{name} 0 vdd {source} {output} INVx{size}_ASAP7_75t_SL"


def divider_wiring(path=RX_BIT):
    """The retimer and divider instances of rx_bit, as lines."""
    try:
        lines = dies.joined_lines(Path(path).read_text(errors="replace"))
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    wiring = [line for line in lines if line.split() and line.split()[0].lower() in WIRED]
    found = sorted(line.split()[0].lower() for line in wiring)
    if found != sorted(WIRED):
        raise BenchError(f"{Path(path).name} holds {', '.join(found) or 'none'} of {', '.join(sorted(WIRED))}")
    return wiring


def bit_lines(name, rst_in, wiring, ckd="ckd", ckbd="ckbd"):
    """One bit's retimer and dividers, wired as in rx_bit, its own nets named after the bit."""
    shared = {"ckd": ckd, "ckbd": ckbd, "rst": rst_in, "vdd_dmx": "vdd", "vss": "0"}
    lines = []
    for line in wiring:
        fields = line.split()
        nets = [shared.get(net.lower(), f"{net.lower()}_{name}") for net in fields[1:-1]]
        lines.append(" ".join([f"{fields[0]}_{name}", *nets, fields[-1]]))
    lines += [f"Cdmx4_{name} ck4_{name} 0 {DEMUX_LOAD}", f"Cdmx2_{name} ck2o_{name} 0 {DEMUX_LOAD}"]
    return lines


def released_state(name):
    """.ic of a retimer that has been out of reset a while."""
    return (f".ic v(rst_div_{name})=0 v(xret_{name}.sa2)={{vdd}} v(xret_{name}.q1)=0"
            f" v(xret_{name}.sa1)={{vdd}}")


def opposite_states(first, second):
    return [f".ic v(xdiv4_{first}.c)=0 v(xdiv4_{first}.cb)={{vdd}} v(xdiv4_{second}.c)={{vdd}} v(xdiv4_{second}.cb)=0",
            f".ic v(xdiv2_{first}.c)=0 v(xdiv2_{first}.cb)={{vdd}} v(xdiv2_{second}.c)={{vdd}} v(xdiv2_{second}.cb)=0"]


def release_time(step):
    return RELEASE + step * PERIOD / STEPS


def reset_source(name, pulses):
    """Inverted reset source for a kit inverter, low (reset) from each assert to its release."""
    points = [(0.0, "{vdd}")]
    for start, stop in pulses:
        if start > 0:
            points.append((start, "{vdd}"))
        points += [(start + RESET_EDGE, "0"), (stop, "0"), (stop + RESET_EDGE, "{vdd}")]
    return f"V{name} {name}_src 0 pwl({' '.join(f'{time:.4e} {level}' for time, level in points)})"


def bit_probes(name):
    return [f"v(ck4_{name})", f"v(ck2o_{name})", f"v(rst_div_{name})"]


def control(env, stop, waveform_file, probes, options=""):
    return [".control", "set num_threads=1", f"pre_osdi {env['osdi']}", f"option klu {options}".rstrip(),
            f"save {' '.join(probes)}", f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {waveform_file} {' '.join(probes)}", "quit", ".endc", ".end"]


def step_offset(step):
    """Index into OFFSETS of the ckbd line that a release step's pair sits on."""
    return step % len(OFFSETS)


def sweep_deck(env, waveform_file, wiring):
    high = PERIOD / 2 - EDGE
    lines = ["* viepp divider phase, release sweep",
             f".include {env['header']}", f".include {env['netlist']}", "Vdd vdd 0 {vdd}",
             "* CLOCKS",
             f"Vck ck_src 0 pulse(0 {{vdd}} {CLOCK_START:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {PERIOD:.4e})",
             kit_inverter("ck1", "ck_src", "ck_n"),
             kit_inverter("ck2", "ck_n", "ckd", 4)]
    for index, offset in enumerate(OFFSETS):
        lines += [f"* ckbd {offset * 1e12:+.0f} ps, with the even slicer's clock input",
                  f"Vckb{index} ckb{index}_src 0 pulse({{vdd}} 0 {CLOCK_START + offset:.4e} {EDGE:.1e} {EDGE:.1e}"
                  f" {high:.4e} {PERIOD:.4e})",
                  kit_inverter(f"ckb{index}_1", f"ckb{index}_src", f"ckb{index}_n"),
                  kit_inverter(f"ckb{index}_2", f"ckb{index}_n", f"ckbd{index}", 4),
                  kit_inverter(f"ckb{index}_load", f"ckbd{index}", f"ckbd{index}_load", 4)]
    probes = ["v(ckd)"]
    for step in range(STEPS):
        lines.append(f"* PAIR {step}")
        lines.append(reset_source(f"rst{step}", [(ASSERT, release_time(step))]))
        lines.append(kit_inverter(f"rst{step}", f"rst{step}_src", f"rst_in{step}"))
        for side in "ab":
            lines += bit_lines(f"{side}{step}", f"rst_in{step}", wiring, ckbd=f"ckbd{step_offset(step)}")
            lines.append(released_state(f"{side}{step}"))
            probes += bit_probes(f"{side}{step}")
        lines += opposite_states(f"a{step}", f"b{step}")
    lines += control(env, SWEEP_STOP, waveform_file, probes, SWEEP_OPTIONS)
    return "\n".join(lines) + "\n", probes


@dataclass(frozen=True)
class Segment:
    old: int
    new: int
    start: float

    @property
    def change(self):
        return self.start + CHANGE


def segments():
    return [Segment(old, new, index * SEGMENT) for index, (old, new) in enumerate(CHANGES)]


def code_sources(prefix, levels, vdd):
    """PWL sources of a line's code bits, levels as (time, code) from time 0."""
    lines = []
    for bit in reversed(range(blocks.DESKEW_BITS)):
        points = [(0.0, (levels[0][1] >> bit) & 1)]
        for time, code in levels[1:]:
            level = (code >> bit) & 1
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, level)]
        text = " ".join(f"{time:.6e} {level * vdd:g}" for time, level in points)
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 pwl({text})")
    return lines


def change_deck(env, waveform_file, wiring, core_file):
    vdd = env["vdd"]
    parts = segments()
    stop = parts[-1].start + SEGMENT
    high = PERIOD / 2 - EDGE
    test_codes = []
    for part in parts:
        test_codes += [(part.start, part.old), (part.change, part.new)]
    reference_codes = [(part.start, part.new) for part in parts]
    pulses = []
    for part in parts:
        pulses += [(part.start, part.start + SETTLE),
                   (part.start + SECOND_ASSERT, part.start + SECOND_RELEASE)]
    lines = ["* viepp divider phase, deskew code changes into the retimer and dividers",
             f".include {env['header']}", f".include {env['netlist']}", f".include {core_file}",
             "Vdd vdd 0 {vdd}",
             "* CLOCK INTO BOTH LINES",
             f"Vck ck_src 0 pulse({{vdd}} 0 {CLOCK_START:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {PERIOD:.4e})",
             kit_inverter("ck1", "ck_src", "ck_n"),
             kit_inverter("ck2", "ck_n", "ck", 1),
             "* RESET, THE SAME RELEASE FOR BOTH BITS",
             reset_source("rst", pulses),
             kit_inverter("rst", "rst_src", "rst_in"),
             f"Vslicer_in slicer_in 0 {{{SLICER_INPUT}*vdd}}",
             f"Vslicer_ref slicer_ref 0 {{{SLICER_INPUT}*vdd+{SLICER_OFFSET:g}}}"]
    probes = []
    for name, codes in (("test", test_codes), ("reference", reference_codes)):
        ckd = f"ckd_{name}"
        lines += [f"* {name.upper()} LINE AND ITS LOADS, AS IN RX_BIT",
                  *code_sources(f"code_{name}", codes, vdd),
                  f"Xdsk_{name} ck {blocks.code_pins(f'code_{name}')} {ckd} vdd 0 clk_deskew",
                  f"Xslc_{name} slicer_in slicer_ref {ckd} outp_{name} outn_{name} vdd 0 {CORE}",
                  f"Cw_{ckd} {ckd} 0 {{0.15f*wire_scale}}",
                  *bit_lines(name, "rst_in", wiring, ckd=ckd, ckbd=f"ckbd_{name}")]
        probes += [f"v({ckd})", *bit_probes(name)]
    lines += control(env, stop, waveform_file, probes)
    return "\n".join(lines) + "\n", probes, stop


# MEASUREMENTS

def edges(wave, name, vdd, start, stop):
    """Crossings of vdd/2 inside a window, rising and falling, as (times, rising flags)."""
    time = wave["time"]
    up = crossings(time, wave[name], vdd / 2, rising=True)
    down = crossings(time, wave[name], vdd / 2, rising=False)
    instants = np.concatenate([up, down])
    flags = np.concatenate([np.ones(len(up), bool), np.zeros(len(down), bool)])
    order = np.argsort(instants)
    instants, flags = instants[order], flags[order]
    inside = (instants >= start) & (instants <= stop)
    return instants[inside], flags[inside]


def running(instants, half_period, start, stop):
    """True when the edges keep half a period apart and fill the window."""
    if len(instants) < max(2, int((stop - start) // half_period)):
        return False
    return bool(np.all(np.abs(np.diff(instants) - half_period) < SPACING_TOLERANCE))


def pair_phase(first, second):
    """Worst distance between matching edges of two bits, None when their edges do not match."""
    (first_times, first_flags), (second_times, second_flags) = first, second
    if len(first_times) == 0 or len(first_times) != len(second_times):
        return None
    if np.any(np.asarray(first_flags) != np.asarray(second_flags)):
        return None
    return float(np.max(np.abs(np.asarray(first_times) - np.asarray(second_times))))


def worst(values):
    """The largest of some phase errors, a None (a failed pair) counting as the largest."""
    values = list(values)
    if not values:
        raise BenchError("no pairs to judge")
    if any(value is None for value in values):
        return None
    return max(values)


def judge_pair(wave, first, second, vdd, start, stop):
    """Phase error of two bits over a window, None when either stopped or their edges differ."""
    errors = []
    for output, half_period in (("ck4", PERIOD), ("ck2o", 2 * PERIOD)):
        pair = [edges(wave, f"v({output}_{name})", vdd, start, stop) for name in (first, second)]
        if not all(running(instants, half_period, start, stop) for instants, _ in pair):
            return None
        errors.append(pair_phase(*pair))
    return worst(errors)


def release_delay(wave, name, vdd, after, clock="v(ckd)"):
    """Time from the last rise of the bit's clock to its retimed release."""
    time = wave["time"]
    falls = crossings(time, wave[f"v(rst_div_{name})"], vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) != 1:
        raise BenchError(f"rst_div of {name} fell {len(falls)} times after {after * 1e12:.0f} ps")
    rises = crossings(time, wave[clock], vdd / 2, rising=True)
    before = rises[rises < falls[0]]
    if not len(before):
        raise BenchError(f"no clock rise before the release of {name}")
    return float(falls[0] - before[-1])


def count_slips(clock_rises, divider_edges, delay, tolerance):
    """Clock rises without their own divider edge one delay later, plus divider edges without a rise."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    matched = set()
    missed = 0
    for rise in clock_rises:
        near = np.nonzero(np.abs(divider_edges - rise - delay) < tolerance)[0]
        if len(near) != 1:
            missed += 1
        else:
            matched.add(int(near[0]))
    return missed + len(divider_edges) - len(matched)


def divider_slips(wave, name, vdd, start, stop):
    """Slips of a bit's first divider against its clock, its delay taken from the first rise after start."""
    clock = edges(wave, f"v(ckd_{name})", vdd, start, stop)
    rises = clock[0][clock[1]]
    divider = edges(wave, f"v(ck4_{name})", vdd, start, stop + PERIOD)[0]
    if len(rises) < 2 or not len(divider):
        raise BenchError(f"too few edges of {name} between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    following = divider[divider > rises[0]]
    if not len(following):
        raise BenchError(f"no ck4 edge of {name} after its clock rise at {rises[0] * 1e12:.0f} ps")
    delay = following[0] - rises[0]
    last = rises[-1] + delay + SLIP_TOLERANCE
    return count_slips(rises, divider[(divider > rises[0]) & (divider < last)], delay, SLIP_TOLERANCE)


def shortest_phase(wave, name, vdd, start, stop):
    """Shortest high or low time of a clock between start and stop."""
    instants, _ = edges(wave, name, vdd, start, stop)
    if len(instants) < 3:
        raise BenchError(f"{name} has {len(instants)} edges between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return float(np.min(np.diff(instants)))


def sweep(env):
    figures = {}
    results, delays = [], []
    vdd = env["vdd"]
    waveform_file = env["folder"] / "divider_sweep.txt"
    waveform_file.unlink(missing_ok=True)
    deck, probes = sweep_deck(env, waveform_file, divider_wiring())
    run_ngspice(env["folder"], "divider_sweep", deck)
    wave = load(waveform_file, probes, stop_time=SWEEP_STOP)
    for step in range(STEPS):
        first, second = f"a{step}", f"b{step}"
        error = judge_pair(wave, first, second, vdd, SWEEP_CHECK, SWEEP_STOP)
        results.append(error)
        for name in (first, second):
            delays.append(release_delay(wave, name, vdd, ASSERT + PERIOD))
        if step == 0:
            before = [edges(wave, f"v(ck4_{name})", vdd, CLOCK_START, ASSERT) for name in (first, second)]
            rises = [times[flags] for times, flags in before]
            if min(len(times) for times in rises) == 0:
                raise BenchError("a bit showed no rising ck4 edge before the reset")
            figures["phase_before_ps"] = abs(rises[0][0] - rises[1][0]) * 1e12
            figures["phase_error_ps"] = 1000.0 if error is None else error * 1e12
    for index, offset in enumerate(OFFSETS):
        figures[f"pairs_ckbd{offset * 1e12:+.0f}ps"] = sum(1 for step in range(STEPS) if step_offset(step) == index)
    largest = worst(results)
    figures["pairs_checked"] = len(results)
    figures["pairs_failed"] = sum(1 for error in results if error is None or error > PHASE_TOLERANCE)
    figures["worst_phase_error_ps"] = 1000.0 if largest is None else largest * 1e12
    figures["release_after_rise_min_ps"] = min(delays) * 1e12
    figures["release_after_rise_max_ps"] = max(delays) * 1e12
    return figures


def code_changes(env):
    waveform_file = env["folder"] / "divider_code_changes.txt"
    deck, probes, stop = change_deck(env, waveform_file, divider_wiring(), slicer_core(env))
    run_ngspice(env["folder"], "divider_code_changes", deck)
    return judge_changes(load(waveform_file, probes, stop_time=stop), env["vdd"])


def judge_changes(wave, vdd):
    figures = {}
    failures = slipped = shifted = 0
    shortest = []
    for part in segments():
        label = f"{part.old}_to_{part.new}"
        phase = shortest_phase(wave, "v(ckd_test)", vdd, part.change, part.change + PHASE_WINDOW)
        shortest.append(phase)
        figures[f"shortest_phase_{label}_ps"] = phase * 1e12
        start, end = (part.start + time for time in SLIP_WINDOW)
        slips = divider_slips(wave, "test", vdd, start, end)
        figures[f"slips_without_reset_{label}"] = slips
        start, end = (part.start + time for time in SURVIVE_CHECK)
        test_edges = [edges(wave, f"v({output}_test)", vdd, start, end)[0] for output in ("ck4", "ck2o")]
        slipped += slips > 0 or not all(running(each, half, start, end)
                                        for each, half in zip(test_edges, (PERIOD, 2 * PERIOD)))
        through = judge_pair(wave, "test", "reference", vdd, start, end)
        shifted += through is None or through > PHASE_TOLERANCE
        figures[f"phase_without_reset_{label}_ps"] = 1000.0 if through is None else through * 1e12
        start, end = (part.start + time for time in FINAL_CHECK)
        after = judge_pair(wave, "test", "reference", vdd, start, end)
        failures += after is None or after > PHASE_TOLERANCE
        figures[f"phase_after_reset_{label}_ps"] = 1000.0 if after is None else after * 1e12
    figures["shortest_phase_ps"] = min(shortest) * 1e12
    figures["changes_checked"] = len(CHANGES)
    figures["change_failures"] = failures
    figures["slipped_without_reset"] = slipped
    figures["out_of_phase_without_reset"] = shifted
    return figures


CASES = {"sweep": sweep, "code-changes": code_changes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.divider_phase")
    parser.add_argument("case", choices=sorted(CASES))
    args = parser.parse_args(argv)
    started = child_cpu()
    try:
        figures = CASES[args.case](environment())
    except (BenchError, WaveformError) as error:
        sys.exit(f"divider_phase: error: {error}")
    figures["cpu_seconds"] = child_cpu() - started
    print("\n".join(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
                    for name, value in figures.items()))


if __name__ == "__main__":
    main()
