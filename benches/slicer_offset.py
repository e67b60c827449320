import resource
import sys
from dataclasses import dataclass

import numpy as np

from benches import mismatch
from benches.blocks import ROUTES, includes, receiver_start, steady_levels
from benches.spice_run import SOURCE_STEPPING, BenchError, environment, run_ngspice
from model.waveform import WaveformError

SEEDS = tuple(range(1, 31))
SPLIT_TAP = 0.3675  # V, half the highest far supply
TRIM_CODES = 32
TRIM_BITS = 5
TRIM_MIDDLE = 16
VOTES = 8

# One evaluation from the reset state: the bench clock rises at once, so ck (behind its
# INVx2) starts high and falls at CLOCK_FALL, and the run stops before the next reset.
CLOCK_FALL = 10e-12
CLOCK_EDGE = 10e-12
EVALUATION = 58e-12  # of the 62.5 ps low half
STOP = CLOCK_FALL + EVALUATION
# A transient ends once the outputs stand this far apart (of vdd), since the latched
# decision can no longer turn. A run that stops earlier without it has failed.
RESOLVED = 0.5
# The watch closes just before STOP. A stop met on the last time point left ngspice
# paused, and the session's next transient was interrupted at once (ss_hot).
WATCH_END = STOP - 0.5e-12
PAD_SOURCE = 50.0
PAD_CAPACITANCE = 150e-15

BRACKET = 0.008  # V each way about vref, for the trimmed threshold
WIDE_BRACKET = 0.2  # V, for a slicer whose threshold lies outside BRACKET
RESOLUTION = 0.5e-3  # V, bracket width at which the bisection stops

OPERATING_POINT = f"option {SOURCE_STEPPING}"


# TRIM SEARCH

class TrimSearch:
    """The search of viepp_offset_cal for one slicer, one slot at a time."""

    def __init__(self, votes=VOTES, trim_raises=True):
        self.votes = votes
        self.trim_raises = trim_raises
        self.bit_index = 4
        self.final_test = False
        self.kept = 0
        self.trim = TRIM_MIDDLE
        self.busy = True
        self.out_of_range = False

    def slot(self, ones):
        """One finished slot with `ones` of the votes read as 1."""
        if not self.busy:
            raise BenchError("the trim search has already finished")
        if not 0 <= ones <= 255:
            raise BenchError(f"{ones} ones do not fit the 8-bit vote counter")
        one = ones * 2 > self.votes
        higher = one if self.trim_raises else not one
        if not self.final_test:
            chosen = self.trim if higher else self.kept
            step = 0 if self.bit_index == 0 else 1 << (self.bit_index - 1)
            self.kept = chosen
            self.trim = chosen | step
            if self.bit_index == 0:
                self.final_test = True
            else:
                self.bit_index -= 1
        else:
            self.out_of_range = (self.trim == 31 and higher) or (self.trim == 0 and not higher)
            self.busy = False


# DECK

def trim_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in reversed(range(TRIM_BITS))]


def clock_source(vdd):
    return f"Vck_src ck_src 0 pwl(0 0 {CLOCK_FALL - CLOCK_EDGE / 2:.4e} 0 {CLOCK_FALL + CLOCK_EDGE / 2:.4e} {vdd:g})"


def slicer_deck(env, common_mode, clock=None, resolve=False):
    """One slicer with its own vref source, pad input, trim sources and clock driver."""
    vdd = env["vdd"]
    deck = ["* viepp slicer offset bench"]
    deck += includes(env, [])
    deck += [
        "Vdd vdd 0 {vdd}",
        "Vcal_en cal_en 0 0",
        clock or clock_source(vdd),
        "Xdrv 0 vdd ck_src ck INVx2_ASAP7_75t_SL",
        *(f"Vtrim{bit} trim{bit} 0 0" for bit in reversed(range(TRIM_BITS))),
        f"Vref vref 0 {common_mode:.9g}",
        f"Vin in_src 0 {common_mode:.9g}",
        f"Rsrc in_src in {PAD_SOURCE:g}",
        f"Cpad in 0 {PAD_CAPACITANCE:.4g}",
        f"Xslc in vref cal_en ck {' '.join(f'trim{bit}' for bit in reversed(range(TRIM_BITS)))} outp outn vdd 0 rx_slicer",
        "Xlat outp outn q vdd 0 rx_sr_latch",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("ck", "outp", "outn", "q")),
        *([f"Bresolved resolved 0 v=(time < {WATCH_END:.4e}) ? (v(outp)-v(outn))*(v(outp)-v(outn)) : 0"]
          if resolve else []),
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {env['osdi']}",
        OPERATING_POINT,
    ]
    if resolve:
        deck.append(f"stop when v(resolved) > {(RESOLVED * vdd) ** 2:.6g}")
    return deck


