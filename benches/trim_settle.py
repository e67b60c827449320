import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import mismatch, slicer_offset
from benches.blocks import includes
from benches.logic import rtl_sources
from benches.spice_run import BenchError, environment, run_ngspice
from benches.slicer_offset import Sessions, Step, trimmed_thresholds
from model.waveform import WaveformError, crossings, load

REPOSITORY = Path(__file__).resolve().parent.parent
TOP = REPOSITORY / "benches" / "trim_settle_top.sv"

# The first two seeds at each route's common mode whose settled search in the slicer_offset
# run at tt ended at a code from 8 to 11 (codes 9 and 10 at the long-route tap, 9 and 11 at
# vdd/2). Bit b's even slicer is entry 2b and its odd slicer entry 2b+1.
SLICERS = (
    ("long_tap", 1), ("long_tap", 3),
    ("half_supply", 4), ("half_supply", 18),
)
BITS = len(SLICERS) // 2

CLOCK_EDGE = 10e-12
# The slicers are clocked only from RUN_IN_CYCLES ck8 periods before each counted group to
# one period after it, since a continuous 8 GHz clock over the whole search costs about
# 0.7 CPU seconds a slicer and nanosecond. Between those spans ck stays high (reset) and
# the trim DAC settles alone. Before the slicer's kickback cancel a clock started after a
# pause moved trim_out by up to about 1 mV over the next few nanoseconds (tt), so the run-in
# is kept short. The spans see the one-shot threshold that slicer_offset sees, and the
# free-clock run below measures how far one slicer's threshold moves from it.
RUN_IN_CYCLES = 2
TAIL_CYCLES = 1
PWL_RUN_IN = 100e-12
SPAN_STEP = 5e-12
# Gear integration with a 100 ps step limit. Trapezoidal steps of 20 ps stopped on a time
# step too small in the idle stretches, and Gear's inside a span without the PWL points.
MAX_STEP = 100e-12
DAC_EDGE = 20e-12
TAG_GROUPS = 256

# One slicer also runs at its final code under a free 8 GHz clock. Its pad input is held
# RUNNING_SPAN below the one-shot threshold through the run-in, then stepped once a cycle up
# to RUNNING_SPAN above it and back, so a threshold that moved further (about two thirds of
# a code) stops the bench. With 1 mV steps a step next to the threshold at ss_hot stayed
# undecided for 40 ps and could not be interpolated.
#
# The 20 ns run-in is about 2.3 time constants of the trim node at ss_hot and ss_cold, so a
# drift of that node shows at 90%. The run-in may take 4 ps steps, since the trim node's
# level at 4 ps stayed within 0.05 mV of its level at 0.5 ps. Plain 5 ps steps stopped on a
# time step too small at ff_cold, and PWL points every 5 ps doubled the run's cost. The
# decisions need 2 ps (3 ps moved the threshold by 1 mV), so PWL points every RUNNING_STEP
# bound the step in the evaluation half of every step cycle.
RUNNING_SLICER = 0
RUNNING_RUN_IN_CYCLES = 160
RUNNING_RAMP_CYCLES = 12
RUNNING_SPAN = 3e-3  # V, in steps of 0.5 mV, which slicer_offset reads by their midpoint if need be
RUNNING_FIRST = 100e-12  # s, first rise of the clock source
RUNNING_RUN_IN_STEP = 4e-12
RUNNING_STEP = 2e-12
# Read where the slicer_offset bench stops, about 54 ps after the clock fall and before the
# reset edge. No resolved level is asked for, since at ss_hot a step next to the threshold
# still stood at 205 mV of output difference 50 ps after the clock fall.
RUNNING_READ = 54e-12


# LOGIC

def compile_logic(env):
    """The wrapper around the receive logic, built as the co-simulated top and as a stand-alone plan."""
    sources = [str(path) for path in rtl_sources()]
    built = {}
    for kind, top in (("cosim", "viepp_trim_settle_top"), ("plan", "viepp_trim_settle_plan")):
        output = env["folder"] / f"trim_settle_{kind}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", top, f"-P{top}.BITS={BITS}",
                                 *sources, str(TOP)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not output.is_file():
            raise BenchError(f"iverilog failed on {TOP.name}: {result.stderr.strip()[:400]}")
        built[kind] = output
    return built


