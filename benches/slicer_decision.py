import sys

import numpy as np

from benches.slicer_offset import TRIM_BITS, TRIM_MIDDLE, common_modes, finish, slicer_deck, trim_levels
from benches.spice_run import BenchError, environment, run_ngspice
from model.waveform import WaveformError, crossings, load

# Two evaluations as in the block benches: ck (behind its INVx2) falls at FIRST_FALL and again
# one period later, and the second evaluation is measured.
PERIOD = 125e-12
FIRST_FALL = 30e-12
CLOCK_EDGE = 10e-12
SECOND_FALL = FIRST_FALL + PERIOD
STOP = SECOND_FALL + 58e-12

DECISION_INPUT = 5e-3
BRACKET = 0.03  # V each way about vref
THRESHOLD_STEPS = 10
PROBES = ["v(ck)", "v(outp)", "v(outn)"]


def clock(vdd):
    points = [(0.0, 0.0)]
    for fall in (FIRST_FALL, SECOND_FALL):
        points += [(fall - CLOCK_EDGE / 2, 0.0), (fall + CLOCK_EDGE / 2, vdd)]
        if fall == FIRST_FALL:
            reset = fall + PERIOD / 2
            points += [(reset - CLOCK_EDGE / 2, vdd), (reset + CLOCK_EDGE / 2, 0.0)]
    return "Vck_src ck_src 0 pwl(" + " ".join(f"{time:.4e} {volts:g}" for time, volts in points) + ")"


def runs(env, name, cases):
    """One transient for each (common mode, input above vref); the waveforms of each."""
    vdd = env["vdd"]
    lines = [f"alter vtrim{bit} dc={level:g}"
             for bit, level in zip(reversed(range(TRIM_BITS)), trim_levels(TRIM_MIDDLE, vdd))]
    files = []
    for index, (common_mode, input_v) in enumerate(cases):
        files.append(env["folder"] / f"{name}_{index}.txt")
        files[-1].unlink(missing_ok=True)
        lines += [
            f"alter vref dc={common_mode:.9g}",
            f"alter vin dc={common_mode + input_v:.9g}",
            f"tran 0.2p {STOP:.4e} 0 1p",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            f"wrdata {files[-1].name} {' '.join(PROBES)}",
            "destroy all",
        ]
    run_ngspice(env["folder"], name, finish(slicer_deck(env, cases[0][0], clock(vdd)), lines))
    return [load(path, PROBES, stop_time=STOP) for path in files]


def second_fall(wave, vdd):
    falls = crossings(wave["time"], wave["v(ck)"], vdd / 2, rising=False)
    if len(falls) != 2:
        raise BenchError(f"the slicer clock has {len(falls)} falling edges, 2 expected")
    return falls[1]


def decision(wave, vdd):
    outp, outn = wave["v(outp)"][-1], wave["v(outn)"][-1]
    if max(outp, outn) < 0.2 * vdd or outp == outn:
        raise BenchError(f"the slicer did not evaluate (outp {outp:.3f} V, outn {outn:.3f} V)")
    return 1 if outp > outn else 0


def decision_time(wave, vdd, sign):
    """Second clock fall to the winning output's rise through vdd/2."""
    fall = second_fall(wave, vdd)
    if decision(wave, vdd) != (1 if sign > 0 else 0):
        raise BenchError(f"the slicer decided against a {sign * DECISION_INPUT * 1e3:+.0f} mV input")
    winner = wave["v(outp)" if sign > 0 else "v(outn)"]
    edges = crossings(wave["time"], winner, vdd / 2, rising=True)
    edges = edges[edges > fall]
    if not len(edges):
        raise BenchError("the winning slicer output never reaches vdd/2")
    return edges[0] - fall


def measure(env, modes):
    """Threshold and the slower of the two 5 mV decision times at each common mode."""
    vdd = env["vdd"]
    labels = list(modes)
    low = np.full(len(labels), -BRACKET)
    high = np.full(len(labels), BRACKET)
    ends = runs(env, "slicer_decision_bracket", [(modes[label], value) for label in labels for value in (-BRACKET, BRACKET)])
    for index, label in enumerate(labels):
        if (decision(ends[2 * index], vdd), decision(ends[2 * index + 1], vdd)) != (0, 1):
            raise BenchError(f"{label}: no threshold within {BRACKET * 1e3:.0f} mV of vref")
    for step in range(THRESHOLD_STEPS):
        middle = 0.5 * (low + high)
        waves = runs(env, f"slicer_decision_threshold{step}", [(modes[label], value) for label, value in zip(labels, middle)])
        found = np.array([decision(wave, vdd) for wave in waves])
        high = np.where(found == 1, middle, high)
        low = np.where(found == 1, low, middle)
    thresholds = 0.5 * (low + high)
    cases = [(modes[label], threshold + sign * DECISION_INPUT)
             for label, threshold in zip(labels, thresholds) for sign in (1, -1)]
    waves = runs(env, "slicer_decision_time", cases)
    times = {}
    for index, label in enumerate(labels):
        times[label] = max(decision_time(waves[2 * index], vdd, 1), decision_time(waves[2 * index + 1], vdd, -1))
    return dict(zip(labels, thresholds)), times


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        sys.exit("usage: python3 -m benches.slicer_decision")
    try:
        env = environment()
        modes = common_modes(env)
        thresholds, times = measure(env, modes)
    except (BenchError, WaveformError, ValueError) as error:
        sys.exit(f"slicer_decision: error: {error}")
    for label in modes:
        print(f"{label}_common_mode_mv = {modes[label] * 1e3:.2f}")
        print(f"{label}_threshold_mv = {thresholds[label] * 1e3:.3f}")
        print(f"{label}_decision_time_ps = {times[label] * 1e12:.2f}")
    print(f"decision_time_ps = {max(times.values()) * 1e12:.2f}")


if __name__ == "__main__":
    main()