def finish(deck, lines):
    return "\n".join(deck + lines + ["quit", ".endc", ".end"]) + "\n"


def device_list(env):
    """Every device of the slicer, with its fin count, in ngspice's alter form."""
    path = env["folder"] / "slicer_offset_devices.sp"
    path.write_text(finish(slicer_deck(env, 0.3), []))
    return mismatch.transistors(path, ["Xslc"])


# SESSIONS
# One ngspice session takes one step for every seed in turn: the seed's threshold offsets,
# then its trim code, calibration select and input, then an operating point or one evaluation.

@dataclass
class Step:
    seed: int
    code: int
    cal_en: bool = False
    input_v: float = 0.0  # above vref
    evaluate: bool = True  # an evaluation, else an operating point alone


def step_lines(step, common_mode, vdd, samples):
    lines = mismatch.alter_lines(samples[step.seed])
    lines += [f"alter vtrim{bit} dc={level:g}"
              for bit, level in zip(reversed(range(TRIM_BITS)), trim_levels(step.code, vdd))]
    lines += [f"alter vcal_en dc={vdd if step.cal_en else 0:g}",
              f"alter vin dc={common_mode + step.input_v:.9g}"]
    if step.evaluate:
        lines += [
            f"tran 0.5p {STOP:.4e} 0 2p",
            "let gate = v(xslc.trim_out)[0]",
            "let current = i(vref)[0]",
            "let final = length(time) - 1",
            "let reached = time[final]",
            "let outp_end = v(outp)[final]",
            "let outn_end = v(outn)[final]",
        ]
    else:
        lines += [
            "op",
            "let gate = v(xslc.trim_out)",
            "let current = i(vref)",
            f"let reached = {STOP:.6e}",
            "let outp_end = 0",
            "let outn_end = 0",
        ]
    lines += ["echo result $&gate $&current $&reached $&outp_end $&outn_end", "destroy all"]
    return lines


def session(env, name, common_mode, steps, samples):
    """Reference gate less vref, current into vref (A) and decision of each step."""
    vdd = env["vdd"]
    lines = []
    for step in steps:
        lines += step_lines(step, common_mode, vdd, samples)
    resolve = any(step.evaluate for step in steps)
    log = run_ngspice(env["folder"], name, finish(slicer_deck(env, common_mode, resolve=resolve), lines))
    results = []
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("result "):
            try:
                results.append([float(field) for field in line.split()[1:]])
            except ValueError:
                raise BenchError(f"{log}: garbled result line: {line.strip()}") from None
    if len(results) != len(steps) or any(len(row) != 5 for row in results):
        raise BenchError(f"{log}: {len(results)} results for {len(steps)} steps")
    found = []
    for step, (gate, current, reached, outp, outn) in zip(steps, results):
        decision = None
        if step.evaluate:
            resolved = reached > CLOCK_FALL and abs(outp - outn) >= RESOLVED * vdd * (1 - 1e-3)
            if reached < STOP * (1 - 1e-6) and not resolved:
                raise BenchError(f"{log}: seed {step.seed} stopped at {reached:.4e} s")
            if outp == outn:
                raise BenchError(f"{log}: seed {step.seed} ends its evaluation with equal outputs")
            # 1 when the input reads above the threshold
            decision = 1 if outp > outn else 0
        # ngspice gives a source's current into its + node, which is the slicer's current into vref
        found.append({"gate": gate - common_mode, "current": current, "decision": decision})
    return found


# MEASUREMENT