def read_log(path):
    """Timing, counted groups, votes, trim changes and the end of calibration from the logic's log."""
    if not path.is_file():
        raise BenchError(f"{path}: the logic wrote no log")
    log = {"timing": None, "counted": [], "votes": [], "trims": [], "done": None}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{path}: garbled line: {line[:80]}") from None
        if fields[0] == "timing":
            log["timing"] = dict(zip(("first_fall_ps", "ck8_ps", "even_lag_ps", "sample_ps"), values))
        elif fields[0] == "counted":
            log["counted"].append(values)
        elif fields[0] == "vote":
            log["votes"].append(values)
        elif fields[0] == "trim":
            log["trims"].append(values)
        elif fields[0] == "done":
            log["done"] = values[0]
    if log["timing"] is None or log["done"] is None or not log["counted"]:
        raise BenchError(f"{path}: no timing, counted window or end of calibration")
    return log


def counted_groups(log):
    """Each slot's counted groups of bit 0, by their full numbers, one list a slot."""
    timing = log["timing"]
    ck8 = timing["ck8_ps"]
    complete = timing["first_fall_ps"] + timing["sample_ps"] + timing["even_lag_ps"] + 3 * ck8
    slots, last = [], None
    for bit, time, checked, *tags in log["counted"]:
        if bit != 0:
            continue
        if not checked:
            raise BenchError(f"a slot counted an unchecked word at {time} ps")
        newest = (time - complete) // (4 * ck8)
        groups = [newest - (newest - tag) % TAG_GROUPS for tag in tags]
        if last is None or time - last > 1000:
            slots.append([])
        slots[-1] += groups
        last = time
    return slots


def clocked_spans(log):
    """Stretches (s) in which the slicers are clocked, around each slot's counted groups."""
    timing = log["timing"]
    ck8 = timing["ck8_ps"]
    spans = []
    for groups in counted_groups(log):
        start = timing["first_fall_ps"] + 4 * ck8 * min(groups) - RUN_IN_CYCLES * ck8
        end = timing["first_fall_ps"] + 4 * ck8 * (max(groups) + 1) + TAIL_CYCLES * ck8
        spans.append((start * 1e-12, end * 1e-12))
    return spans


# DECK

def clock_source(name, spans, first_fall, period, lag, vdd):
    """PWL of a slicer clock's source: rises (slicer clock falls) every period inside the spans.

    From PWL_RUN_IN before each span to its end the PWL also holds a point every SPAN_STEP, on
    the lattice of the edges, which bounds the time step there.
    """
    corners = [(0.0, 0.0)]
    grid = []
    half = period / 2
    for start, end in spans:
        fall = first_fall + lag + math.ceil((start - first_fall - lag) / period) * period
        lattice = fall - CLOCK_EDGE / 2
        grid.append(lattice + SPAN_STEP * np.arange(-round(PWL_RUN_IN / SPAN_STEP), round((end - lattice) / SPAN_STEP)))
        while fall + half < end:
            corners += [(fall - CLOCK_EDGE / 2, 0.0), (fall + CLOCK_EDGE / 2, vdd),
                        (fall + half - CLOCK_EDGE / 2, vdd), (fall + half + CLOCK_EDGE / 2, 0.0)]
            fall += period
    times = np.unique(np.round(np.concatenate([[time for time, _ in corners], *grid]) / 1e-15) * 1e-15)
    levels = np.interp(times, [time for time, _ in corners], [level for _, level in corners])
    text = " ".join(f"{time:.7e} {level:.4g}" for time, level in zip(times, levels))
    return f"V{name} {name} 0 pwl({text})"


