import argparse
import math
import sys

import numpy as np

from model.waveform import WaveformError, load


# Feedback taps of x^order + x^tap + 1
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 15: (15, 14)}


def prbs(order, count, seed=None):
    """PRBS of the given order in Fibonacci form.

    Bit 0 of the state is the newest bit x[n-1] and bit t-1 is x[n-t], so the
    polynomial x^a + x^b + 1 gives x[n] = x[n-a] xor x[n-b] from bits a-1 and
    b-1. Each step returns the feedback bit and shifts it into bit 0. The
    default seed is all ones.
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no polynomial for PRBS{order}; orders are {sorted(POLYNOMIALS)}")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    mask = (1 << order) - 1
    if seed is None:
        seed = mask
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be a nonzero {order}-bit value, got {seed:#x}")

    first, second = POLYNOMIALS[order]
    state = seed
    sequence = []
    for _ in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        sequence.append(bit)
    return sequence


def prbs7(count, seed=0x7F):
    return prbs(7, count, seed)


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
