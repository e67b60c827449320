import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from model.bits import prbs7
from model.waveform import WaveformError, load

MINIMUM_BITS = 16  # of each value inside the window
PLATEAU_V = 1e-9  # openings this close to the best count as equal


@dataclass
class Eye:
    height_v: float
    width_ui: float
    phase_ui: float  # bit k is sampled at t_first + (k + lag_ui + phase_ui)*ui
    lag_ui: int
    centre_ui: float = None  # middle of the open interval at the threshold, as lag_ui + phase_ui; None when closed


def _longest_run(flags):
    longest = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


def measure_eye(time, volts, ui, bits, t_first, threshold, window, max_lag_ui=24, phases=64):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    t_start, t_stop = (float(edge) for edge in window)

    # CHECKS
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and volts must be 1-D arrays of the same length, at least 2")
    scalars = [ui, t_first, threshold, t_start, t_stop]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))
            and all(math.isfinite(value) for value in scalars)):
        raise ValueError("time, volts, ui, t_first, threshold and window must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if int(max_lag_ui) != max_lag_ui or max_lag_ui < 0 or int(phases) != phases or phases < 2:
        raise ValueError("max_lag_ui must be a whole number >= 0 and phases a whole number >= 2")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(
            f"window {t_start:.9g} to {t_stop:.9g} s lies outside the data"
            f" ({time[0]:.9g} to {time[-1]:.9g} s)")
    if len(bits) == 0 or not all(bit in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    bits = np.asarray(bits, dtype=int)
    max_lag_ui, phases = int(max_lag_ui), int(phases)

    # SAMPLING GRID
    # Row j, column p samples t_first + (j + p/phases)*ui, which under lag L is
    # bit j - L at phase p, so the waveform is interpolated once for every lag.
    first_row = math.floor((t_start - t_first) / ui) - 1
    last_row = math.ceil((t_stop - t_first) / ui) + 1
    rows = np.arange(first_row, last_row + 1)
    instants = t_first + (rows[:, None] + np.arange(phases)[None, :] / phases) * ui
    inside = (instants >= t_start) & (instants <= t_stop)
    samples = np.interp(instants, time, volts)

    # OPENING FOR EVERY LAG AND PHASE
    # One lag on each side of the search range is kept so that the width can
    # follow the eye across the end of the UI into the neighbouring lag.
    lags = np.arange(-1, max_lag_ui + 2)
    opening = np.empty((len(lags), phases))
    margin = np.empty((len(lags), phases))
    is_open = np.empty((len(lags), phases), dtype=bool)
    for index, lag in enumerate(lags):
        bit = rows - lag
        sent = np.full(len(rows), -1)
        valid = (bit >= 0) & (bit < len(bits))
        sent[valid] = bits[bit[valid]]
        ones = inside & (sent == 1)[:, None]
        zeros = inside & (sent == 0)[:, None]
        if min(ones.sum(axis=0).min(), zeros.sum(axis=0).min()) < MINIMUM_BITS:
            raise ValueError(
                f"window holds fewer than {MINIMUM_BITS} ones or zeros at lag {lag}")
        lowest_one = np.where(ones, samples, np.inf).min(axis=0)
        highest_zero = np.where(zeros, samples, -np.inf).max(axis=0)
        opening[index] = lowest_one - highest_zero
        margin[index] = np.minimum(lowest_one - threshold, threshold - highest_zero)
        is_open[index] = (lowest_one > threshold) & (highest_zero < threshold)

    # Lag and phase are read as one delay axis in steps of ui/phases, so that
    # a flat eye is centred even where it straddles two lags.
    delay_opening = opening.ravel()
    delay_open = is_open.ravel()
    searched = slice(phases, phases * (max_lag_ui + 2))

    # BEST SAMPLING POINT
    best = searched.start + int(np.argmax(delay_opening[searched]))
    height = delay_opening[best]
    flat = delay_opening >= height - PLATEAU_V
    left = right = best
    while left - 1 >= searched.start and flat[left - 1]:
        left -= 1
    while right + 1 < searched.stop and flat[right + 1]:
        right += 1
    centre = (left + right) // 2
    lag, phase = divmod(centre, phases)
    lag += int(lags[0])

    # WIDTH AT THE THRESHOLD
    # The run may cross into the next or previous lag, which is how the eye
    # wraps around the UI. Beyond one UI either side the bits are misaligned.
    span = delay_open[centre - phases: centre + phases + 1]
    width = min(_longest_run(span), phases) / phases

    # CENTRE OF THE OPEN INTERVAL
    # The largest opening can sit anywhere on a flat top, so the sampling point is
    # compared against the middle of the interval where the eye is open instead.
    interval = _open_interval(margin.ravel(), best, phases)
    open_centre = None if interval is None else sum(interval) / 2 / phases + int(lags[0])

    return Eye(height_v=float(height), width_ui=width, phase_ui=phase / phases, lag_ui=lag, centre_ui=open_centre)


def _open_interval(margin, best, phases):
    """Edges of the open run within one UI of the largest opening, in delay steps, or None.

    The run that holds the largest opening is taken, else the longest one nearby, and
    each edge is interpolated to where the margin crosses zero.
    """
    first, last = max(best - phases, 0), min(best + phases, len(margin) - 1)
    runs, start = [], None
    for index in range(first, last + 2):
        inside = index <= last and margin[index] > 0
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            runs.append((start, index - 1))
            start = None
    if not runs:
        return None
    holding = [run for run in runs if run[0] <= best <= run[1]]
    left, right = holding[0] if holding else max(runs, key=lambda run: run[1] - run[0])

    def crossing(inside, outside):
        return inside + margin[inside] / (margin[inside] - margin[outside]) * (outside - inside)

    left_edge = crossing(left, left - 1) if left > 0 else float(left)
    right_edge = crossing(right, right + 1) if right < len(margin) - 1 else float(right)
    return float(left_edge), float(right_edge)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.eye")
    parser.add_argument("file")
    parser.add_argument("vector", help="slicer input, for example v(xlane.xrx.in)")
    parser.add_argument("--ui", type=float, default=62.5e-12, help="seconds")
    parser.add_argument("--first", type=float, required=True,
                        help="time the first PRBS7 bit leaves the transmitter (s)")
    parser.add_argument("--threshold", type=float, required=True, help="volts")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F)
    parser.add_argument("--max-lag", type=int, default=24, help="UI")
    parser.add_argument("--phases", type=int, default=64)
    parser.add_argument("--stop-time", type=float)
    args = parser.parse_args(argv)

    try:
        waveform = load(args.file, [args.vector], args.stop_time)
        time = waveform["time"]
        count = max(0, math.ceil((time[-1] - args.first) / args.ui)) + 1
        eye = measure_eye(time, waveform[args.vector], args.ui, prbs7(count, args.seed),
                          args.first, args.threshold, args.window, args.max_lag, args.phases)
    except (WaveformError, ValueError) as error:
        sys.exit(f"model.eye: error: {error}")

    print(f"eye_height_mv = {eye.height_v * 1e3:.3f}")
    print(f"eye_width_ui = {eye.width_ui:.6g}")
    print(f"eye_phase_ui = {eye.phase_ui:.6g}")
    print(f"eye_lag_ui = {eye.lag_ui}")
    if eye.centre_ui is not None:
        print(f"eye_centre_ui = {eye.centre_ui:.6g}")


if __name__ == "__main__":
    main()