def slicer_sample(sample, index):
    """A slicer_offset sample (instance Xslc) moved onto instance Xslc<index>."""
    moved = []
    for path, value in sample:
        if not path.startswith("n.xslc."):
            raise BenchError(f"{path} is not a device of the slicer")
        moved.append((f"n.xslc{index}." + path[len("n.xslc."):], value))
    return moved


def cosim_deck(env, vvp, modes, samples, spans, timing, stop):
    vdd = env["vdd"]
    period = timing["ck8_ps"] * 1e-12
    first_fall = timing["first_fall_ps"] * 1e-12
    lag = period / 2
    deck = ["* viepp trim settling bench"]
    deck += includes(env, [])
    deck += [
        "Vdd vdd 0 {vdd}",
        "Vcal_en cal_en 0 {vdd}",
        clock_source("ck_odd_src", spans, first_fall, period, 0.0, vdd),
        clock_source("ck_even_src", spans, first_fall, period, lag, vdd),
    ]
    for index, (label, _) in enumerate(SLICERS):
        phase = "even" if index % 2 == 0 else "odd"
        pins = " ".join(f"t{index}_{bit}" for bit in reversed(range(5)))
        deck += [
            f"Xdrv{index} 0 vdd ck_{phase}_src ck{index} INVx2_ASAP7_75t_SL",
            f"Vref{index} vref{index} 0 {modes[label]:.9g}",
            f"Vin{index} in_src{index} 0 {modes[label]:.9g}",
            f"Rsrc{index} in_src{index} in{index} {slicer_offset.PAD_SOURCE:g}",
            f"Cpad{index} in{index} 0 {slicer_offset.PAD_CAPACITANCE:.4g}",
            f"Xslc{index} in{index} vref{index} cal_en ck{index} {pins} outp{index} outn{index} vdd 0 rx_slicer",
            f"Xlat{index} outp{index} outn{index} q{index} vdd 0 rx_sr_latch",
            f"Rlatch_low{index} q{index} 0 {slicer_offset.LATCH_LOW_OHMS:g}",
            *(f"Cw_{net}{index} {net}{index} 0 {{0.15f*wire_scale}}" for net in ("ck", "outp", "outn", "q")),
        ]
    # the logic's vectors run from the top bit down
    decisions = [f"q{index}" for index in reversed(range(len(SLICERS)))]
    trims = []
    for bit in reversed(range(BITS)):
        trims += [f"t{2 * bit + 1}_{code_bit}" for code_bit in reversed(range(5))]
        trims += [f"t{2 * bit}_{code_bit}" for code_bit in reversed(range(5))]
    deck += [
        f"Adecide [{' '.join(decisions)}] [{' '.join('d_' + node for node in decisions)}] decide",
        f".model decide adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12",
        f"Alogic [{' '.join('d_' + node for node in decisions)}] [{' '.join('d_' + node for node in trims)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        f"Atrim [{' '.join('d_' + node for node in trims)}] [{' '.join(trims)}] trim",
        f".model trim dac_bridge out_low=0 out_high={vdd:g} t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {env['osdi']}",
        "option klu method=gear",
    ]
    for index, (_, seed) in enumerate(SLICERS):
        deck += mismatch.alter_lines(slicer_sample(samples[seed], index))
    deck += [
        "save " + " ".join(f"v(xslc{index}.trim_out)" for index in range(len(SLICERS))),
        f"tran 1p {stop:.6e} 0 {MAX_STEP:g}",
        "let final = length(time) - 1",
        "let reached = time[final]",
        "echo reached $&reached",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


# RUNNING CLOCK

def running_levels(threshold):
    """Pad input (V above vref) of every step cycle, up from threshold - RUNNING_SPAN and back."""
    low, high = threshold - RUNNING_SPAN, threshold + RUNNING_SPAN
    up = [low + (high - low) * step / RUNNING_RAMP_CYCLES for step in range(RUNNING_RAMP_CYCLES + 1)]
    return up + up[-2::-1]


def running_sources(vdd, period, common_mode, threshold):
    """The free clock's source, the pad input's source and the stop time (s)."""
    levels = running_levels(threshold)
    cycles = RUNNING_RUN_IN_CYCLES + len(levels)
    rises = RUNNING_FIRST + period * np.arange(cycles)
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - CLOCK_EDGE / 2, 0.0), (rise + CLOCK_EDGE / 2, vdd),
                    (rise + period / 2 - CLOCK_EDGE / 2, vdd), (rise + period / 2 + CLOCK_EDGE / 2, 0.0)]
    stop = rises[-1] + period / 2
    # the evaluation halves of the step cycles, from just before each clock edge
    grids = [rise - CLOCK_EDGE + RUNNING_STEP * np.arange(round((period / 2 + CLOCK_EDGE) / RUNNING_STEP) + 1)
             for rise in rises[RUNNING_RUN_IN_CYCLES:]]
    times = np.unique(np.round(np.concatenate([[time for time, _ in corners], *grids]) / 1e-15) * 1e-15)
    clock = np.interp(times, [time for time, _ in corners], [level for _, level in corners])
    clock_text = " ".join(f"{time:.7e} {level:.4g}" for time, level in zip(times, clock))

    # the input moves in the middle of each reset half, before the rise that starts a step cycle
    inputs = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        change = rises[RUNNING_RUN_IN_CYCLES + index] - period / 4
        inputs += [(change - CLOCK_EDGE / 4, levels[index - 1]), (change + CLOCK_EDGE / 4, level)]
    input_text = " ".join(f"{time:.7e} {common_mode + level:.9g}" for time, level in inputs)
    return f"Vck_src ck_src 0 pwl({clock_text})", f"Vin in_src 0 pwl({input_text})", stop


