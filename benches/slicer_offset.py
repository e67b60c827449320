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
# Source stepping left the output latch high in 450 and low in 490 of the evaluations at tt,
# and the state moves the threshold (seed 11 at the long tap decided -5.5 mV high with q low
# and low with q high). A weak pull-down on q starts every evaluation with q low. It draws
# 70 nA from a held high q and acts over microseconds.
LATCH_LOW_OHMS = 10e6

# The trimmed threshold is walked to from vref in steps of STEP_V, and in doubling steps
# beyond BRACKET. Two decisions of opposite sign at most STEP_V apart give it by
# interpolation (see interpolated).
BRACKET = 0.008  # V each way about vref
STEP_V = 2e-3
WIDE_BRACKET = 0.2  # V, no threshold is looked for beyond it
RESOLUTION = 0.5e-3  # V, a pair this close that cannot be interpolated gives its midpoint
# Output difference up to which the two runs of a pair are read as linear in the input. Over
# 30 seeds at tt (long tap) against a 0.01 mV bisection, pairs up to 1 and 2 mV apart gave
# errors within 0.09 and 0.13 mV (0.03 and 0.05 mV rms), where the former 0.5 mV bisection
# had up to 0.25 mV.
LINEAR_LIMIT = 0.25
INTERPOLATION_STEP = 0.05e-12  # s

OPERATING_POINT = f"option {SOURCE_STEPPING}"
# With a .nodeset from an operating point at the same trim code and calibration select,
# Newton alone finds another seed's operating point in about 5 iterations against about 80
# by source stepping, and source stepping remains if it fails. A nodeset from another code
# fails, so the steps of a session are grouped by code. The input nodes are left free.
NODESET_OPERATING_POINT = "option gminsteps=0"
NODESET_SKIP = {"in", "in_src", "xslc.gate_data", "resolved"}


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


def slicer_deck(env, common_mode, clock=None, resolve=False, nodeset=None, latch_low=False, source=None):
    """One slicer with its own vref source, pad input, trim sources and clock driver.

    source replaces the pad's DC source (Vin, from in_src to ground) when given.
    """
    vdd = env["vdd"]
    guesses = [f"v({node})={value:.9g}" for node, value in (nodeset or {}).items()]
    deck = ["* viepp slicer offset bench"]
    deck += includes(env, [])
    deck += [
        "Vdd vdd 0 {vdd}",
        "Vcal_en cal_en 0 0",
        clock or clock_source(vdd),
        "Xdrv 0 vdd ck_src ck INVx2_ASAP7_75t_SL",
        *(f"Vtrim{bit} trim{bit} 0 0" for bit in reversed(range(TRIM_BITS))),
        f"Vref vref 0 {common_mode:.9g}",
        source or f"Vin in_src 0 {common_mode:.9g}",
        f"Rsrc in_src in {PAD_SOURCE:g}",
        f"Cpad in 0 {PAD_CAPACITANCE:.4g}",
        f"Xslc in vref cal_en ck {' '.join(f'trim{bit}' for bit in reversed(range(TRIM_BITS)))} outp outn vdd 0 rx_slicer",
        "Xlat outp outn q vdd 0 rx_sr_latch",
        *([f"Rlatch_low q 0 {LATCH_LOW_OHMS:g}"] if latch_low else []),
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("ck", "outp", "outn", "q")),
        *([f"Bresolved resolved 0 v=(time < {WATCH_END:.4e}) ? (v(outp)-v(outn))*(v(outp)-v(outn)) : 0"]
          if resolve else []),
        *([".nodeset " + " ".join(guesses[:6])] + ["+ " + " ".join(guesses[index:index + 6])
                                                  for index in range(6, len(guesses), 6)] if guesses else []),
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {env['osdi']}",
        NODESET_OPERATING_POINT if guesses else OPERATING_POINT,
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


def node_names(env):
    """The deck's nodes that a nodeset holds, from one operating point without mismatch."""
    log = run_ngspice(env["folder"], "slicer_offset_nodes", finish(slicer_deck(env, 0.3), ["op", "print all"]))
    names = []
    for line in log.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=":
            continue
        try:
            float(fields[2])
        except ValueError:
            continue
        name = fields[0]
        if not any(mark in name for mark in "#%") and not name.startswith("n.") and name not in NODESET_SKIP:
            names.append(name)
    if not {"outp", "outn", "xslc.trim_out", "xslc.tail"} <= set(names):
        raise BenchError(f"{log}: the operating point printed no slicer nodes")
    return names


