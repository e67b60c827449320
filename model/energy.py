import argparse
import math
import sys

import numpy as np

from model.waveform import WaveformError, load


def _integral(time, values, t_start, t_stop):
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.concatenate((
        [np.interp(t_start, time, values)], values[inside], [np.interp(t_stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def energy_per_bit(time, supplies, t_start, t_stop, bits):
    time = np.asarray(time, dtype=float)

    # CHECKS
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise ValueError("time must be a finite 1-D array of at least 2 points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if not (math.isfinite(t_start) and math.isfinite(t_stop)
            and time[0] <= t_start < t_stop <= time[-1]):
        raise ValueError(
            f"window {t_start:.9g} to {t_stop:.9g} s lies outside the data"
            f" ({time[0]:.9g} to {time[-1]:.9g} s)")
    if not (math.isfinite(bits) and bits > 0):
        raise ValueError(f"bits must be positive, got {bits}")
    if not supplies:
        raise ValueError("no supplies given")

    # ENERGY PER GROUP
    breakdown = {}
    for group, (volts, current, weight) in supplies.items():
        current = np.asarray(current, dtype=float)
        volts = np.asarray(volts, dtype=float)
        if volts.ndim == 0:
            volts = np.full(time.shape, float(volts))
        if current.shape != time.shape or volts.shape != time.shape:
            raise ValueError(
                f"{group}: current and volts must have {len(time)} points like time")
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(volts))
                and math.isfinite(weight)):
            raise ValueError(f"{group}: current, volts and weight must be finite")

        # ngspice counts a source's current into its positive terminal
        power = -volts * current
        breakdown[group] = _integral(time, power, t_start, t_stop) * weight / bits

    return sum(breakdown.values()), breakdown


def _supply(text):
    fields = text.split(",")
    if len(fields) not in (3, 4):
        raise argparse.ArgumentTypeError(f"'{text}' is not GROUP,CURRENT,VOLTS[,WEIGHT]")
    try:
        volts = float(fields[2])
        weight = float(fields[3]) if len(fields) == 4 else 1.0
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' has a volts or weight that is not a number")
    return fields[0], fields[1], volts, weight


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.energy")
    parser.add_argument("file")
    parser.add_argument("--supply", type=_supply, action="append", required=True,
                        metavar="GROUP,CURRENT,VOLTS[,WEIGHT]",
                        help="for example vdd_ser,i(vdd_ser),0.7 or clock,i(vdd_clk),0.7,0.0625")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--bits", type=float, required=True, help="bits sent in the window")
    parser.add_argument("--stop-time", type=float)
    args = parser.parse_args(argv)

    try:
        waveform = load(args.file, [current for _, current, _, _ in args.supply], args.stop_time)
        supplies = {group: (volts, waveform[current], weight)
                    for group, current, volts, weight in args.supply}
        total, breakdown = energy_per_bit(waveform["time"], supplies, *args.window, args.bits)
    except (WaveformError, ValueError) as error:
        sys.exit(f"model.energy: error: {error}")

    print(f"energy_pj_per_bit = {total * 1e12:.6g}")
    for group, energy in breakdown.items():
        print(f"{group}_pj_per_bit = {energy * 1e12:.6g}")


if __name__ == "__main__":
    main()