def running_deck(env, common_mode, sample, code, threshold, period, waveform_file):
    vdd = env["vdd"]
    clock, source, stop = running_sources(vdd, period, common_mode, threshold)
    deck = slicer_offset.slicer_deck(env, common_mode, clock=clock, latch_low=True, source=source)
    lines = mismatch.alter_lines(sample)
    lines += [f"alter vtrim{bit} dc={level:g}" for bit, level in
              zip(reversed(range(slicer_offset.TRIM_BITS)), slicer_offset.trim_levels(code, vdd))]
    lines += [
        "save v(ck) v(outp) v(outn)",
        f"tran 0.5p {stop:.6e} 0 {RUNNING_RUN_IN_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {waveform_file} v(ck) v(outp) v(outn)",
    ]
    return slicer_offset.finish(deck, lines), stop


def evaluations(wave, vdd):
    """Decision and output difference (times from the clock fall, shifted to CLOCK_FALL) of every evaluation."""
    falls = crossings(wave["time"], wave["v(ck)"], vdd / 2, rising=False)
    difference = wave["v(outp)"] - wave["v(outn)"]
    found = []
    for fall in falls:
        inside = (wave["time"] >= fall) & (wave["time"] <= fall + RUNNING_READ)
        if fall + RUNNING_READ > wave["time"][-1] or np.count_nonzero(inside) < 3:
            raise BenchError(f"no whole evaluation after the clock fall at {fall * 1e9:.4f} ns")
        read = np.interp(fall + RUNNING_READ, wave["time"], difference)
        if read == 0:
            raise BenchError(f"the evaluation after {fall * 1e9:.4f} ns ends with equal outputs")
        times = wave["time"][inside] - fall + slicer_offset.CLOCK_FALL
        found.append((fall, 1 if read > 0 else 0, (times, difference[inside])))
    return found