# SESSIONS
# An ngspice session takes its steps in turn, each for one seed: the seed's threshold offsets,
# then its trim code, calibration select and input, then an operating point or one evaluation.

@dataclass
class Step:
    seed: int
    code: int
    cal_en: bool = False
    input_v: float = 0.0  # above vref
    evaluate: bool = True  # an evaluation, else an operating point alone
    record: bool = False  # the evaluation's output difference is read back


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
        if step.record:
            lines += ["let moments = time", "let difference = v(outp) - v(outn)",
                      "echo wave_time $&moments", "echo wave_difference $&difference"]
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


def probe_lines(nodes, transient):
    """Each node's operating-point level, printed after a step (the first point of a transient)."""
    lines = []
    for node in nodes:
        lines += [f"let level = v({node}){'[0]' if transient else ''}", f"echo node {node} $&level"]
    return lines


def session(env, name, common_mode, steps, samples, nodeset=None, probes=()):
    """Reference gate less vref, current into vref (A) and decision of each step.

    A step's result holds its operating-point level of each of probes as nodes.
    """
    vdd = env["vdd"]
    lines = []
    for step in steps:
        step_text = step_lines(step, common_mode, vdd, samples)
        lines += step_text[:-2] + probe_lines(probes, step.evaluate) + step_text[-2:]
    resolve = any(step.evaluate for step in steps)
    log = run_ngspice(env["folder"], name,
                      finish(slicer_deck(env, common_mode, resolve=resolve, nodeset=nodeset, latch_low=True), lines))
    results, waves, wave, levels, nodes = [], [], {}, [], {}
    for line in log.read_text(errors="replace").splitlines():
        key = line.split(" ", 1)[0]
        if key == "node":
            fields = line.split()
            try:
                nodes[fields[1]] = float(fields[2])
            except (IndexError, ValueError):
                raise BenchError(f"{log}: garbled node line: {line.strip()[:80]}") from None
        elif key in ("result", "wave_time", "wave_difference"):
            try:
                values = [float(field) for field in line.split()[1:]]
            except ValueError:
                raise BenchError(f"{log}: garbled {key} line: {line.strip()[:80]}") from None
            if key == "result":
                results.append(values)
                waves.append(wave)
                levels.append(nodes)
                wave, nodes = {}, {}
            else:
                wave[key] = np.array(values)
    if len(results) != len(steps) or any(len(row) != 5 for row in results):
        raise BenchError(f"{log}: {len(results)} results for {len(steps)} steps")
    found = []
    for step, (gate, current, reached, outp, outn), wave, level in zip(steps, results, waves, levels):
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
        if step.record:
            times, differences = wave.get("wave_time"), wave.get("wave_difference")
            if times is None or differences is None or len(times) != len(differences) or len(times) < 3:
                raise BenchError(f"{log}: seed {step.seed} has no output difference to read")
            found[-1]["wave"] = (times, differences)
        if probes:
            missing = [node for node in probes if node not in level]
            if missing:
                raise BenchError(f"{log}: seed {step.seed} printed no level for {', '.join(missing[:3])}")
            found[-1]["nodes"] = {node: level[node] for node in probes}
    return found


class Sessions:
    """The sessions of one common mode, each step run beside others at its code and select.

    The first step at a code and select runs by source stepping and prints its operating
    point, which then serves as the nodeset of every later session at that code and select.
    """

    def __init__(self, env, name, common_mode, samples, nodes):
        self.env = env
        self.name = name
        self.common_mode = common_mode
        self.samples = samples
        self.nodes = nodes
        self.nodesets = {}

    def run(self, label, steps):
        keys = [(step.code, step.cal_en) for step in steps]
        found = [None] * len(steps)
        firsts = {}
        for index, key in enumerate(keys):
            if key not in self.nodesets and key not in firsts:
                firsts[key] = index
        if firsts:
            indices = list(firsts.values())
            results = session(self.env, f"{self.name}_{label}", self.common_mode, [steps[index] for index in indices],
                              self.samples, probes=self.nodes)
            for index, result in zip(indices, results):
                found[index] = result
                self.nodesets[keys[index]] = result["nodes"]
        groups = {}
        for index, key in enumerate(keys):
            if found[index] is None:
                groups.setdefault(key, []).append(index)
        for (code, cal_en), indices in groups.items():
            results = session(self.env, f"{self.name}_{label}_code{code}{'_cal' if cal_en else ''}",
                              self.common_mode, [steps[index] for index in indices], self.samples,
                              nodeset=self.nodesets[(code, cal_en)])
            for index, result in zip(indices, results):
                found[index] = result
        return found


