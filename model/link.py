import math
import operator

import numpy as np

from model.pda import aggressor_pulses, pattern_crossing_ui, sampling_phase, victim_edges, victim_kernels

GROUP = 8  # serial bits a call
REFERENCE_TRIM_CENTRE = 16
ODD_SLICER = np.array([True, False] * (GROUP // 2))  # q[0], q[2], q[4], q[6]
EVEN_SLICER = ~ODD_SLICER


class LaneModel:
    """One received bit of the slice, a group of eight serial bits a call.

    Each call to step pushes the next eight bits of the victim and of both
    neighbours and returns the eight decisions of the group pushed exactly
    two calls before (lag_groups = 2, 16 UI), whatever the codes. The first
    two calls return decisions on the idle line, which holds zeros. The
    neighbours' bits leave on the same ck8 edges as the victim's.

    The sampling instant of each slicer is folded onto the data eye, so bit n
    is sampled at data_crossing_s + (n + phase)*ui_s with the phase in the UI
    that starts at the crossing of the PRBS7 pattern's edges. A deskew code
    that moves the instant past the end of the eye therefore wraps to the start
    of the same bit's eye, where the transistor receiver would slip a bit. The
    codes, calibrate and the offsets act on the group that the call returns.

    The victim's edges enter as the isolated-1 pulse on each bit and the pair
    pulse on each bit that follows a 1 (model.pda.victim_kernels), which sum
    to one edge response at every transition. Jitter moves every cursor along
    the local slope of its pulse (first order), to keep a call at a few tens of microseconds. Crosstalk on the
    forwarded clock is not modelled here but in the budget's timing margin.

    With reference_tau_s above zero the reference trim reaches the threshold through
    rx_reference's filter, one step of the filter a group, starting settled at the first
    code it is given. Replays always take the trim as settled.
    """

    lag_groups = 2

    def __init__(self, parameters, seed, *, offset_even_v=0.0, offset_odd_v=0.0,
                 clock_shift_s=0.0, reference_error_v=0.0,
                 noise_v=1e-3, jitter_s=0.4e-12, reference_tau_s=0.0):
        parameters.validate()
        settings = {"offset_even_v": offset_even_v, "offset_odd_v": offset_odd_v,
                    "clock_shift_s": clock_shift_s, "reference_error_v": reference_error_v,
                    "noise_v": noise_v, "jitter_s": jitter_s, "reference_tau_s": reference_tau_s}
        for name, value in settings.items():
            if not math.isfinite(value):
                raise ValueError(f"LaneModel: {name} must be finite, got {value}")
        if noise_v < 0 or jitter_s < 0 or reference_tau_s < 0:
            raise ValueError("LaneModel: noise_v, jitter_s and reference_tau_s must not be negative")

        self.parameters = parameters
        self.offset_even_v = float(offset_even_v)
        self.offset_odd_v = float(offset_odd_v)
        self.clock_shift_s = float(clock_shift_s)
        self.reference_error_v = float(reference_error_v)
        self.noise_v = float(noise_v)
        self.jitter_s = float(jitter_s)
        self._rng = np.random.default_rng(seed)
        self._trim_offset_v = np.asarray(parameters.trim_offset_v, dtype=float)
        self._reference_trim_v = np.asarray(parameters.reference_trim_v, dtype=float)
        self.reference_tau_s = float(reference_tau_s)
        # fraction of the remaining step left after one group
        self._reference_decay = (math.exp(-GROUP * parameters.ui_s / self.reference_tau_s)
                                 if self.reference_tau_s > 0 else 0.0)
        self._reference_now_v = np.full(1, np.nan)  # trim part of the threshold, unset until the first call

        # CURSOR RANGE OVER EVERY PHASE
        pulse, pair = victim_kernels(*victim_edges(parameters), parameters.ui_s)
        self._pulses = (pulse, *aggressor_pulses(parameters), pair)
        ui, crossing = parameters.ui_s, parameters.data_crossing_s
        first = min(math.floor((pulse.start_s - crossing - ui) / ui) for pulse in self._pulses)
        self._crossing_ui = pattern_crossing_ui(parameters)
        last = max(math.ceil((pulse.end_s - crossing) / ui - self._crossing_ui) for pulse in self._pulses)
        reach = self.lag_groups * GROUP
        if -first > reach:
            raise ValueError(
                f"LaneModel: the pulses start {-first} UI before the data crossing,"
                f" more than the pipeline's {reach} UI")
        self._cursor_index = np.arange(first, last + 1)

        # HISTORY
        # Column i of the history holds serial bit (newest - length + 1 + i) of
        # the victim, line 1 and line 3. The gather table picks bit n - k of each
        # for position j of the returned group, and bit n - k - 1 of the victim
        # for its pair term, flattened to one row per position.
        length = GROUP * (self.lag_groups + 1) + max(last, 0) + 1
        self._history = np.zeros((3, length))
        position = np.arange(GROUP)[:, None] - self._cursor_index[None, :]
        position = length - GROUP * (self.lag_groups + 1) + position
        self._gather = np.concatenate([line * length + position for line in range(3)], axis=1)
        self._older = position - 1

        self._cursors = {}

    def phase_ui(self, slicer, deskew):
        return sampling_phase(self.parameters, slicer, deskew, self.clock_shift_s, self._crossing_ui)

    def _cursor_table(self, deskew):
        # cursors and their slopes, one row of all three pulses per position
        table = self._cursors.get(deskew)
        if table is not None:
            return table

        count = len(self._cursor_index)
        table = np.empty((2, GROUP, 4 * count))
        ui = self.parameters.ui_s
        for slicer, rows in (("odd", ODD_SLICER), ("even", EVEN_SLICER)):
            instant = self.parameters.data_crossing_s + self.phase_ui(slicer, deskew) * ui
            times = instant + self._cursor_index * ui
            for line, pulse in enumerate(self._pulses):
                sign = -1.0 if line == 3 else 1.0  # the pair pulse is taken off
                columns = slice(line * count, (line + 1) * count)
                table[0, rows, columns] = sign * pulse.at(times)
                table[1, rows, columns] = sign * pulse.slope_at(times)
        self._cursors[deskew] = table
        return table

    def step(self, sent, aggressor_low, aggressor_high, *, deskew, trim_even, trim_odd,
             reference_trim, calibrate):
        deskew = _code(deskew, "deskew", len(self.parameters.sample_even_s))
        trim_even = _code(trim_even, "trim_even", len(self._trim_offset_v))
        trim_odd = _code(trim_odd, "trim_odd", len(self._trim_offset_v))
        reference_trim = _code(reference_trim, "reference_trim", len(self._reference_trim_v))

        # PUSH
        for name, bits in (("sent", sent), ("aggressor_low", aggressor_low),
                           ("aggressor_high", aggressor_high)):
            _check_bits(bits, name)
        history = self._history
        history[:, :-GROUP] = history[:, GROUP:]
        history[:, -GROUP:] = (sent, aggressor_low, aggressor_high)

        # Both draws are made on every call, so that the stream of random numbers
        # does not depend on calibrate.
        draws = self._rng.standard_normal(2 * GROUP)
        jitter = draws[:GROUP] * self.jitter_s
        noise = draws[GROUP:] * self.noise_v

        offset = np.empty(GROUP)
        offset[0::2] = self._trim_offset_v[trim_odd] + self.offset_odd_v
        offset[1::2] = self._trim_offset_v[trim_even] + self.offset_even_v
        reference_trim_v = self._filter_reference(self._reference_trim_v[reference_trim])
        if calibrate:
            decisions = noise - offset > 0
        else:
            bits = history.ravel()[self._gather]
            victim = bits[:, :len(self._cursor_index)]
            bits = np.concatenate([bits, victim * history[0][self._older]], axis=1)
            received, slope = np.einsum("ijk,jk->ij", self._cursor_table(deskew), bits)
            received += self.parameters.zero_v + jitter * slope
            threshold = (self.parameters.reference_v + self.reference_error_v
                         + reference_trim_v
                         + offset)
            decisions = received + noise - threshold > 0
        return decisions.astype(int).tolist()

    def _filter_reference(self, target_v):
        now = self._reference_now_v
        if np.isnan(now[0]):
            now[0] = target_v
        else:
            now[0] = target_v + (now[0] - target_v) * self._reference_decay
        return now[0]


    @staticmethod
    def step_all(models, sent, aggressor_low, aggressor_high, codes):
        """step on every model at once, each with its own groups and codes (a dict of step's codes).

        Returns an array of the decisions that each model's own step would return (a row a
        model), from the same random draws. The
        models must share one parameter set, and their histories are moved into one array
        that stays shared until another list of models is stepped.
        """
        bank = getattr(models[0], "_bank", None)
        if bank is None or bank.models != tuple(models):
            bank = _Bank(models)
        return bank.step(sent, aggressor_low, aggressor_high, codes)

    def replay(self, sent, aggressor_low, aggressor_high, *, deskew, trim_even, trim_odd, reference_trim):
        """Decisions of a new noise-free model stepped through whole streams at fixed codes.

        The streams hold one group of eight bits a row. Row i of the result is what the
        i-th call to step would return, so the first lag_groups rows are the idle line's.
        """
        return self.replay_bits(self.replay_lines(sent, aggressor_low, aggressor_high), deskew=deskew,
                                trim_even=trim_even, trim_odd=trim_odd, reference_trim=reference_trim)

    def replay_lines(self, sent, aggressor_low, aggressor_high):
        """The bits that every position of a replay weighs, which do not depend on the codes."""
        if self.noise_v or self.jitter_s:
            raise ValueError("LaneModel: replay is noise-free, so noise_v and jitter_s must be 0")
        lines = np.array([sent, aggressor_low, aggressor_high], dtype=float)
        if lines.ndim != 3 or lines.shape[2] != GROUP or not np.isin(lines, (0.0, 1.0)).all():
            raise ValueError(f"LaneModel: replay takes rows of {GROUP} bits, each 0 or 1")

        # Bit n of a line sits at column n + length of a stream that starts on the idle history.
        groups = lines.shape[1]
        length = self._history.shape[1]
        streams = np.concatenate([np.zeros((3, length)), lines.reshape(3, -1)], axis=1)
        position = (length + GROUP * (np.arange(groups)[:, None, None] - self.lag_groups)
                    + np.arange(GROUP)[None, :, None] - self._cursor_index[None, None, :])
        victim = streams[0][position]
        return np.concatenate([victim, streams[1][position], streams[2][position],
                               victim * streams[0][position - 1]], axis=2)

    def replay_bits(self, bits, *, deskew, trim_even, trim_odd, reference_trim):
        """Decisions of a replay at fixed codes, from the bits of replay_lines."""
        deskew = _code(deskew, "deskew", len(self.parameters.sample_even_s))
        trim_even = _code(trim_even, "trim_even", len(self._trim_offset_v))
        trim_odd = _code(trim_odd, "trim_odd", len(self._trim_offset_v))
        reference_trim = _code(reference_trim, "reference_trim", len(self._reference_trim_v))
        offset = np.empty(GROUP)
        offset[0::2] = self._trim_offset_v[trim_odd] + self.offset_odd_v
        offset[1::2] = self._trim_offset_v[trim_even] + self.offset_even_v
        received = np.einsum("jk,ijk->ij", self._cursor_table(deskew)[0], bits) + self.parameters.zero_v
        threshold = (self.parameters.reference_v + self.reference_error_v
                     + self._reference_trim_v[reference_trim] + offset)
        return (received - threshold > 0).astype(int)


class _Bank:
    """Lane models on one parameter set, stepped together."""

    CODE_NAMES = ("deskew", "trim_even", "trim_odd", "reference_trim", "calibrate")

    def __init__(self, models):
        first = models[0]
        if any(model.parameters is not first.parameters for model in models):
            raise ValueError("LaneModel: models stepped together must share one parameter set")
        self.models = tuple(models)
        self.history = np.stack([model._history for model in models])
        for index, model in enumerate(models):
            model._history = self.history[index]
            model._bank = self
        self.count = len(first._cursor_index)
        self.limits = np.array([len(first.parameters.sample_even_s), len(first._trim_offset_v),
                                len(first._trim_offset_v), len(first._reference_trim_v), 2])

        # One gather for the three lines and the victim's older bit, whose columns then
        # take the pair product in place. Rows are ordered odd slicer first (positions 0, 2,
        # 4, 6), then even, so that each slicer's four positions meet its one kernel.
        self.order = np.concatenate([np.flatnonzero(ODD_SLICER), np.flatnonzero(EVEN_SLICER)])
        gather = np.concatenate([first._gather, first._older], axis=1)[self.order]
        # one flat index over every model's history, so that the gathered bits come out contiguous
        self.gather = np.arange(len(models))[:, None, None] * self.history[0].size + gather[None]
        self.deskew = None
        self.kernels = None
        self.noise_v = np.array([model.noise_v for model in models])[:, None]
        self.jitter_s = np.array([model.jitter_s for model in models])[:, None]
        self.offset_even_v = np.array([model.offset_even_v for model in models])
        self.offset_odd_v = np.array([model.offset_odd_v for model in models])
        self.reference_v = first.parameters.reference_v + np.array([model.reference_error_v for model in models])
        # each model's filter state, shared with the model as its history is
        self.reference_now_v = np.concatenate([model._reference_now_v for model in models])
        for index, model in enumerate(models):
            model._reference_now_v = self.reference_now_v[index:index + 1]
        self.reference_decay = np.array([model._reference_decay for model in models])

    def step(self, sent, aggressor_low, aggressor_high, codes):
        """Decisions of every model, a row a model, or for groups of rows (groups, models, bits),
        which are pushed one after another under the same codes."""
        models = self.models
        first = models[0]
        table = np.array([[code[name] for name in self.CODE_NAMES] for code in codes])
        if table.shape != (len(models), len(self.CODE_NAMES)) or (table < 0).any() or (table >= self.limits).any():
            bad = next(name for column, name in enumerate(self.CODE_NAMES)
                       if (table[:, column] < 0).any() or (table[:, column] >= self.limits[column]).any())
            raise ValueError(f"LaneModel: {bad} must lie in 0 to {self.limits[self.CODE_NAMES.index(bad)] - 1},"
                             f" got {table[:, self.CODE_NAMES.index(bad)].tolist()}")
        deskew, trim_even, trim_odd, reference_trim, calibrate = table.T

        pushed = np.array([sent, aggressor_low, aggressor_high], dtype=float)
        single = pushed.ndim == 3
        if single:
            pushed = pushed[:, None]
        if pushed.shape[2:] != (len(models), GROUP) or (pushed * (pushed - 1)).any():
            raise ValueError(f"LaneModel: every model must be given three groups of {GROUP} bits, each 0 or 1")
        count = pushed.shape[1]

        # Each model draws for its groups in turn, as from one call a group.
        draws = np.empty((len(models), count, 2 * GROUP))
        for index, model in enumerate(models):
            model._rng.standard_normal(out=draws[index])
        noise = draws[:, :, GROUP:].transpose(1, 0, 2) * self.noise_v

        offset = np.empty((len(models), GROUP))
        offset[:, 0::2] = (first._trim_offset_v[trim_odd] + self.offset_odd_v)[:, None]
        offset[:, 1::2] = (first._trim_offset_v[trim_even] + self.offset_even_v)[:, None]

        # REFERENCE FILTER, a step a group
        target = first._reference_trim_v[reference_trim]
        now = self.reference_now_v
        now[:] = np.where(np.isnan(now), target, now)
        reference_trim_v = np.empty((count, len(models)))
        for group in range(count):
            now += (target - now) * (1.0 - self.reference_decay)
            reference_trim_v[group] = now

        # PUSH AND GATHER, a group at a time
        history = self.history
        cursors = self.count
        bits = np.empty((len(models), 2, count, GROUP // 2, 4 * cursors))
        for group in range(count):
            history[:, :, :-GROUP] = history[:, :, GROUP:]
            history[:, :, -GROUP:] = pushed[:, group].transpose(1, 0, 2)
            bits[:, :, group] = history.ravel()[self.gather].reshape(len(models), 2, GROUP // 2, -1)
        if calibrate.all():
            decisions = noise - offset > 0
        else:
            key = deskew.tobytes()
            if key != self.deskew:
                # a kernel of cursors and slopes for each model and slicer
                self.kernels = np.ascontiguousarray(np.stack(
                    [model._cursor_table(code)[:, [0, 1]].transpose(1, 2, 0) for model, code in zip(models, deskew)]))
                self.deskew = key
            bits[..., 3 * cursors:] *= bits[..., :cursors]
            # batches of three dimensions, which numpy multiplies far faster than four
            ordered = np.matmul(bits.reshape(2 * len(models), count * GROUP // 2, -1),
                                self.kernels.reshape(2 * len(models), -1, 2))
            products = np.empty((count, len(models), GROUP, 2))
            products[:, :, self.order] = ordered.reshape(len(models), 2, count, GROUP // 2, 2).transpose(
                2, 0, 1, 3, 4).reshape(count, len(models), GROUP, 2)
            jitter = draws[:, :, :GROUP].transpose(1, 0, 2) * self.jitter_s
            received = products[..., 0] + (first.parameters.zero_v + jitter * products[..., 1])
            threshold = (self.reference_v + reference_trim_v)[..., None] + offset
            decisions = received + noise - threshold > 0
            if calibrate.any():
                decisions = np.where(calibrate[:, None] != 0, noise - offset > 0, decisions)
        decisions = decisions.astype(int)
        return decisions[0] if single else decisions


def _code(value, name, count):
    try:
        code = operator.index(value)
    except TypeError:
        raise ValueError(f"LaneModel: {name} must be a whole number, got {value!r}") from None
    if not 0 <= code < count:
        raise ValueError(f"LaneModel: {name} must lie in 0 to {count - 1}, got {code}")
    return code


def _check_bits(values, name):
    if len(values) != GROUP:
        raise ValueError(f"LaneModel: {name} must hold {GROUP} bits, got {len(values)}")
    for bit in values:
        if bit != 0 and bit != 1:
            raise ValueError(f"LaneModel: {name} holds {bit!r}, not 0 or 1")