def crossing(inputs, decided, name):
    """Threshold at the one change of decision, from the inputs and evaluations of a run of steps."""
    decisions = [decision for _, decision, _ in decided]
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1 or decisions[0] == decisions[-1]:
        raise BenchError(f"the decisions {name} do not change once between {inputs[0] * 1e3:.3f} and"
                         f" {inputs[-1] * 1e3:.3f} mV: {''.join(str(decision) for decision in decisions)}")
    before, after = changes[0] - 1, changes[0]
    pair = sorted([(inputs[before], decided[before]), (inputs[after], decided[after])], key=lambda item: item[0])
    (low, (_, low_decision, low_wave)), (high, (_, high_decision, high_wave)) = pair
    if (low_decision, high_decision) != (0, 1):
        raise BenchError(f"the decisions {name} fall as the input rises about {low * 1e3:.3f} mV")
    value = slicer_offset.interpolated((low, low_wave), (high, high_wave))
    if value is None:
        if high - low > slicer_offset.RESOLUTION * (1 + 1e-9):
            raise BenchError(f"the evaluations {name} about {low * 1e3:.3f} mV cannot be interpolated")
        value = 0.5 * (low + high)
    return value


def running_thresholds(wave, vdd, period, threshold):
    """Thresholds (V above vref) under the free clock after a 0 (steps up) and after a 1 (steps down)."""
    levels = running_levels(threshold)
    found = evaluations(wave, vdd)
    cycles = np.round((np.array([fall for fall, _, _ in found]) - RUNNING_FIRST) / period).astype(int)
    if len(found) != RUNNING_RUN_IN_CYCLES + len(levels) or np.any(cycles != np.arange(len(found))):
        raise BenchError(f"the free clock gave {len(found)} evaluations, {RUNNING_RUN_IN_CYCLES + len(levels)}"
                         " expected, one a cycle")
    steps = found[RUNNING_RUN_IN_CYCLES:]
    if steps[0][1] != 0:
        raise BenchError(f"the first step, {RUNNING_SPAN * 1e3:.0f} mV below the one-shot threshold, decided 1")
    middle = RUNNING_RAMP_CYCLES
    up = crossing(levels[:middle + 1], steps[:middle + 1], "stepping up")
    down = crossing(levels[middle:], steps[middle:], "stepping down")
    return up, down


def worst_shift(one_shot, after_zero, after_one):
    """The running-clock threshold less the one-shot threshold, the larger of the two in magnitude."""
    return max([after_zero - one_shot, after_one - one_shot], key=abs)


def running_measure(env, label, common_mode, seed, sample, code, threshold, period, nodes):
    """Thresholds after a 0 and after a 1 under the free clock, and the mean trim step (V)."""
    folder = env["folder"]
    waveform_file = "trim_settle_running.txt"
    (folder / waveform_file).unlink(missing_ok=True)
    text, stop = running_deck(env, common_mode, sample, code, threshold, period, waveform_file)
    run_ngspice(folder, "trim_settle_running", text)
    wave = load(folder / waveform_file, ["v(ck)", "v(outp)", "v(outn)"], stop_time=stop)
    after_zero, after_one = running_thresholds(wave, env["vdd"], period, threshold)

    # The reference gate moves the threshold one for one, so a code is the gate's mean step
    # over the span. Neighbouring codes differ from it (3.86 mV from code 9 to 10 against a
    # mean of 4.51 mV, seed 1 at tt).
    sessions = Sessions(env, f"trim_settle_running_{label}", common_mode, {seed: sample}, nodes)
    top = slicer_offset.TRIM_CODES - 1
    ends = sessions.run("span", [Step(seed, 0, evaluate=False), Step(seed, top, evaluate=False)])
    step = (ends[1]["gate"] - ends[0]["gate"]) / top
    if not step > 0:
        raise BenchError(f"the reference gate falls from code 0 to code {top}")
    return after_zero, after_one, step


# CHECKS

def check_counted(log, spans):
    """Every decision that a slot counted was made inside a clocked stretch, after its run-in."""
    timing = log["timing"]
    ck8 = timing["ck8_ps"] * 1e-12
    first_fall = timing["first_fall_ps"] * 1e-12
    for groups in counted_groups(log):
        for group in groups:
            start = first_fall + 4 * ck8 * group
            end = start + 4 * ck8
            if not any(low + RUN_IN_CYCLES * ck8 * (1 - 1e-6) <= start and end <= high for low, high in spans):
                raise BenchError(f"group {group} ({start * 1e9:.3f} ns) was counted outside the clocked stretches")


