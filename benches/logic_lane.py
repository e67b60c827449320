import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.bits import prbs

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lane.limits.toml"

LANES = 17
DATA_BITS = 16
SPARE = 16
GROUP = 8  # decisions a bit delivers on each ck2o rising edge
HALF_PERIOD_PS = 250  # ck2o high time
CK2O_PERIOD_PS = 500

# segment_fn, segments 7 down to 0, two bits a segment
SEGMENTS = {
    "long": 0b01_01_01_01_01_01_01_10,
    "short": 0b01_01_01_01_11_11_11_11,
}


def route_of(segment_fn):
    """Route whose segment functions the transmitting die drives, or None."""
    for route, functions in SEGMENTS.items():
        if segment_fn == functions:
            return route
    return None


# PACKED VECTORS

def unpack(value, count, width):
    mask = (1 << width) - 1
    return [(value >> (index * width)) & mask for index in range(count)]


def pack(fields, width):
    value = 0
    for index, field_value in enumerate(fields):
        if not 0 <= field_value < (1 << width):
            raise ValueError(f"field {index} is {field_value}, wider than {width} bits")
        value |= field_value << (index * width)
    return value


def group_bits(group):
    """Eight decisions of one group, index 0 first in time."""
    return GROUP_BITS[group]


def bits_group(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


GROUP_BITS = [[(group >> index) & 1 for index in range(GROUP)] for group in range(1 << GROUP)]
GROUP_TABLE = np.array(GROUP_BITS)
GROUP_WEIGHTS = 1 << np.arange(GROUP)


# CAPTURE MODEL

@dataclass(frozen=True)
class CaptureTiming:
    """rx_q of one bit changes clock_to_output_ps after its ck2o rises.

    A flop that samples it needs setup_ps before its clock edge and hold_ps after,
    so rx_q reads X from hold_ps before the change until setup_ps after it.
    """
    clock_to_output_ps: int = 55  # rx_demux2 at tt, behind its four capture-delay inverters
    setup_ps: int = 40
    hold_ps: int = 20

    def __post_init__(self):
        if min(self.clock_to_output_ps, self.setup_ps, self.hold_ps) < 0:
            raise ValueError("capture timing must not be negative")
        start, end = self.window()
        if start <= 0:
            raise ValueError("the unknown window must start after the ck2o rising edge")
        if end >= HALF_PERIOD_PS:
            raise ValueError("the unknown window must end before the ck2o falling edge")

    def window(self):
        """Unknown window after each ck2o rising edge (ps)."""
        return self.clock_to_output_ps - self.hold_ps, self.clock_to_output_ps + self.setup_ps

    def reads_unknown(self, capture_ps, rise_ps):
        """True if a capture at capture_ps falls in the unknown window after the ck2o rising edge at rise_ps."""
        start, end = self.window()
        offset = (capture_ps - rise_ps) % CK2O_PERIOD_PS
        return start <= offset < end


def unknown_captures(timing, capture_ps, rises_ps):
    """Bits whose rx_q is X at a capture edge, for ck2o rising at rises_ps[b] plus whole periods."""
    return [bit for bit, rise in enumerate(rises_ps) if timing.reads_unknown(capture_ps, rise)]


# REFERENCE FILTER
# rx_reference's vref node: its capacitor behind the two pad resistors in parallel with the trim
# path (Rtrim and the R-2R ladder's own 100 kohm) and, on the long route, the centring leg. The
# switches in the ladder legs and the centring leg add well under 1%.
PAD_OHMS = 50e3
TRIM_PATH_OHMS = 400e3 + 100e3
CENTRE_OHMS = 400e3
FILTER_FARADS = 2e-12


def reference_tau_s(route, rscale=1.0, cscale=1.0):
    conductance = 2 / PAD_OHMS + 1 / TRIM_PATH_OHMS + (1 / CENTRE_OHMS if route == "long" else 0.0)
    return rscale * cscale * FILTER_FARADS / conductance


def corner_passives(corner, limits=LIMITS):
    """rscale and cscale of a corner of the sign-off configuration."""
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == corner:
            params = entry.get("params", {})
            if "rscale" not in params or "cscale" not in params:
                raise ValueError(f"corner {corner} gives no rscale or cscale in {limits}")
            return float(params["rscale"]), float(params["cscale"])
    raise ValueError(f"{limits} has no corner {corner}")


def corner_reference_tau_s(parameters):
    """The filter's time constant at the corner that a parameter set was made at."""
    if not parameters.corner:
        raise ValueError("the parameter set names no corner, so the reference filter has no time constant")
    return reference_tau_s(parameters.route, *corner_passives(parameters.corner))


# IMPAIRMENTS

@dataclass
class Impairment:
    offset_even_v: float = 0.0
    offset_odd_v: float = 0.0
    clock_shift_s: float = 0.0
    reference_error_v: float = 0.0


@dataclass
class BitLog:
    """Decisions of one bit against what it was sent, while not calibrating."""
    errors: int = 0
    bits: int = 0


# LINK

WARM_UP_GROUPS = 8  # replayed but not compared, while the model's history fills
# Replays cover twice the bits that the logic counts at a code in its edge refinement
# (EDGE_WORDS = 64 words of 16 bits), so a replayed window is no wider than the logic's
TRAFFIC_GROUPS = WARM_UP_GROUPS + 2 * 64 * 16 // 8


class Link:
    """The 17 bits' lane models of both routes, driven by the transmit streams."""

    def __init__(self, parameters, seed, impairments=None, model_class=None, *,
                 noise_v=1e-3, jitter_s=0.4e-12, reference_tau_s=None):
        """reference_tau_s is the reference filter's time constant on every route, or None for
        each route's own at the corner of its set; 0 applies each trim at once."""
        if model_class is None:
            from model.link import LaneModel as model_class
        impairments = impairments or {}
        self.parameters = parameters
        self.seed = seed
        self.noise_v = noise_v
        self.jitter_s = jitter_s
        self.reference_tau_s = {route: corner_reference_tau_s(values) if reference_tau_s is None else reference_tau_s
                                for route, values in parameters.items()}
        self.model_class = model_class
        self.models = {route: [self.model(route, bit, impairments.get(bit, Impairment())) for bit in range(LANES)]
                       for route in parameters}
        self.lag = {route: models[0].lag_groups for route, models in self.models.items()}
        # the groups sent over the last lag + 1 steps on each route, a row a step
        self.sent = {route: np.zeros((self.lag[route] + 1, LANES), dtype=np.uint8) for route in self.models}
        self.sent_steps = {route: 0 for route in self.models}
        self.errors = {route: np.zeros(LANES, dtype=np.int64) for route in self.models}
        self.bits = {route: np.zeros(LANES, dtype=np.int64) for route in self.models}
        self.steps = 0
        self.route_mismatches = 0
        self.impairments = impairments
        self.traffic = {route: [] for route in self.models}
        self.calibrated = {route: False for route in self.models}
        self.replays = {}  # noise-free model and traffic of a bit, by route and bit

        # bench PRBS aggressors beside the two outer bits, as the groups of one whole repeat
        # of each pattern (its length in groups, since the length is odd)
        self.outer = []
        for pattern in (np.asarray(prbs(9, 511)), np.asarray(prbs(15, 32767))):
            self.outer.append(np.tile(pattern, GROUP).reshape(len(pattern), GROUP))

    def model(self, route, bit, impairment):
        seed = self.seed + 101 * bit + (0 if route == "long" else 5003)
        return self.model_class(self.parameters[route], seed, noise_v=self.noise_v, jitter_s=self.jitter_s,
                                reference_tau_s=self.reference_tau_s[route], **vars(impairment))

    def change(self, bit, impairment):
        """New lane models for one bit on every route, with another impairment, as from a step in its path.

        The new models start from an idle line, so the bit's first lag_groups decisions after the
        change do not follow the old history.
        """
        self.impairments[bit] = impairment
        for route, models in self.models.items():
            models[bit] = self.model(route, bit, impairment)

    @property
    def logs(self):
        """Errors and bits of every bit on each route since the last reset_logs."""
        return {route: [BitLog(int(errors), int(bits)) for errors, bits in zip(self.errors[route], self.bits[route])]
                for route in self.models}

    def step(self, streams, codes, route, matched=True):
        """One 2 GHz cycle: streams[b] is the transmitted group of bit b, codes[b] its receive codes.

        route is the receiving front end's route, None when term_en and ref_sel name none.
        matched is False while the transmitter drives the other route's segment functions.
        Returns the decision groups of the 17 bits. Without a route every bit reads zeros.
        With an unmatched route the bits that are not calibrating read zeros, as from a
        closed eye, while calibration, which does not see the channel, goes on.
        """
        return self.step_groups([streams], codes, route, matched)[0]

    def step_groups(self, groups, codes, route, matched=True):
        """step for several 2 GHz cycles in turn under the same codes, one list of streams a cycle."""
        self.steps += len(groups)
        if route is None:
            self.route_mismatches += len(groups)
            return [[0] * LANES for _ in groups]
        if not matched:
            self.route_mismatches += len(groups)

        models = self.models[route]
        lag = self.lag[route]
        # training traffic is what follows calibration
        calibrate = np.fromiter((code["calibrate"] for code in codes), dtype=bool, count=LANES)
        calibrating = calibrate.any()
        self.calibrated[route] |= bool(calibrating)
        # the bench aggressors, the 17 bits, then the other aggressor, one row each
        lines = np.empty((len(groups), LANES + 2, GROUP), dtype=int)
        for index, streams in enumerate(groups):
            step = self.steps - len(groups) + index + 1
            lines[index, 0] = self.outer[0][(step - 1) % len(self.outer[0])]
            lines[index, 1:-1] = GROUP_TABLE[streams]
            lines[index, -1] = self.outer[1][(step - 1) % len(self.outer[1])]
            if matched and self.calibrated[route] and not calibrating and len(self.traffic[route]) < TRAFFIC_GROUPS:
                self.traffic[route].append((lines[index, 1:-1], lines[index, 0], lines[index, -1]))
        sent, low, high = lines[:, 1:-1], lines[:, :-2], lines[:, 2:]
        if len(groups) == 1:
            sent, low, high = sent[0], low[0], high[0]
        received = np.asarray(self.model_class.step_all(models, sent, low, high, codes)) @ GROUP_WEIGHTS
        received = received.reshape(len(groups), LANES)
        decisions = received if matched else np.where(calibrate, received, 0)

        # the codes of a call act on the groups that it returns
        history = self.sent[route]
        counted = ~calibrate if matched else np.zeros(LANES, dtype=bool)
        for index, streams in enumerate(groups):
            count = self.sent_steps[route]
            history[count % (lag + 1)] = streams
            self.sent_steps[route] = count + 1
            if count >= lag:
                wrong = np.bitwise_count(history[(count + 1) % (lag + 1)] ^ decisions[index].astype(np.uint8))
                self.errors[route] += np.where(counted, wrong, 0)
                self.bits[route] += counted * GROUP
        return decisions.tolist()

    def replay(self, route, bit, settings, trims):
        """Bit errors of one bit over the recorded training traffic, noise-free, at each setting.

        settings holds (deskew, reference_trim) pairs and trims the slicer trims (even, odd).
        The traffic is the first TRAFFIC_GROUPS groups after calibration, which carry the
        deskew patterns. Each setting is decided as by a new model started on an idle line,
        so the first WARM_UP_GROUPS groups are not compared, to keep the idle line's ISI out
        of the count.
        """
        traffic = self.traffic[route]
        if len(traffic) < TRAFFIC_GROUPS:
            raise ValueError(f"only {len(traffic)} groups of training traffic were recorded")
        impairment = self.impairments.get(bit, Impairment())
        key = (route, bit)
        if key not in self.replays or self.replays[key][0] != impairment:
            model = self.model_class(self.parameters[route], 1, **{**vars(impairment), "noise_v": 0.0, "jitter_s": 0.0})
            sent = [groups[bit] for groups, _, _ in traffic]
            low = [groups[bit - 1] if bit > 0 else low_outer for groups, low_outer, _ in traffic]
            high = [groups[bit + 1] if bit < LANES - 1 else high_outer for groups, _, high_outer in traffic]
            sent = np.array(sent)
            self.replays[key] = (Impairment(**vars(impairment)), model, sent,
                                 model.replay_lines(sent, np.array(low), np.array(high)))
        _, model, sent, bits = self.replays[key]
        first = model.lag_groups + WARM_UP_GROUPS
        expected = sent[first - model.lag_groups:len(sent) - model.lag_groups]
        counts = []
        for deskew, reference_trim in settings:
            received = model.replay_bits(bits, deskew=deskew, trim_even=trims[0], trim_odd=trims[1],
                                         reference_trim=reference_trim)
            counts.append(int(np.count_nonzero(received[first:] != expected)))
        return counts

    def reset_logs(self):
        for route in self.models:
            self.errors[route][:] = 0
            self.bits[route][:] = 0


# USER DATA

def random_words(seed):
    """Endless 16-bit words for the 16 data bits, one list a word clock."""
    generator = np.random.default_rng(seed)
    while True:
        yield generator.integers(0, 1 << 16, size=DATA_BITS).tolist()


def prbs_words(offset=9):
    """PRBS7 on every data bit as 16-bit words (bit 0 first), bit b offset*b bits along the sequence."""
    sequence = prbs(7, 127)
    position = 0
    while True:
        yield [sum(sequence[(position + offset * bit + index) % 127] << index for index in range(16))
               for bit in range(DATA_BITS)]
        position += 16


def compare_words(sent, received, words, search=64, run=8):
    """Words received against words sent, at one latency for every data bit.

    sent[i] holds the 16 data bits' words of word i, received[j] the packed rx_word
    (None where X or Z). The latency is the smallest whole number of words at which
    bit 0 matches for run words in a row within the first search words. Returns
    (compared, errors, latency), with latency None when none is found.
    """
    def field(value, bit):
        return None if value is None else (value >> (16 * bit)) & 0xFFFF

    latency = None
    for start in range(min(search, len(received))):
        value = field(received[start], 0)
        if value is None:
            continue
        for candidate in range(0, start + 1):
            if all(start + k < len(received) and start - candidate + k < len(sent)
                   and field(received[start + k], 0) == sent[start - candidate + k][0]
                   for k in range(run)):
                latency = candidate
                break
        if latency is not None:
            first = start
            break
    if latency is None:
        return 0, words, None

    compared = errors = 0
    for index in range(first, len(received)):
        if compared == words:
            break
        source = index - latency
        if source >= len(sent):
            break
        compared += 1
        if any(field(received[index], bit) != sent[source][bit] for bit in range(DATA_BITS)):
            errors += 1
    errors += words - compared
    return compared, errors, latency
