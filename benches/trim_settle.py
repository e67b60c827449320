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
from benches.slicer_offset import Sessions, trimmed_thresholds
from model.waveform import WaveformError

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
# the trim DAC settles alone. A clock started after a pause kicks trim_out by up to about
# 1 mV over the next few nanoseconds (tt), so the run-in is kept short. The spans see the
# one-shot threshold that slicer_offset sees. With the clock running through the search a
# slicer can end a code higher (running_clock_offset in the pending list).
RUN_IN_CYCLES = 2
TAIL_CYCLES = 1
PWL_RUN_IN = 100e-12
SPAN_STEP = 5e-12
# Gear integration with a 100 ps step limit. Trapezoidal steps of 20 ps stopped on a time
# step too small in the idle stretches, and Gear's inside a span without the PWL points.
MAX_STEP = 100e-12
DAC_EDGE = 20e-12
TAG_GROUPS = 256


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
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