def final_codes(log):
    codes = {}
    for bit, _, even, odd in log["trims"]:
        codes[2 * bit] = even
        codes[2 * bit + 1] = odd
    if len(codes) != len(SLICERS):
        raise BenchError(f"the logic set trims of {len(codes) // 2} bits, {BITS} expected")
    return codes


# MAIN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        sys.exit("usage: python3 -m benches.trim_settle")
    try:
        env = environment()
        folder = env["folder"]
        built = compile_logic(env)
        plan_log = folder / "trim_settle_rtl.log"
        plan_log.unlink(missing_ok=True)
        result = subprocess.run(["vvp", "-n", str(built["plan"])], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"the logic's plan run failed: {result.stderr.strip()[:400]}")
        plan = read_log(plan_log)
        plan_log.rename(folder / "trim_settle_plan.log")
        spans = clocked_spans(plan)
        stop = plan["done"] * 1e-12 + 1e-9

        devices = slicer_offset.device_list(env)
        seeds = sorted({seed for _, seed in SLICERS})
        samples = {seed: mismatch.offsets(devices, seed) for seed in seeds}
        modes = slicer_offset.common_modes(env)

        log = run_ngspice(folder, "trim_settle", cosim_deck(env, built["cosim"], modes, samples, spans,
                                                            plan["timing"], stop))
        reached = [float(line.split()[1]) for line in log.read_text(errors="replace").splitlines()
                   if line.startswith("reached ")]
        if not reached or reached[0] < stop * (1 - 1e-6):
            raise BenchError(f"{log}: the transient stopped before {stop:.4e} s")
        run = read_log(folder / "trim_settle_rtl.log")
        if counted_groups(run) != counted_groups(plan):
            raise BenchError("the co-simulated logic counted other groups than its plan")
        check_counted(run, spans)
        codes = final_codes(run)

        # threshold at each final code, settled, as the slicer_offset bench measures it
        nodes = slicer_offset.node_names(env)
        offsets = {}
        for label in dict.fromkeys(label for label, _ in SLICERS):
            chosen = {seed: codes[index] for index, (name, seed) in enumerate(SLICERS) if name == label}
            sessions = Sessions(env, f"trim_settle_{label}", modes[label],
                                {seed: samples[seed] for seed in chosen}, nodes)
            found = trimmed_thresholds(sessions, chosen)
            for index, (name, seed) in enumerate(SLICERS):
                if name == label:
                    offsets[index] = found[seed]

        label, seed = SLICERS[RUNNING_SLICER]
        after_zero, after_one, step = running_measure(env, label, modes[label], seed, samples[seed],
                                                      codes[RUNNING_SLICER], offsets[RUNNING_SLICER],
                                                      plan["timing"]["ck8_ps"] * 1e-12, nodes)
        shift = worst_shift(offsets[RUNNING_SLICER], after_zero, after_one)
    except (BenchError, WaveformError, ValueError, OSError) as error:
        sys.exit(f"trim_settle: error: {error}")

    for index, (label, seed) in enumerate(SLICERS):
        slicer = f"bit{index // 2}_{'even' if index % 2 == 0 else 'odd'}"
        print(f"{slicer}_seed = {seed}")
        print(f"{slicer}_common_mode_mv = {modes[label] * 1e3:.2f}")
        print(f"{slicer}_code = {codes[index]}")
        print(f"{slicer}_trimmed_mv = {offsets[index] * 1e3:.3f}")
    print(f"slicers = {len(SLICERS)}")
    print(f"worst_trimmed_mv = {max(abs(value) for value in offsets.values()) * 1e3:.3f}")
    print(f"running_after_zero_mv = {after_zero * 1e3:.3f}")
    print(f"running_after_one_mv = {after_one * 1e3:.3f}")
    print(f"running_trim_step_mv = {step * 1e3:.3f}")
    print(f"running_shift_mv = {shift * 1e3:.3f}")
    print(f"running_shift_codes = {shift / step:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