def measure(env, label, common_mode, samples):
    """Trim range, current into vref, trim search and trimmed threshold of every seed."""
    seeds = list(samples)
    name = f"slicer_offset_{label}"
    gates = {seed: {} for seed in seeds}
    currents = {seed: [] for seed in seeds}

    def record(steps, found):
        for step, result in zip(steps, found):
            gates[step.seed][step.code] = result["gate"]
            # Far from vref the off input switch leaks between the pad and vref, which is
            # not trim current
            if abs(step.input_v) <= BRACKET:
                currents[step.seed].append(result["current"])

    # Trim range ends, and the search on the decisions with both inputs at vref
    searches = {seed: TrimSearch() for seed in seeds}
    ends = [Step(seed, code, evaluate=False) for seed in seeds for code in (0, TRIM_CODES - 1)]
    record(ends, session(env, f"{name}_ends", common_mode, ends, samples))
    slot = 0
    while any(search.busy for search in searches.values()):
        # The final test can flag only a seed at code 0 or 31, and every other seed's code
        # was run with the same inputs in an earlier slot, so those seeds end without it
        for search in searches.values():
            if search.busy and search.final_test and search.trim not in (0, TRIM_CODES - 1):
                search.slot(0)
        steps = [Step(seed, search.trim, cal_en=True) for seed, search in searches.items() if search.busy]
        if not steps:
            break
        found = session(env, f"{name}_search{slot}", common_mode, steps, samples)
        record(steps, found)
        # The bench has no noise, so the eight decisions of a word agree and one stands for all
        for step, result in zip(steps, found):
            searches[step.seed].slot(VOTES * result["decision"])
        slot += 1
    codes = {seed: search.trim for seed, search in searches.items()}

    # Threshold at the trimmed code by bisection on the input. A bracket end is run only
    # for a seed whose bisection closed on it, and a seed beyond it starts again wide.
    def bisect(bounds, label):
        step_count = 0
        while True:
            # the tolerance stops a bracket of exactly RESOLUTION from being halved once more
            open_seeds = [seed for seed, (low, high) in bounds.items() if high - low > RESOLUTION * (1 + 1e-9)]
            if not open_seeds:
                return bounds
            steps = [Step(seed, codes[seed], input_v=0.5 * sum(bounds[seed])) for seed in open_seeds]
            found = session(env, f"{name}_{label}{step_count}", common_mode, steps, samples)
            record(steps, found)
            for step, result in zip(steps, found):
                low, high = bounds[step.seed]
                bounds[step.seed] = (low, step.input_v) if result["decision"] else (step.input_v, high)
            step_count += 1

    bounds = bisect({seed: (-BRACKET, BRACKET) for seed in seeds}, "bisect")
    closed = {seed: (-BRACKET, 0) if low == -BRACKET else (BRACKET, 1)
              for seed, (low, high) in bounds.items() if low == -BRACKET or high == BRACKET}
    if closed:
        steps = [Step(seed, codes[seed], input_v=value) for seed, (value, _) in closed.items()]
        found = session(env, f"{name}_bracket", common_mode, steps, samples)
        record(steps, found)
        outside = [step.seed for step, result in zip(steps, found) if result["decision"] != closed[step.seed][1]]
        if outside:
            steps = [Step(seed, codes[seed], input_v=value) for seed in outside
                     for value in (-WIDE_BRACKET, WIDE_BRACKET)]
            found = session(env, f"{name}_wide", common_mode, steps, samples)
            record(steps, found)
            unbounded = [seed for index, seed in enumerate(outside)
                         if (found[2 * index]["decision"], found[2 * index + 1]["decision"]) != (0, 1)]
            if unbounded:
                raise BenchError(f"{name}: seeds {unbounded} decide no boundary within"
                                 f" {WIDE_BRACKET * 1e3:.0f} mV of vref")
            bounds |= bisect({seed: (-WIDE_BRACKET, WIDE_BRACKET) for seed in outside}, "bisect_wide")
    trimmed = np.array([0.5 * sum(bounds[seed]) for seed in seeds])

    # The reference gate moves the threshold one for one, so the threshold at the reset
    # code follows from the trimmed one and the gate levels at the two codes
    untrimmed = np.array([trimmed[index] + gates[seed][TRIM_MIDDLE] - gates[seed][codes[seed]]
                          for index, seed in enumerate(seeds)])
    return {
        "codes": np.array([codes[seed] for seed in seeds]),
        "trimmed": trimmed,
        "untrimmed": untrimmed,
        "span_low": np.array([gates[seed][0] for seed in seeds]),
        "span_high": np.array([gates[seed][TRIM_CODES - 1] for seed in seeds]),
        "current": np.array([max(currents[seed], key=abs) for seed in seeds]),
        "out_of_range": np.array([searches[seed].out_of_range for seed in seeds]),
    }