# THRESHOLD

def interpolated(below, above):
    """Input at which the output difference passes zero, from an evaluation each side of it.

    Each of below and above is (input, (times, output difference)). The two differences are
    read at the last instant at which both lie within LINEAR_LIMIT, and must have opposite
    signs there; None if they never do.
    """
    (low, (low_times, low_difference)), (high, (high_times, high_difference)) = below, above
    grid = np.arange(CLOCK_FALL, min(low_times[-1], high_times[-1]), INTERPOLATION_STEP)
    if not len(grid):
        return None
    under = np.interp(grid, low_times, low_difference)
    over = np.interp(grid, high_times, high_difference)
    linear = np.nonzero(np.maximum(np.abs(under), np.abs(over)) <= LINEAR_LIMIT)[0]
    if not len(linear):
        return None
    index = linear[-1]
    if not under[index] <= 0 <= over[index] or under[index] == over[index]:
        return None
    return low + (high - low) * under[index] / (under[index] - over[index])


def next_input(points):
    """The threshold from a seed's evaluations so far, or None and the input to try next.

    points holds (input, decision, wave) of every evaluation at the trimmed code.
    """
    below = [point for point in points if point[1] == 0]
    above = [point for point in points if point[1] == 1]
    if below and above:
        low = max(below, key=lambda point: point[0])
        high = min(above, key=lambda point: point[0])
        if high[0] <= low[0]:
            raise BenchError(f"decisions do not follow the input: 0 at {low[0] * 1e3:.3f} mV,"
                             f" 1 at {high[0] * 1e3:.3f} mV")
        span = high[0] - low[0]
        if span <= STEP_V * (1 + 1e-9):
            value = interpolated((low[0], low[2]), (high[0], high[2]))
            if value is not None:
                return value, None
            if span <= RESOLUTION * (1 + 1e-9):
                return 0.5 * (low[0] + high[0]), None
        return None, 0.5 * (low[0] + high[0])
    last = points[-1][0]
    direction = -1.0 if above else 1.0
    if direction * last >= WIDE_BRACKET * (1 - 1e-9):
        return None, None
    step = STEP_V if abs(last) < BRACKET * (1 - 1e-9) else max(abs(last), STEP_V)
    return None, direction * min(direction * last + step, WIDE_BRACKET)


def trimmed_thresholds(sessions, codes, record=None):
    """Threshold less vref of every seed at its code in codes, walked to from vref and interpolated."""
    points = {seed: [] for seed in codes}
    thresholds = {}
    inputs = {seed: 0.0 for seed in codes}
    walk = 0
    while inputs:
        steps = [Step(seed, codes[seed], input_v=value, record=True) for seed, value in inputs.items()]
        found = sessions.run(f"threshold{walk}", steps)
        if record:
            record(steps, found)
        inputs = {}
        for step, result in zip(steps, found):
            points[step.seed].append((step.input_v, result["decision"], result["wave"]))
            threshold, value = next_input(points[step.seed])
            if threshold is not None:
                thresholds[step.seed] = threshold
            elif value is None:
                raise BenchError(f"{sessions.name}: seed {step.seed} decides no boundary within"
                                 f" {WIDE_BRACKET * 1e3:.0f} mV of vref")
            else:
                inputs[step.seed] = value
        walk += 1
    return thresholds


# MEASUREMENT

def measure(env, label, common_mode, samples, nodes):
    """Trim range, current into vref, trim search and trimmed threshold of every seed."""
    seeds = list(samples)
    sessions = Sessions(env, f"slicer_offset_{label}", common_mode, samples, nodes)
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
    record(ends, sessions.run("ends", ends))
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
        found = sessions.run(f"search{slot}", steps)
        record(steps, found)
        # The bench has no noise, so the eight decisions of a word agree and one stands for all
        for step, result in zip(steps, found):
            searches[step.seed].slot(VOTES * result["decision"])
        slot += 1
    codes = {seed: search.trim for seed, search in searches.items()}

    thresholds = trimmed_thresholds(sessions, codes, record)
    trimmed = np.array([thresholds[seed] for seed in seeds])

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
        nodes = node_names(env)
        modes = common_modes(env)
        # At ff_cold vdd/2 is the split-die tap, and one run serves both
        results, measured = {}, {}
        for label, volts in modes.items():
            key = round(volts, 6)
            if key not in measured:
                measured[key] = measure(env, label, volts, samples, nodes)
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
