import argparse
import math
import sys

import numpy as np

from model.waveform import WaveformError, load


def prbs7(count, seed=0x7F):
    """PRBS7 from x^7 + x^6 + 1 in Fibonacci form.

    Each step computes x[n] = x[n-7] xor x[n-6] from the seven-bit state,
    returns it and shifts it into the state's LSB. The first bit returned is
    the first feedback bit, so the default seed gives 0, 0, 0, 0, 0, 0, 1, ...
    Bit 6 of the seed is the oldest bit, x[n-7].
    """
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    if not 0 < seed < 0x80:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed:#x}")

    state = seed
    sequence = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        sequence.append(bit)
    return sequence


def _binary(values, what):
    if len(values) == 0:
        raise ValueError(f"{what} is empty")
    if not all(value in (0, 1) for value in values):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return np.asarray(values, dtype=int)


def compare(received, sent_period):
    received = _binary(received, "received")
    sent = _binary(sent_period, "sent_period")
    period = len(sent)

    # fold onto one period
    position = np.arange(len(received)) % period
    ones = np.bincount(position, weights=received, minlength=period)
    zeros = np.bincount(position, minlength=period) - ones

    best_errors, best_rotation = None, 0
    for rotation in range(period):
        expected = np.roll(sent, -rotation)
        errors = int(np.where(expected == 1, zeros, ones).sum())
        if best_errors is None or errors < best_errors:
            best_errors, best_rotation = errors, rotation
    return best_errors, len(received), best_rotation


def decide(time, volts, instants, threshold):
    return [int(value > threshold) for value in np.interp(instants, time, volts)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bits")
    parser.add_argument("file")
    parser.add_argument("vector", help="decision waveform, for example v(xlane.q0)")
    parser.add_argument("--ui", type=float, required=True, help="seconds between decisions")
    parser.add_argument("--first", type=float, required=True, help="first sampling instant (s)")
    parser.add_argument("--threshold", type=float, required=True, help="volts")
    parser.add_argument("--last", type=float, help="last sampling instant (s), default end of data")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F)
    parser.add_argument("--stop-time", type=float)
    args = parser.parse_args(argv)

    try:
        waveform = load(args.file, [args.vector], args.stop_time)
        time = waveform["time"]
        last = time[-1] if args.last is None else args.last
        if not time[0] <= args.first <= last <= time[-1]:
            raise ValueError(f"sampling from {args.first:.9g} to {last:.9g} s is outside the data")
        count = math.floor((last - args.first) / args.ui + 1e-9) + 1
        instants = args.first + np.arange(count) * args.ui
        received = decide(time, waveform[args.vector], instants, args.threshold)
        errors, compared, rotation = compare(received, prbs7(127, args.seed))
    except (WaveformError, ValueError) as error:
        sys.exit(f"model.bits: error: {error}")

    print(f"bits_compared = {compared}")
    print(f"bit_errors = {errors}")
    print(f"prbs_rotation = {rotation}")


if __name__ == "__main__":
    main()