# FIGURES

def common_modes(env):
    """The long-route tap (midpoint of its steady levels), half the supply and the split-die tap."""
    # the levels deck holds the reference's pads at the clock pads' own midpoint
    _, env["clock_midpoint"] = receiver_start(ROUTES["long"], env)
    levels = steady_levels(ROUTES["long"], env)
    return {
        "long_tap": 0.5 * (levels["zero_v"] + levels["one_v"]),
        "half_supply": 0.5 * env["vdd"],
        "split_tap": SPLIT_TAP,
    }


def summary(results):
    """Worst figures over common modes, each a dict of per-seed arrays.

    trimmed and untrimmed are thresholds less vref (V), span_low and span_high the trim
    range's ends less vref (V, span_low negative), current each seed's largest net
    current into vref over the codes measured (A).
    """
    if not results:
        raise BenchError("no common mode was measured")
    samples = {len(result["trimmed"]) for result in results.values()}
    if len(samples) != 1:
        raise BenchError(f"common modes hold different seed counts: {sorted(samples)}")
    worst = {
        "worst_untrimmed_mv": max(np.max(np.abs(r["untrimmed"])) for r in results.values()) * 1e3,
        "worst_trimmed_mv": max(np.max(np.abs(r["trimmed"])) for r in results.values()) * 1e3,
        "trim_span_mv": min(min(np.min(-r["span_low"]), np.min(r["span_high"])) for r in results.values()) * 1e3,
        "worst_trim_current_na": max(np.max(np.abs(r["current"])) for r in results.values()) * 1e9,
        "out_of_range": sum(int(np.sum(r["out_of_range"])) for r in results.values()),
    }
    for key, value in worst.items():
        if not np.isfinite(value):
            raise BenchError(f"{key} is not a finite number")
    return {"samples": samples.pop(), **worst}


def write_table(path, results):
    """Every seed's figures at every common mode, for reading a worst case back."""
    lines = ["common_mode,seed,code,out_of_range,trimmed_mv,untrimmed_mv,span_low_mv,span_high_mv,current_na"]
    for label, result in results.items():
        for index, seed in enumerate(SEEDS[:len(result["trimmed"])]):
            lines.append(f"{label},{seed},{result['codes'][index]},{int(result['out_of_range'][index])},"
                         f"{result['trimmed'][index] * 1e3:.3f},{result['untrimmed'][index] * 1e3:.3f},"
                         f"{result['span_low'][index] * 1e3:.3f},{result['span_high'][index] * 1e3:.3f},"
                         f"{result['current'][index] * 1e9:.3f}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        sys.exit("usage: python3 -m benches.slicer_offset")
    try:
        env = environment()
        devices = device_list(env)
        samples = {seed: mismatch.offsets(devices, seed) for seed in SEEDS}
        modes = common_modes(env)
        # At ff_cold vdd/2 is the split-die tap, and one run serves both
        results, measured = {}, {}
        for label, volts in modes.items():
            key = round(volts, 6)
            if key not in measured:
                measured[key] = measure(env, label, volts, samples)
            results[label] = measured[key]
        figures = summary(results)
        write_table(env["folder"] / "slicer_offset_seeds.csv", results)
    except (BenchError, WaveformError, ValueError) as error:
        sys.exit(f"slicer_offset: error: {error}")
    for label, volts in modes.items():
        result = results[label]
        print(f"{label}_common_mode_mv = {volts * 1e3:.2f}")
        print(f"{label}_trimmed_mv = {np.max(np.abs(result['trimmed'])) * 1e3:.3f}")
        print(f"{label}_untrimmed_mv = {np.max(np.abs(result['untrimmed'])) * 1e3:.3f}")
        print(f"{label}_span_low_mv = {np.min(-result['span_low']) * 1e3:.3f}")
        print(f"{label}_span_high_mv = {np.min(result['span_high']) * 1e3:.3f}")
        print(f"{label}_trim_current_na = {np.max(np.abs(result['current'])) * 1e9:.3f}")
    for key, value in figures.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
