import argparse
import hashlib
import math
import operator
import sys
from dataclasses import dataclass

import numpy as np
from scipy import special

from model.bits import prbs7
from model.parameters import Parameters, edge_settling_error_pct

Q_1E15 = 7.94
NOISE_V = 1e-3  # rms at the slicer
JITTER_S = 0.4e-12  # rms, data against clock
SCAN_UI = (-0.5, 1.5)  # phases scanned around the data crossing
SLICERS = ("even", "odd")
PATTERN_BITS = 127  # PRBS7, whose crossings set the fold of the sampling phase
CROSSING_GRID_S = 1e-12  # between the samples that locate a crossing
POSITION_TOLERANCE = 1e-6  # of a sample step
KERNEL_TOLERANCE = 1e-4  # of the step between the steady levels


@dataclass(frozen=True)
class Pulse:
    start_s: float
    step_s: float
    volts: np.ndarray

    def __post_init__(self):
        try:
            volts = np.asarray(self.volts, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("pulse must be a list of numbers") from None
        if volts.ndim != 1 or len(volts) == 0:
            raise ValueError("pulse is empty")
        if not np.all(np.isfinite(volts)):
            raise ValueError("pulse holds a non-finite sample")
        if not (math.isfinite(self.start_s) and math.isfinite(self.step_s) and self.step_s > 0):
            raise ValueError("pulse start must be finite and its step positive")
        object.__setattr__(self, "volts", volts)
        object.__setattr__(self, "_index", np.arange(len(volts), dtype=float))

    @property
    def end_s(self):
        return self.start_s + (len(self.volts) - 1) * self.step_s

    def at(self, times):
        position = (np.asarray(times, dtype=float) - self.start_s) / self.step_s
        return np.interp(position, self._index, self.volts, left=0.0, right=0.0)

    def slope_at(self, times):
        half = self.step_s / 2
        return (self.at(np.asarray(times) + half) - self.at(np.asarray(times) - half)) / self.step_s


@dataclass(frozen=True)
class Edge:
    """Response to one transition, zero before its samples.

    After the last sample it moves to end_v along an exponential of time
    constant tail_s, or steps there when tail_s is 0.
    """
    start_s: float
    step_s: float
    volts: np.ndarray
    end_v: float
    tail_s: float = 0.0

    def __post_init__(self):
        pulse = Pulse(self.start_s, self.step_s, self.volts)
        if not math.isfinite(self.end_v):
            raise ValueError("edge end value must be finite")
        if not (math.isfinite(self.tail_s) and self.tail_s >= 0):
            raise ValueError("edge tail must be finite and not negative")
        object.__setattr__(self, "volts", pulse.volts)
        object.__setattr__(self, "_index", np.arange(len(pulse.volts), dtype=float))

    @property
    def end_s(self):
        return self.start_s + (len(self.volts) - 1) * self.step_s

    def at(self, times):
        # Rounding would otherwise move an instant that falls on the last sample
        # onto the end value, a jump wherever the response has not settled.
        position = (np.asarray(times, dtype=float) - self.start_s) / self.step_s
        values = np.interp(position, self._index, self.volts)
        values = np.where(position < -POSITION_TOLERANCE, 0.0, values)
        beyond = np.maximum(position - self._index[-1], 0.0) * self.step_s
        tail = self.end_v
        if self.tail_s > 0:
            tail = self.end_v + (self.volts[-1] - self.end_v) * np.exp(-beyond / self.tail_s)
        return np.where(position > self._index[-1] + POSITION_TOLERANCE, tail, values)

    def settled_s(self, tolerance_v):
        """Time after which the response stays within tolerance_v of end_v."""
        if self.tail_s == 0:
            return self.end_s
        ratio = abs(self.volts[-1] - self.end_v) / tolerance_v
        return self.end_s + self.tail_s * math.log(max(ratio, 1.0))


# EDGES AND PULSES OF A PARAMETER SET

def victim_edges(parameters):
    step = parameters.one_v - parameters.zero_v
    return (Edge(parameters.edge_start_s, parameters.step_s, parameters.rise_v, step, parameters.rise_tail_s),
            Edge(parameters.edge_start_s, parameters.step_s, parameters.fall_v, -step, parameters.fall_tail_s))


def victim_kernels(rise, fall, ui_s):
    """The edges rewritten as two pulses of finite length, (pulse, pair).

    With r and f the edge responses, a transition sum over bits b_n equals
    sum b_n*p(t - n*ui) - sum b_n*b_(n-1)*q(t - n*ui), where p(t) = r(t) + f(t - ui)
    is the isolated 1 and q = r + f. q is zero for a linear line (f = -r).
    Both are cut where they stay within KERNEL_TOLERANCE of zero, once every
    tail has come that close to its step.
    """
    if rise.step_s != fall.step_s:
        raise ValueError("the two edges must share one sample step")
    step = rise.step_s
    start = min(rise.start_s, fall.start_s)
    tolerance = KERNEL_TOLERANCE * abs(rise.end_v)
    end = max(rise.settled_s(tolerance), fall.settled_s(tolerance) + ui_s)
    times = start + np.arange(math.ceil((end - start) / step) + 2) * step
    pulse = rise.at(times) + fall.at(times - ui_s)
    pair = rise.at(times) + fall.at(times)
    above = np.flatnonzero(np.maximum(np.abs(pulse), np.abs(pair)) >= tolerance)
    count = min(len(times), (above[-1] if len(above) else 0) + 2)
    return Pulse(start, step, pulse[:count]), Pulse(start, step, pair[:count])


def victim_pulse(parameters):
    return victim_kernels(*victim_edges(parameters), parameters.ui_s)[0]


def aggressor_pulses(parameters):
    return (Pulse(parameters.aggressor_start_s, parameters.step_s, parameters.aggressor_low_v),
            Pulse(parameters.aggressor_start_s, parameters.step_s, parameters.aggressor_high_v))


def clock_aggressor_pulse(parameters):
    return Pulse(parameters.clock_aggressor_start_s, parameters.step_s,
                 parameters.clock_aggressor_v)


def pattern_crossing_ui(parameters):
    """Median mid-level crossing of the victim's transitions in PRBS7, in UI after the data crossing.

    An edge that follows a short run starts short of its steady level, so the pattern's
    edges cross the mid-level a few ps before the isolated rising edge does.
    """
    # The model asks for the same set's crossing at every code, so each set's is kept by its content.
    key = hashlib.sha1(repr([getattr(parameters, name) for name in CROSSING_FIELDS]).encode()).hexdigest()
    if key not in _pattern_crossings:
        _pattern_crossings[key] = _pattern_crossing_ui(parameters)
    return _pattern_crossings[key]


CROSSING_FIELDS = ("ui_s", "step_s", "zero_v", "one_v", "edge_start_s", "rise_v", "fall_v", "rise_tail_s",
                   "fall_tail_s", "data_crossing_s")
_pattern_crossings = {}


def _pattern_crossing_ui(parameters):
    rise, fall = victim_edges(parameters)
    ui = parameters.ui_s
    bits = np.tile(prbs7(PATTERN_BITS), 3)
    change = np.diff(np.append(0, bits))
    grid = CROSSING_GRID_S
    times = parameters.data_crossing_s + np.arange(PATTERN_BITS * ui, 2 * PATTERN_BITS * ui, grid)
    volts = np.full(len(times), -0.5 * rise.end_v)
    for edge, transitions in ((rise, change > 0), (fall, change < 0)):
        for n in np.flatnonzero(transitions):
            volts += edge.at(times - n * ui)

    above = volts > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    instants = times[index] - volts[index] * grid / (volts[index + 1] - volts[index])
    if len(instants) == 0:
        raise ValueError("the victim never crosses its mid-level in PRBS7")
    offsets = (instants - parameters.data_crossing_s) / ui
    return float(np.median(offsets - np.round(offsets)))


def sampling_phase(parameters, slicer, code, clock_shift_s=0.0, crossing_ui=None):
    """Sampling instant of one slicer in UI after the data crossing.

    The phase is folded onto one UI that starts at the pattern's crossing
    (pattern_crossing_ui, which a caller may pass in), where the eye is closed and
    a slicer reads about half the bits wrong whichever bit it is counted against.
    """
    if slicer not in SLICERS:
        raise ValueError(f"slicer must be 'even' or 'odd', got {slicer!r}")
    table = parameters.sample_even_s if slicer == "even" else parameters.sample_odd_s
    try:
        code = operator.index(code)
    except TypeError:
        raise ValueError(f"deskew code must be a whole number, got {code!r}") from None
    if not 0 <= code < len(table):
        raise ValueError(f"deskew code must lie in 0 to {len(table) - 1}, got {code}")
    if crossing_ui is None:
        crossing_ui = pattern_crossing_ui(parameters)
    instant = table[code] + clock_shift_s
    return ((instant - parameters.data_crossing_s) / parameters.ui_s - crossing_ui) % 1.0 + crossing_ui


# CURSORS

def cursors(pulse, time_s, ui_s):
    """Indices k and cursors pulse(time_s + k*ui_s) for every k that reaches the pulse.

    k = 0 is the main cursor of the bit sampled at time_s, and negative k are
    the pre-cursors (later bits).
    """
    first = min(math.floor((pulse.start_s - time_s) / ui_s), 0)
    last = max(math.ceil((pulse.end_s - time_s) / ui_s), 0)
    index = np.arange(first, last + 1)
    return index, pulse.at(time_s + index * ui_s)


def victim_cursors(parameters, phase_ui):
    """Victim cursors for a bit sampled phase_ui after its data crossing."""
    time_s = parameters.data_crossing_s + phase_ui * parameters.ui_s
    return cursors(victim_pulse(parameters), time_s, parameters.ui_s)


def worst_levels(pulse_cursors, pair_cursors, index):
    """Lowest one and highest zero over every bit pattern, from the zero level.

    Cursor k acts on bit n - k (b_k) and pair cursor k on b_k*b_(k+1), so each
    pair term couples a bit with its older neighbour. The worst pattern is found by a
    two-state dynamic programme along the bits, oldest first, with b_0 held at 1
    for the lowest one and at 0 for the highest zero. Without pair cursors it
    reduces to taking every other cursor by its sign. The cursors may be 2-D,
    one row per sampling instant.
    """
    pulse_cursors = np.atleast_2d(np.asarray(pulse_cursors, dtype=float))
    pair_cursors = np.atleast_2d(np.asarray(pair_cursors, dtype=float))
    index = np.asarray(index)
    if pulse_cursors.shape != pair_cursors.shape or pulse_cursors.shape[1] != len(index):
        raise ValueError("pulse and pair cursors must match the cursor index")
    if np.count_nonzero(index == 0) != 1 or np.any(np.diff(index) != 1):
        raise ValueError("the cursor index must be consecutive and hold the main cursor")

    results = []
    for choose, main_bit in ((np.minimum, 1), (np.maximum, 0)):
        # best[b] over the older bits, given the bit at the column in hand is b
        older = np.zeros((2, len(pulse_cursors)))  # bit beyond the oldest cursor, free
        for column in range(len(index) - 1, -1, -1):
            p, q = pulse_cursors[:, column], pair_cursors[:, column]
            zero = choose(older[0], older[1])
            one = p + choose(older[0], older[1] + q)
            best = np.array([zero, one])
            if index[column] == 0:
                best[1 - main_bit] = np.inf if choose is np.minimum else -np.inf
            older = best
        results.append(choose(best[0], best[1]))
    return results[0], results[1]


def worst_crosstalk(pulse, ui_s):
    """Fall and rise that one aggressor adds to the eye at its worst alignment.

    The alignment taken is the one with the largest sum of cursor magnitudes.
    With a pulse that is linear between samples that sum peaks where a cursor
    falls on a sample, so only those alignments are tried. Returns (fall_v,
    rise_v): the pull-down on the upper eye and the push-up on the lower eye,
    both positive.
    """
    table = _alignments(pulse, ui_s)
    worst = int(np.argmax(np.abs(table).sum(axis=1)))
    return float(-np.minimum(table[worst], 0).sum()), float(np.maximum(table[worst], 0).sum())


def worst_pulls(pulse, ui_s):
    """Largest pull-down and largest push-up of one aggressor, each at its own worst alignment.

    Both are positive. Within a stretch where every cursor moves linearly the sum of one
    sign is convex in the alignment, so here too only sample alignments are tried.
    """
    table = _alignments(pulse, ui_s)
    return float(-np.minimum(table, 0).sum(axis=1).min()), float(np.maximum(table, 0).sum(axis=1).max())


def _alignments(pulse, ui_s):
    # one row of cursors for every alignment that puts a cursor on a sample
    offsets = np.unique((pulse.start_s + np.arange(len(pulse.volts)) * pulse.step_s) % ui_s)
    first = math.floor((pulse.start_s - ui_s) / ui_s)
    last = math.ceil(pulse.end_s / ui_s)
    index = np.arange(first, last + 1)
    return pulse.at(offsets[:, None] + index[None, :] * ui_s)


def _crosstalk(aggressors, ui_s):
    # each aggressor at its own worst alignment
    worst = [worst_crosstalk(aggressor, ui_s) for aggressor in aggressors]
    return sum(fall for fall, _ in worst), sum(rise for _, rise in worst)


# PEAK DISTORTION

@dataclass(frozen=True)
class Opening:
    top_v: float  # lowest one, from the zero level
    bottom_v: float  # highest zero, from the zero level

    @property
    def height_v(self):
        return self.top_v - self.bottom_v


def eye_at(edges, aggressors, time_s, ui_s):
    """Worst-case eye of the bit sampled at time_s (from its launch), edges = (rise, fall)."""
    pulse, pair = victim_kernels(*edges, ui_s)
    index, pulse_values = _kernel_cursors(pulse, time_s, ui_s)
    pair_values = pair.at(time_s + index * ui_s)
    lowest_one, highest_zero = worst_levels(pulse_values, -pair_values, index)
    fall, rise = _crosstalk(aggressors, ui_s)
    return Opening(float(lowest_one[0]) - fall, float(highest_zero[0]) + rise)


def eye_height(edges, aggressors, time_s, ui_s):
    return eye_at(edges, aggressors, time_s, ui_s).height_v


def _kernel_cursors(pulse, time_s, ui_s):
    # one spare cursor on the old side, so the oldest pair term meets a free bit
    index, _ = cursors(pulse, time_s, ui_s)
    index = np.arange(index[0], index[-1] + 2)
    return index, pulse.at(time_s + index * ui_s)


@dataclass(frozen=True)
class EyeScan:
    phase_ui: np.ndarray  # from the data crossing
    top_v: np.ndarray  # lowest one, absolute
    bottom_v: np.ndarray  # highest zero, absolute

    @property
    def height_v(self):
        return self.top_v - self.bottom_v


def eye_scan(parameters, phases_ui=None):
    """Worst-case eye against phase, on the victim's sample grid unless phases are given."""
    parameters.validate()
    victim, pair = victim_kernels(*victim_edges(parameters), parameters.ui_s)
    aggressors = aggressor_pulses(parameters)
    ui, crossing = parameters.ui_s, parameters.data_crossing_s
    if phases_ui is None:
        # phases that put the main cursor on a victim sample
        lowest = crossing + SCAN_UI[0] * ui
        first = math.ceil((lowest - victim.start_s) / victim.step_s)
        count = math.floor((SCAN_UI[1] - SCAN_UI[0]) * ui / victim.step_s) + 1
        times = victim.start_s + (first + np.arange(count)) * victim.step_s
        phases_ui = (times - crossing) / ui
    phases_ui = np.asarray(phases_ui, dtype=float)
    if phases_ui.ndim != 1 or len(phases_ui) < 2 or np.any(np.diff(phases_ui) <= 0):
        raise ValueError("phases must be an increasing list of at least 2 values")

    fall, rise = _crosstalk(aggressors, ui)
    times = crossing + phases_ui * ui
    first = min(math.floor((victim.start_s - times[-1]) / ui), 0)
    last = max(math.ceil((victim.end_s - times[0]) / ui), 0) + 1
    index = np.arange(first, last + 1)
    instants = times[:, None] + index[None, :] * ui
    lowest_one, highest_zero = worst_levels(victim.at(instants), -pair.at(instants), index)
    top = parameters.zero_v + lowest_one - fall
    bottom = parameters.zero_v + highest_zero + rise
    return EyeScan(phases_ui, top, bottom)


def _open_interval(phases, margin):
    """Edges of the open run of margin > 0 around its largest value, interpolated.

    A closed eye gives both edges at the phase of the largest margin.
    """
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        return float(phases[best]), float(phases[best])
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < len(margin) - 1 and margin[right + 1] > 0:
        right += 1

    def crossing(inside, outside):
        fraction = margin[inside] / (margin[inside] - margin[outside])
        return phases[inside] + fraction * (phases[outside] - phases[inside])

    left_edge = phases[left] if left == 0 else crossing(left, left - 1)
    right_edge = phases[right] if right == len(margin) - 1 else crossing(right, right + 1)
    return float(left_edge), float(right_edge)


def eye_width(scan, threshold_v):
    """Width in UI of the worst-case eye at the threshold."""
    margin = np.minimum(scan.top_v - threshold_v, threshold_v - scan.bottom_v)
    left, right = _open_interval(scan.phase_ui, margin)
    return right - left


# 1E-15 CONTOUR

@dataclass(frozen=True)
class Contour:
    left_ui: float  # phases from the data crossing, right < left when closed
    right_ui: float
    height_v: float  # largest vertical opening

    @property
    def width_ui(self):
        return max(self.right_ui - self.left_ui, 0.0)

    @property
    def centre_ui(self):
        return (self.left_ui + self.right_ui) / 2


def contour(parameters, threshold_v=None, noise_v=NOISE_V, jitter_s=JITTER_S, q=Q_1E15):
    """The 1e-15 contour of the worst-case eye.

    Noise takes q*noise_v from each side of the threshold, so the height falls
    by 2*q*noise_v. Jitter then takes q*jitter_s from each edge.
    """
    for name, value in (("noise_v", noise_v), ("jitter_s", jitter_s), ("q", q)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative, got {value}")
    scan = eye_scan(parameters)
    threshold_v = parameters.reference_v if threshold_v is None else threshold_v
    vertical = q * noise_v
    margin = np.minimum(scan.top_v - threshold_v - vertical, threshold_v - scan.bottom_v - vertical)
    left, right = _open_interval(scan.phase_ui, margin)
    horizontal = q * jitter_s / parameters.ui_s
    height = float(np.max(scan.height_v)) - 2 * vertical
    return Contour(left + horizontal, right - horizontal, height)


def bathtub(parameters, phases_ui, threshold_v=None, noise_v=NOISE_V, jitter_s=JITTER_S):
    """Estimated error rate of the worst-case pattern against sampling phase.

    At each phase the nearer of the lowest one and the highest zero meets Gaussian
    noise of noise_v rms at the threshold, and Gaussian jitter of jitter_s rms then
    spreads the sampling phase. Its 1e-15 crossings lie near the contour's edges.
    """
    if not (math.isfinite(noise_v) and noise_v > 0):
        raise ValueError(f"noise_v must be finite and positive, got {noise_v}")
    if not (math.isfinite(jitter_s) and jitter_s >= 0):
        raise ValueError(f"jitter_s must be finite and not negative, got {jitter_s}")
    phases_ui = np.asarray(phases_ui, dtype=float)
    threshold_v = parameters.reference_v if threshold_v is None else threshold_v
    sigma_ui = jitter_s / parameters.ui_s

    # each phase averaged over its jitter, eight sigma each way
    offsets = np.linspace(-8, 8, 161) if sigma_ui > 0 else np.zeros(1)
    weights = np.exp(-offsets ** 2 / 2)
    weights /= weights.sum()
    grid = (phases_ui[:, None] + offsets[None, :] * sigma_ui).ravel()
    unique, where = np.unique(grid, return_inverse=True)
    if len(unique) == 1:
        unique = np.append(unique, unique[0] + 1.0)  # the scan needs two phases
    scan = eye_scan(parameters, unique)
    margin = np.minimum(scan.top_v - threshold_v, threshold_v - scan.bottom_v)[where]
    rate = 0.5 * special.erfc(margin / (noise_v * math.sqrt(2)))
    return rate.reshape(len(phases_ui), len(offsets)) @ weights


def clock_crosstalk_s(parameters):
    """Spread of the sampling instant by crosstalk on the forwarded clock, both ways together."""
    fall, rise = worst_crosstalk(clock_aggressor_pulse(parameters), parameters.ui_s)
    return (fall + rise) / abs(parameters.clock_slope_v_per_s)


def clock_shifts_s(parameters, slicer):
    """Largest shifts (earlier, later) of one slicer's sampling instant by crosstalk on the clock.

    The even slicer samples after a rising crossing of the receive pair and the odd slicer
    after a falling one, so a push-up moves the even instant earlier and the odd one later.
    """
    if slicer not in SLICERS:
        raise ValueError(f"slicer must be 'even' or 'odd', got {slicer!r}")
    down, up = worst_pulls(clock_aggressor_pulse(parameters), parameters.ui_s)
    slope = abs(parameters.clock_slope_v_per_s)
    if slicer == "even":
        return up / slope, down / slope
    return down / slope, up / slope


def _folded(phase_ui, edges):
    return phase_ui + round(edges.centre_ui - phase_ui)


def timing_margin(parameters, phase_ui, slicer, edges=None, **contour_options):
    """Smaller distance in UI from a slicer's sampling phase to either edge of the 1e-15 contour.

    The distance to the early edge loses the clock crosstalk's largest shift earlier and
    the distance to the late edge its largest shift later. A phase outside the contour
    gives a negative margin.
    """
    if not math.isfinite(phase_ui):
        raise ValueError(f"phase must be finite, got {phase_ui}")
    edges = contour(parameters, **contour_options) if edges is None else edges
    early, late = clock_shifts_s(parameters, slicer)
    phase_ui = _folded(phase_ui, edges)
    return min(phase_ui - edges.left_ui - early / parameters.ui_s,
               edges.right_ui - phase_ui - late / parameters.ui_s)


# BUDGET

def budget(parameters, sampling_phase, slicer, noise_v=NOISE_V, jitter_s=JITTER_S):
    """Figures of the model bench for one route at one corner, at a slicer's trained phase in UI."""
    parameters.validate()
    edges = contour(parameters, noise_v=noise_v, jitter_s=jitter_s)
    scan = eye_scan(parameters)
    early, late = clock_shifts_s(parameters, slicer)
    return {
        "eye_height_mv": edges.height_v * 1e3,
        "eye_width_ui": edges.width_ui,
        "timing_margin_ui": timing_margin(parameters, sampling_phase, slicer, edges),
        "edge_settling_error_pct": edge_settling_error_pct(parameters),
        "pda_eye_height_mv": float(np.max(scan.height_v)) * 1e3,
        "pda_eye_width_ui": eye_width(scan, parameters.reference_v),
        "clock_crosstalk_ps": clock_crosstalk_s(parameters) * 1e12,
        "clock_shift_early_ps": early * 1e12,
        "clock_shift_late_ps": late * 1e12,
        "centring_error_ui": _folded(sampling_phase, edges) - edges.centre_ui,  # later than the centre when positive
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pda")
    parser.add_argument("parameters", help="parameter set of one route at one corner (JSON)")
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--phase", type=float, help="sampling phase, UI after the data crossing, the worse slicer counts")
    where.add_argument("--deskew", type=int, help="deskew code, the worse slicer counts")
    args = parser.parse_args(argv)

    try:
        parameters = Parameters.load(args.parameters)
        if args.phase is not None:
            phases = {slicer: args.phase for slicer in SLICERS}
        else:
            phases = {slicer: sampling_phase(parameters, slicer, args.deskew) for slicer in SLICERS}
        figures = min((budget(parameters, phase, slicer) for slicer, phase in phases.items()),
                      key=lambda result: result["timing_margin_ui"])
    except ValueError as error:
        sys.exit(f"model.pda: error: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
