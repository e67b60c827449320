import json
import math
import os
import random

import cocotb
import numpy as np
from cocotb.types import Logic
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from benches.logic_lane import (CK2O_PERIOD_PS, DATA_BITS, LANES, SPARE, CaptureTiming, Impairment, Link, compare_words,
                                corner_passives, pack, prbs_words, random_words, reference_tau_s, route_of,
                                unknown_captures, unpack)
from model.parameters import Parameters
from model.pda import contour, sampling_phase

WORD_PS = 1000
RESET_CYCLES = 20
AFTER_RESET_WORDS = 50
PHASE_MARGIN_PS = 150  # added to every ck2o phase, so a negative clock shift stays positive
LATENCY_SEARCH = 64  # words searched for the user data's latency

# BOUNDS, IN RECEIVE WORD CYCLES
TRAINING_WORDS = 10000
FAILURE_WORDS = 10000
DROP_WORDS = 200
TRAFFIC_WORDS = 256
DATA_WORDS = 256

# IMPAIRMENTS
OUT_OF_RANGE_V = 0.12  # beyond the trim range and beyond the eye
INSIDE_MARGIN_V = 1.5e-3  # inside the end of the trim range, as 48.5 mV is inside 50 mV
BEYOND_MARGIN_V = 5e-3  # beyond it, as 55 mV is beyond 50 mV
REFERENCE_ERROR_V = 12e-3
CLOCK_STEP_UI = -0.26  # moves the left crossing past the scan's start while the trained code stays in the eye
EDGE_TOLERANCE = 2  # codes between the logic's window edges and the replayed ones
REFERENCE_TOLERANCE_V = 5e-3  # rx_reference target after the vertical scan
BAND_STEP_CODES = 2  # deskew codes between the phases of the scan's band
SHORT_STEP_CODES = 0  # REF_STEP after reset on the short route
PHASE_SEED = 2024
SHIFT_STEP_S = 1e-12
SHIFT_TRAININGS = 4  # 68 shifts, more than one UI at 1 ps apart
SETTLING_ERROR_V = 10e-3  # reference errors from -10 to +10 mV across the bits
SLOW_CORNER = "ss_hot"

# REGISTERS OF THE RECEIVING DIE
DEFAULT_ROUTE = "long"
ROUTE_CODES = {"long": 0, "short": 1}
REGISTER_CONTROL = 0x00  # route in bit 0, and every write restarts training
REGISTER_STATUS = 0x01
REGISTER_REPAIR = 0x02
REGISTER_WINDOW = 0x30  # a register a bit
REGISTER_REF_STEP = 0x09
FAILURE_MASKS = {"failed": 0x03, "trim_out_of_range": 0x04, "no_window": 0x05, "no_crossing": 0x06}
STATE_FAILED = 15
POLL_WORDS = 128
REGISTER_SETTLE_WORDS = 8  # after reset release

# front end that each route needs on the receiving die: term_en, ref_sel
FRONT_END = {"long": (1, 1), "short": (0, 0)}

CODE_WIDTHS = {"trim_even": 5, "trim_odd": 5, "deskew": 7, "reference_trim": 5, "calibrate": 1}

# fields of the wrapper's observed vector, from bit 0: (lowest bit, width)
OBSERVED = {}
_low = 0
for _name, _width in [("stream_early", LANES * 8), ("stream_late", LANES * 8)] + \
        [(name, LANES * width) for name, width in CODE_WIDTHS.items()] + \
        [("segment_fn", 16), ("term_en", 1), ("ref_sel", 1)]:
    OBSERVED[_name] = (_low, _width)
    _low += _width

TX_OUTPUTS = ["tx_stream", "segment_fn", "sb_out_clk", "sb_out_data", "link_up"]
RX_OUTPUTS = ["rx_word", "trim_even", "trim_odd", "deskew", "reference_trim", "calibrate", "divider_reset", "term_en",
              "ref_sel", "reg_rdata", "sb_out_clk", "sb_out_data", "link_up", "slice_failed"]


def resolved(signal):
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


def now_ps():
    return get_sim_time(unit="ps")


def load_parameters():
    sets = {}
    for route in ("long", "short"):
        path = os.environ.get(f"LOGIC_PARAMETERS_{route.upper()}")
        if path:
            sets[route] = Parameters.load(path)
            if sets[route].route != route:
                raise ValueError(f"{path} holds the {sets[route].route} route, not the {route} route")
    if not sets:
        raise ValueError("no parameter set given (LOGIC_PARAMETERS_LONG or LOGIC_PARAMETERS_SHORT)")
    return sets


def load_set(name):
    """A parameter set that a case names, from LOGIC_PARAMETERS_<NAME>."""
    path = os.environ.get(f"LOGIC_PARAMETERS_{name.upper()}")
    if not path:
        raise ValueError(f"no parameter set given for {name} (LOGIC_PARAMETERS_{name.upper()})")
    return Parameters.load(path)


def write_result(values):
    with open(os.environ["LOGIC_RESULT"], "w") as file:
        json.dump(values, file, indent=1)
        file.write("\n")


# HARNESS

class Harness:
    """Both dies, with the data path closed around the lane models once a transmit word."""

    def __init__(self, dut, parameters, *, seed=1, timing=CaptureTiming()):
        self.dut = dut
        self.parameters = parameters
        self.seed = seed
        self.timing = timing
        self.link = None
        self.base_phase_ps = [180] * LANES
        self.applied_phase = None
        self.phase_cache = {}
        self.unknown_streams = 0
        self.unknown_codes = 0
        self.route_log = []
        self.route_in_use = None
        self.route_matched = False
        self.trim_field = None
        self.trim_changes = [[] for _ in range(LANES)]  # times (ps) of each bit's reference trim changes

    # SET-UP

    def configure(self, impairments=None, *, base_phase_ps=None, noise_v=1e-3, jitter_s=0.4e-12, seed=None,
                  reference_tau_s=None):
        """New lane models for every bit; call while both dies are held in reset."""
        self.impairments = impairments or {}
        if base_phase_ps is not None:
            self.base_phase_ps = list(base_phase_ps)
        self.link = Link(self.parameters, self.seed if seed is None else seed, self.impairments,
                         noise_v=noise_v, jitter_s=jitter_s, reference_tau_s=reference_tau_s)
        self.applied_phase = None
        self.phase_cache = {}
        self.trim_field = None
        self.trim_changes = [[] for _ in range(LANES)]

    async def start(self, rx_clock_phase_ps=370):
        dut = self.dut
        dut.rst_n_tx.value = 0
        dut.rst_n_rx.value = 0
        dut.far_silent.value = 0
        dut.rx_clock_phase_ps.value = rx_clock_phase_ps
        start, end = self.timing.window()
        dut.unknown_start_ps.value = start
        dut.unknown_end_ps.value = end
        dut.model_q.value = 0
        dut.tx_word.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        self.write_phases()
        cocotb.start_soon(self.data_path())

    async def reset(self, cycles=RESET_CYCLES):
        dut = self.dut
        dut.rst_n_tx.value = 0
        dut.rst_n_rx.value = 0
        await Timer(cycles * WORD_PS, unit="ps")
        await FallingEdge(dut.clk_word_rx)
        dut.rst_n_tx.value = 1
        dut.rst_n_rx.value = 1
        self.released_ps = now_ps()

    # DATA PATH

    def clock_phase_ps(self, bit, deskew):
        """ck2o rising edge of one bit: its divider phase, the deskew line's delay and the clock shift."""
        parameters = self.parameters.get(self.route_in_use or "long") or next(iter(self.parameters.values()))
        delay = parameters.sample_even_s[deskew] - parameters.sample_even_s[0]
        shift = self.impairments.get(bit, Impairment()).clock_shift_s
        return self.base_phase_ps[bit] + PHASE_MARGIN_PS + round((delay + shift) * 1e12)

    def write_phases(self, deskew=None):
        if self.link is None:
            phases = [self.base_phase_ps[bit] + PHASE_MARGIN_PS for bit in range(LANES)]
        else:
            codes = tuple(deskew or [0] * LANES)
            key = (self.route_in_use, codes)
            phases = self.phase_cache.get(key)
            if phases is None:
                phases = [self.clock_phase_ps(bit, codes[bit]) for bit in range(LANES)]
                self.phase_cache = {key: phases}
        if phases != self.applied_phase:
            self.dut.ck2o_phase_ps.value = pack(phases, 16)
            self.applied_phase = phases

    def observe(self):
        """Both stream groups of the last word, every bit's codes and the route, from one read.

        A field with X or Z in it reads as None.
        """
        # The raw string skips cocotb's LogicArray, which costs more than the lane models here.
        text = self.dut.observed._handle.get_signal_val_binstr()
        fields = {}
        try:
            number = int(text, 2)
        except ValueError:
            number = None
        if number is not None:
            for name, (low, width) in OBSERVED.items():
                fields[name] = (number >> low) & ((1 << width) - 1)
            return fields
        text = text[::-1]
        for name, (low, width) in OBSERVED.items():
            part = text[low:low + width][::-1]
            fields[name] = int(part, 2) if set(part) <= {"0", "1"} else None
        return fields

    def codes_from(self, fields):
        values = {}
        for name, width in CODE_WIDTHS.items():
            if fields[name] is None:
                self.unknown_codes += 1
                values[name] = [0] * LANES
            else:
                values[name] = unpack(fields[name], LANES, width)
        return [{name: values[name][bit] for name in CODE_WIDTHS} for bit in range(LANES)]

    def route_from(self, fields):
        """Route of the receiving front end, and whether the transmitter drives the same one."""
        front_end = (fields["term_en"], fields["ref_sel"])
        route = next((name for name, pins in FRONT_END.items() if pins == front_end), None)
        if route not in self.link.models:
            return None, False
        return route, route_of(fields["segment_fn"]) == route

    async def data_path(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_word_tx)
            if self.link is None:
                continue
            fields = self.observe()
            codes = self.codes_from(fields)
            self.last_codes = codes
            if fields["reference_trim"] != self.trim_field:
                self.log_trim_changes(fields["reference_trim"])
            route, matched = self.route_from(fields)
            if (route, matched) != (self.route_in_use, self.route_matched):
                self.route_log.append((now_ps(), route, matched))
                self.route_in_use, self.route_matched = route, matched
            streams = []
            for name in ("stream_early", "stream_late"):
                if fields[name] is None:
                    self.unknown_streams += 1
                streams.append(unpack(fields[name] or 0, LANES, 8))
            early, late = self.link.step_groups(streams, codes, route, matched)
            dut.model_q.value = pack(early + late, 8)
            self.write_phases([code["deskew"] for code in codes])

    def log_trim_changes(self, field):
        if self.trim_field is not None and field is not None:
            before, after = unpack(self.trim_field, LANES, 5), unpack(field, LANES, 5)
            for bit in range(LANES):
                if before[bit] != after[bit]:
                    self.trim_changes[bit].append(now_ps())
        self.trim_field = field

    async def change_after_deskew(self, bit, impairment):
        """A new impairment on one bit from the cycle deskew ends, before the vertical scan starts."""
        await RisingEdge(self.dut.rx.deskew_done)
        self.impairments[bit] = impairment
        self.link.change(bit, impairment)
        self.phase_cache = {}

    # OBSERVATION

    async def wait_link(self, cycles):
        """Word cycles of the receiving die from now until link_up, or None.

        The wait ends early when the receiving die reaches its failed state, and the status
        that it then reads is kept for the case's reason.
        """
        dut = self.dut
        start = now_ps()
        self.last_status = None
        while now_ps() - start < cycles * WORD_PS:
            if dut.rx_link_up.value == 1:
                return (now_ps() - start) / WORD_PS
            span = min(POLL_WORDS * WORD_PS, cycles * WORD_PS - (now_ps() - start))
            await First(RisingEdge(dut.rx_link_up), Timer(span, unit="ps"))
            if dut.rx_link_up.value == 1:
                return (now_ps() - start) / WORD_PS
            status = await self.status()
            if status is not None and status["state"] == STATE_FAILED:
                self.last_status = status
                return None
        self.last_status = await self.status()
        return None

    def no_link(self, label=""):
        """Reason for a missed link-up, with the status read when the wait ended."""
        prefix = f"{label}: " if label else ""
        status = self.last_status
        if status is not None and status["state"] == STATE_FAILED:
            return (f"{prefix}training failed (failed state {status['failed_state']},"
                    f" slice_failed {status['slice_failed']}, sideband_failed {status['sideband_failed']},"
                    f" failed bits {status['failed']}, trim out of range {status['trim_out_of_range']},"
                    f" no deskew window {status['no_window']})")
        return f"{prefix}no link-up within {TRAINING_WORDS} words (status {status})"

    async def wait_value(self, signal, value, cycles):
        """Word cycles until signal equals value, or None."""
        start = now_ps()
        if signal.value == value:
            return 0
        await First(RisingEdge(signal) if value else FallingEdge(signal), Timer(cycles * WORD_PS, unit="ps"))
        if signal.value != value:
            return None
        return (now_ps() - start) / WORD_PS

    def unknown_outputs(self):
        unknown = []
        for die, names in (("tx", TX_OUTPUTS), ("rx", RX_OUTPUTS)):
            instance = getattr(self.dut, die)
            for name in names:
                if not getattr(instance, name).value.is_resolvable:
                    unknown.append(f"{die}.{name}")
        return unknown

    def x_window_hits(self):
        """Bits whose unknown window covers a rising edge of the receiving die's word clock."""
        rx_edge = int(self.dut.rx_clock_phase_ps.value) + 1
        return unknown_captures(self.timing, rx_edge, self.applied_phase)


    # REGISTER PORT

    async def write_register(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_word_rx)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word_rx)
        dut.reg_write.value = 0

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_word_rx)
        dut.reg_addr.value = address
        dut.reg_read.value = 1
        await FallingEdge(dut.clk_word_rx)
        dut.reg_read.value = 0
        await FallingEdge(dut.clk_word_rx)
        return resolved(dut.reg_rdata)

    # USER DATA

    async def user_data(self, words, source):
        """Words from source into tx_word, compared at rx_word, with the model's own bit errors.

        Returns (words compared, word errors, latency in words, model bit errors, model bits).
        Every data bit must show the same latency, found from bit 0 within the first words.
        The model's errors are counted on the lanes that carry data.
        """
        dut = self.dut
        sent, received = [], []
        cycles = words + LATENCY_SEARCH + 16
        repaired = await self.repaired()
        self.link.reset_logs()

        async def drive():
            for _ in range(cycles):
                await RisingEdge(dut.clk_word_tx)
                word = next(source)
                sent.append(word)
                dut.tx_word.value = pack(word, 16)

        async def collect():
            for _ in range(cycles):
                await RisingEdge(dut.clk_word_rx)
                received.append(resolved(dut.rx_word))

        driver = cocotb.start_soon(drive())
        await collect()
        await driver
        compared, errors, latency = compare_words(sent, received, words, search=LATENCY_SEARCH)

        lanes = [bit for bit in range(DATA_BITS) if bit not in (repaired or [])]
        if repaired:
            lanes.append(SPARE)
        logs = self.link.logs[self.route_in_use] if self.route_in_use else []
        model_errors = sum(logs[bit].errors for bit in lanes) if logs else 0
        model_bits = sum(logs[bit].bits for bit in lanes) if logs else 0
        return compared, errors, latency, model_errors, model_bits

    # TRAINING

    async def train(self, route, bound=TRAINING_WORDS):
        """Word cycles from now until link-up on the given route, or None."""
        if route != DEFAULT_ROUTE:
            # The register block leaves reset through a synchroniser, so a write at once is lost.
            await Timer(REGISTER_SETTLE_WORDS * WORD_PS, unit="ps")
            await self.write_register(REGISTER_CONTROL, ROUTE_CODES[route])
        return await self.wait_link(bound)

    async def status(self):
        value = await self.read_register(REGISTER_STATUS)
        if value is None:
            return None
        status = {"state": value & 0xF, "link_up": value >> 4 & 1, "slice_failed": value >> 5 & 1,
                  "sideband_failed": value >> 9 & 1, "failed_state": value >> 12 & 0xF,
                  "training_cycles": value >> 16}
        for name, address in FAILURE_MASKS.items():
            mask = await self.read_register(address)
            status[name] = None if mask is None else [bit for bit in range(LANES) if mask >> bit & 1]
        return status

    async def wait_failed(self, bound):
        """Word cycles until the receiving die reaches its failed state, polled, or None."""
        start = now_ps()
        while now_ps() - start < bound * WORD_PS:
            status = await self.status()
            if status is not None and status["state"] == STATE_FAILED:
                return (now_ps() - start) / WORD_PS
            await Timer(POLL_WORDS * WORD_PS, unit="ps")
        return None

    async def repaired(self):
        value = await self.read_register(REGISTER_REPAIR)
        if value is None:
            return None
        return [value & 0xF] if value >> 4 & 1 else []

    async def window(self, bit):
        """The deskew window that the receiving die measured for a bit: (left edge, right edge)."""
        value = await self.read_register(REGISTER_WINDOW + bit)
        if value is None:
            return None
        return value & 0x7F, value >> 8 & 0x7F

    def trained(self, bit):
        return self.last_codes[bit]


class Outcome:
    """Pass or fail of one case, with its reasons and figures, written for the bench."""

    def __init__(self, case):
        self.case = case
        self.misses = []
        self.figures = {}

    def check(self, condition, reason):
        if not condition:
            self.misses.append(reason)
        return bool(condition)

    def write(self, harness=None):
        """Writes the result, after the testbench's own checks on the harness."""
        if harness is not None:
            self.check(harness.unknown_streams == 0, f"X or Z on tx_stream in {harness.unknown_streams} words")
            self.check(harness.unknown_codes == 0, f"X or Z on the receive codes in {harness.unknown_codes} words")
            faults = int(harness.dut.queue_faults.value)
            self.check(faults == 0, f"{faults} decision-queue underflows or overflows in the testbench")
            dut = harness.dut
            changes, unreset = int(dut.code_changes.value), int(dut.changes_without_reset.value)
            in_window = int(dut.resets_in_window.value)
            self.figures.update(code_changes=changes, code_changes_without_reset=unreset,
                                divider_resets_in_window=in_window, ck2o_periods_stopped=int(dut.divider_stops.value))
            self.check(unreset == 0, f"{unreset} of {changes} deskew code changes had no divider reset")
            early = int(dut.early_window_words.value)
            margin = int(dut.recovery_margin.value)
            self.figures.update(early_window_words=early)
            if margin < 1 << 30:
                self.figures.update(recovery_margin_words=margin)
            self.check(early == 0, f"{early} words counted before a bit recovered from its divider reset")
            self.check(in_window == 0, f"a divider reset fell inside a counting window on {in_window} words")
        write_result({"case": self.case, "passed": not self.misses, "reason": "; ".join(self.misses),
                      "figures": self.figures})


async def begin(dut, impairments=None, parameters=None, **options):
    harness = Harness(dut, parameters or load_parameters(), seed=options.pop("seed", 1))
    harness.configure(impairments, **options)
    await harness.start()
    await harness.reset()
    return harness


async def restart(harness, impairments=None, **options):
    """Both dies back into reset, new lane models, then released."""
    dut = harness.dut
    dut.rst_n_tx.value = 0
    dut.rst_n_rx.value = 0
    await Timer(2 * WORD_PS, unit="ps")
    harness.configure(impairments, **options)
    await harness.reset()


def slicer_impairment(offset_v, slicer):
    if slicer == "even":
        return Impairment(offset_even_v=offset_v)
    return Impairment(offset_odd_v=offset_v)


# CASES

@cocotb.test()
async def train(dut):
    """The training run behind benches.train: one route, every bit on the same set."""
    parameters = load_parameters()
    if len(parameters) != 1:
        raise ValueError("training takes exactly one parameter set")
    route = next(iter(parameters))
    outcome = Outcome("train")
    tau = os.environ.get("LOGIC_REFERENCE_TAU_S")
    harness = await begin(dut, reference_tau_s=None if tau is None else float(tau))
    cycles = await harness.train(route)
    if outcome.check(cycles is not None, harness.no_link()):
        outcome.check(int(dut.slice_failed.value) == 0, "slice_failed is set")
        codes = harness.trained(0)
        outcome.figures = {name: codes[name] for name in ("trim_even", "trim_odd", "deskew", "reference_trim")}
        outcome.figures["training_time_us"] = (now_ps() - harness.released_ps) * 1e-6
    # Only the shift sweep asks for these, so the benches that train keep their run length.
    if os.environ.get("LOGIC_TRAIN_DETAILS"):
        outcome.figures.update(await training_details(harness, route, linked=cycles is not None))
    outcome.write(harness)


async def training_details(harness, route, linked):
    """Every bit's outcome after a training: failures, repair and distance from the model's window centre."""
    status = await harness.status()
    repair = await harness.repaired()
    if status is None or None in (status["failed"], status["no_window"]) or repair is None:
        raise ValueError("the status or repair register reads unknown after training")
    figures = {"link_up": int(linked), "failed_bits": len(status["failed"]), "no_window_bits": len(status["no_window"]),
               "trim_out_of_range_bits": len(status["trim_out_of_range"] or []), "repaired_bits": len(repair)}
    for bit in status["no_window"]:
        figures[f"no_window_bit_{bit}"] = 1
    if not linked:
        return figures

    parameters = harness.parameters[route]
    worst_codes = worst_steps = 0.0
    unmeasured = off_centre = 0
    for bit in range(LANES):
        if bit in status["failed"]:
            continue
        code = harness.trained(bit)["deskew"]
        window, error = true_centre_error(harness, bit, code)
        if window is None:
            unmeasured += 1
            continue
        distance = code - (window[0] + window[1]) / 2
        if abs(distance) > abs(worst_codes):
            worst_codes = distance
        steps = error / local_step(parameters, code)
        if abs(steps) > abs(worst_steps):
            worst_steps = steps
        off_centre += int(abs(steps) > 1)
    figures.update(worst_centre_error_codes=float(worst_codes), worst_centre_error_steps=float(worst_steps),
                   off_centre_bits=off_centre, no_model_window_bits=unmeasured)
    return figures


async def check_data(outcome, harness, words, source, label):
    """User data end to end and on the model; a miss names the label."""
    compared, errors, latency, model_errors, model_bits = await harness.user_data(words, source)
    outcome.figures.update({f"{label}_words_compared": compared, f"{label}_word_errors": errors,
                            f"{label}_model_bits": model_bits, f"{label}_model_bit_errors": model_errors})
    outcome.check(latency is not None, f"{label}: rx_word never matched tx_word")
    outcome.check(errors == 0, f"{label}: {errors} of {words} words wrong at rx_word")
    outcome.check(model_bits > 0 and model_errors == 0,
                  f"{label}: {model_errors} of {model_bits} bits wrong on the model")


@cocotb.test()
async def routes_prbs(dut):
    outcome = Outcome("routes_prbs")
    harness = await begin(dut)
    for route in ("long", "short"):
        if outcome.misses:
            break
        if route != "long":
            await restart(harness)
        start = harness.released_ps
        cycles = await harness.train(route)
        if not outcome.check(cycles is not None, harness.no_link(f"{route} route")):
            continue
        outcome.figures[f"{route}_training_time_us"] = (now_ps() - start) * 1e-6
        status = await harness.status()
        outcome.check(status is not None and status["failed"] == [],
                      f"{route} route: failed bits {status and status['failed']}, none expected")
        outcome.check(harness.route_in_use == route and harness.route_matched,
                      f"{route} route: front end on {harness.route_in_use}, transmitter matched {harness.route_matched}")
        await check_data(outcome, harness, TRAFFIC_WORDS, prbs_words(), route)
    outcome.write(harness)


@cocotb.test()
async def calibration_timeout_repair(dut):
    outcome = Outcome("calibration_timeout_repair")
    bad = 5
    harness = await begin(dut, {bad: slicer_impairment(OUT_OF_RANGE_V, "even")})
    cycles = await harness.train("long")
    if outcome.check(cycles is not None, harness.no_link()):
        repaired = await harness.repaired()
        outcome.check(repaired == [bad], f"repair map {repaired}, bit {bad} expected")
        outcome.check(int(dut.slice_failed.value) == 0, "slice_failed is set")
        await check_data(outcome, harness, DATA_WORDS, random_words(11), "data")
    outcome.write(harness)


@cocotb.test()
async def no_crossing_repair(dut):
    """A bit whose clock path steps earlier once deskew ends, so that its vertical scan finds no crossing.

    The step moves the bit's eye up the code range, so the scan walks left from the old window
    through the previous eye and meets no crossing within its reach. The bit must fail and be
    repaired onto the spare.
    """
    outcome = Outcome("no_crossing_repair")
    bad = 7
    step = Impairment(clock_shift_s=CLOCK_STEP_UI * load_parameters()["long"].ui_s)
    harness = await begin(dut)
    change = cocotb.start_soon(harness.change_after_deskew(bad, step))
    cycles = await harness.train("long")
    outcome.check(change.done(), "deskew never ended, so the clock path was not stepped")
    if outcome.check(cycles is not None, harness.no_link()):
        status = await harness.status()
        outcome.check(status is not None and status["no_crossing"] == [bad] and status["failed"] == [bad],
                      f"bits without a crossing {status and status['no_crossing']},"
                      f" failed bits {status and status['failed']}, bit {bad} expected in both")
        repaired = await harness.repaired()
        outcome.check(repaired == [bad], f"repair map {repaired}, bit {bad} expected")
        outcome.check(int(dut.slice_failed.value) == 0, "slice_failed is set")
        await check_data(outcome, harness, DATA_WORDS, random_words(19), "data")
    outcome.write(harness)


@cocotb.test()
async def second_failure(dut):
    outcome = Outcome("second_failure")
    harness = await begin(dut, {5: slicer_impairment(OUT_OF_RANGE_V, "even"),
                                9: slicer_impairment(-OUT_OF_RANGE_V, "odd")})
    waited = await harness.wait_failed(FAILURE_WORDS)
    outcome.check(waited is not None, f"the receiving die is not in its failed state after {FAILURE_WORDS} words")
    outcome.check(int(dut.slice_failed.value) == 1, "slice_failed is not set")
    outcome.check(int(dut.rx_link_up.value) == 0 and int(dut.tx_link_up.value) == 0, "a die reports link-up")
    outcome.write(harness)


@cocotb.test()
async def trim_range_ends(dut):
    """Offsets just inside the ends of the trim range are trimmed in place, those beyond them are repaired.

    The offsets sit INSIDE_MARGIN_V inside and BEYOND_MARGIN_V beyond the largest offset
    of each sign that the set's trim table can cancel.
    """
    outcome = Outcome("trim_range_ends")
    table = load_parameters()["long"].trim_offset_v
    reach_positive, reach_negative = -min(table), max(table)
    inside = (reach_positive - INSIDE_MARGIN_V, -(reach_negative - INSIDE_MARGIN_V))
    beyond = (reach_positive + BEYOND_MARGIN_V, -(reach_negative + BEYOND_MARGIN_V))
    outcome.figures.update(inside_positive_mv=inside[0] * 1e3, inside_negative_mv=inside[1] * 1e3,
                           beyond_positive_mv=beyond[0] * 1e3, beyond_negative_mv=beyond[1] * 1e3)
    runs = [
        {2: Impairment(inside[0], inside[0]), 4: Impairment(inside[1], inside[1]), 6: Impairment(beyond[0], beyond[0])},
        {2: Impairment(inside[0], inside[1]), 4: Impairment(inside[1], inside[0]), 6: Impairment(beyond[1], beyond[1])},
    ]
    harness = None
    for index, impairments in enumerate(runs):
        if outcome.misses:
            break
        if harness is None:
            harness = await begin(dut, impairments)
        else:
            await restart(harness, impairments)
        label = f"run {index + 1}"
        cycles = await harness.train("long")
        if not outcome.check(cycles is not None, harness.no_link(label)):
            continue
        repaired = await harness.repaired()
        outcome.check(repaired == [6], f"{label}: repair map {repaired}, bit 6 alone expected")
        for bit in (2, 4):
            codes = harness.trained(bit)
            for slicer, offset in (("even", impairments[bit].offset_even_v), ("odd", impairments[bit].offset_odd_v)):
                code = codes[f"trim_{slicer}"]
                residual = table[code] + offset
                outcome.figures[f"run{index + 1}_bit{bit}_{slicer}_residual_mv"] = residual * 1e3
                outcome.check(abs(residual) <= trim_step(table, code),
                              f"{label}: bit {bit} {slicer} slicer left {residual * 1e3:+.1f} mV at code {code}")
    outcome.write(harness)


def trim_step(table, code):
    return max(abs(table[other] - table[code]) for other in (code - 1, code + 1) if 0 <= other < len(table))


@cocotb.test()
async def even_window(dut):
    """Clock shifts over one deskew step across the 17 bits, so that some windows hold an even number of codes."""
    outcome = Outcome("even_window")
    parameters = load_parameters()["long"]
    step = deskew_step(parameters)
    impairments = {bit: Impairment(clock_shift_s=step * bit / LANES) for bit in range(LANES)}
    harness = await begin(dut, impairments, noise_v=0.0, jitter_s=0.0)
    cycles = await harness.train("long")
    if outcome.check(cycles is not None, harness.no_link()):
        status = await harness.status()
        outcome.check(status is not None and status["failed"] == [],
                      f"failed bits {status and status['failed']}, none expected")
        even = 0
        worst = 0.0
        for bit in range(LANES):
            code = harness.trained(bit)["deskew"]
            window = await harness.window(bit)
            true_window, error = true_centre_error(harness, bit, code)
            if not outcome.check(window is not None and true_window is not None,
                                 f"bit {bit}: window {window}, the model's window {true_window}"):
                continue
            first, last = window
            count = last - first + 1
            if count % 2 == 0:
                even += 1
                middle = (first + count // 2 - 1, first + count // 2)
            else:
                middle = (first + count // 2,)
            outcome.check(code in middle, f"bit {bit}: code {code} in the window {first} to {last}")
            # The replay covers twice the bits that the logic counts at a code, so it can find
            # an error one or two codes further in.
            outcome.check(abs(first - true_window[0]) <= EDGE_TOLERANCE and abs(last - true_window[1]) <= EDGE_TOLERANCE,
                          f"bit {bit}: window {first} to {last} against {true_window[0]} to {true_window[1]}"
                          " on the model")
            worst = max(worst, abs(error))
            outcome.check(abs(error) <= local_step(parameters, code),
                          f"bit {bit}: code {code} {error * 1e12:+.1f} ps from the model's eye centre")
        outcome.figures.update(even_windows=even, worst_centre_error_ps=worst * 1e12)
        outcome.check(even > 0, "no bit had a window with an even number of codes")
    outcome.write(harness)


def deskew_step(parameters):
    """Median step of the deskew line (s)."""
    steps = sorted(abs(b - a) for a, b in zip(parameters.sample_even_s, parameters.sample_even_s[1:]))
    return steps[len(steps) // 2]


def local_step(parameters, code):
    table = parameters.sample_even_s
    return max(abs(table[other] - table[code]) for other in (code - 1, code + 1) if 0 <= other < len(table))


def sampling_instant(parameters, code):
    """Mean of both slicers' sampling instants at a deskew code, which may be fractional."""
    even = np.interp(code, range(len(parameters.sample_even_s)), parameters.sample_even_s)
    odd = np.interp(code, range(len(parameters.sample_odd_s)), parameters.sample_odd_s)
    return (even + odd) / 2


def true_centre_error(harness, bit, code, reference_trim=16):
    """The window of the model's own eye that holds the trained code, and the code's sampling
    instant less that window's centre (s).

    The eye is replayed over the bit's training traffic without noise and with the trained
    slicer trims, from the trained code outwards until a code on each side makes errors.
    A window that reaches either end of the code range gives (None, None).
    """
    route = harness.route_in_use
    parameters = harness.parameters[route]
    trained = harness.trained(bit)
    trims = (trained["trim_even"], trained["trim_odd"])

    def errors(deskew):
        return harness.link.replay(route, bit, [(deskew, reference_trim)], trims)[0]

    if errors(code):
        return None, None
    edges = []
    for direction in (-1, 1):
        inside = code
        while 0 <= inside + direction < len(parameters.sample_even_s) and not errors(inside + direction):
            inside += direction
        if not 0 <= inside + direction < len(parameters.sample_even_s):
            return None, None
        edges.append(inside)
    window = tuple(edges)
    centre = (window[0] + window[1]) / 2
    return window, sampling_instant(parameters, code) - sampling_instant(parameters, centre)


def pda_centre_error(parameters, code, clock_shift_s, threshold_v):
    """The trained code's sampling phase less the centre of the 1e-15 contour at a threshold (s)."""
    centre = contour(parameters, threshold_v=threshold_v).centre_ui
    even = sampling_phase(parameters, "even", code, clock_shift_s)
    odd = sampling_phase(parameters, "odd", code, clock_shift_s)
    odd += round(even - odd)
    error = ((even + odd) / 2 - centre + 0.5) % 1.0 - 0.5
    return error * parameters.ui_s


def reference_residual(parameters, reference_error_v, trim):
    """Threshold after the vertical scan less the midpoint of the steady one and zero (V)."""
    threshold = parameters.reference_v + reference_error_v + parameters.reference_trim_v[trim]
    return threshold - (parameters.zero_v + parameters.one_v) / 2


@cocotb.test()
async def centring_sweep(dut):
    """Clock-path delay over one UI in deskew steps, with a 12 mV reference error on every bit."""
    outcome = Outcome("centring_sweep")
    parameters = load_parameters()["long"]
    step = deskew_step(parameters)
    shifts = [index * step for index in range(math.ceil(parameters.ui_s / step))]
    harness = None
    worst_phase = worst_pda = worst_reference = 0.0
    for run, first in enumerate(range(0, len(shifts), LANES)):
        # A failed run already fails the case, so the runs after it are not simulated.
        if outcome.misses:
            break
        impairments = {bit: Impairment(clock_shift_s=shift, reference_error_v=REFERENCE_ERROR_V)
                       for bit, shift in enumerate(shifts[first:first + LANES])}
        if harness is None:
            harness = await begin(dut, impairments)
        else:
            await restart(harness, impairments)
        cycles = await harness.train("long")
        if not outcome.check(cycles is not None, harness.no_link(f"run {run + 1}")):
            continue
        # Bits left without a shift in the last run must train as well, not hide on the spare.
        status = await harness.status()
        outcome.check(status is not None and status["failed"] == [],
                      f"run {run + 1}: failed bits {status and status['failed']}, none expected")
        for bit, impairment in impairments.items():
            codes = harness.trained(bit)
            label = f"shift {impairment.clock_shift_s * 1e12:.1f} ps"
            window, error = true_centre_error(harness, bit, codes["deskew"])
            if outcome.check(window is not None, f"{label}: the model shows no complete window"):
                worst_phase = max(worst_phase, abs(error))
                outcome.check(abs(error) <= local_step(parameters, codes["deskew"]),
                              f"{label}: code {codes['deskew']} {error * 1e12:+.1f} ps from the centre of"
                              f" the model's window {window[0]} to {window[1]}")
            pda = pda_centre_error(parameters, codes["deskew"], impairment.clock_shift_s,
                                   parameters.reference_v + REFERENCE_ERROR_V)
            worst_pda = max(worst_pda, abs(pda))
            residual = reference_residual(parameters, REFERENCE_ERROR_V, codes["reference_trim"])
            worst_reference = max(worst_reference, abs(residual))
            outcome.check(abs(residual) <= REFERENCE_TOLERANCE_V + 1e-9,
                          f"{label}: reference trim {codes['reference_trim']} leaves the threshold"
                          f" {residual * 1e3:+.1f} mV from the midpoint of the steady levels")
    outcome.figures.update(shifts=len(shifts), step_ps=step * 1e12, worst_centre_error_ps=worst_phase * 1e12,
                           worst_pda_centre_error_ps=worst_pda * 1e12,
                           worst_reference_residual_mv=worst_reference * 1e3)
    outcome.write(harness)


async def window_shifts(dut, case, parameters, first_shift_s):
    """Four trainings on the long route, each bit on its own clock shift, 1 ps apart over more than one UI.

    A bit misses when it fails or when its code lies more than a step from the centre of
    the model's window.
    """
    outcome = Outcome(case)
    shifts = [first_shift_s + index * SHIFT_STEP_S for index in range(SHIFT_TRAININGS * LANES)]
    harness = None
    failed_links = 0
    worst = 0.0
    no_window, failed, off_centre = [], [], []
    for run, first in enumerate(range(0, len(shifts), LANES)):
        impairments = {bit: Impairment(clock_shift_s=shift) for bit, shift in enumerate(shifts[first:first + LANES])}
        if harness is None:
            harness = await begin(dut, impairments, parameters={"long": parameters})
        else:
            await restart(harness, impairments)
        cycles = await harness.train("long")
        failed_links += cycles is None
        status = await harness.status()
        if not outcome.check(status is not None, f"run {run + 1}: the status register reads unknown"):
            continue

        for bit, impairment in impairments.items():
            shift_ps = impairment.clock_shift_s * 1e12
            if bit in status["no_window"]:
                no_window.append(shift_ps)
                continue
            if bit in status["failed"]:
                failed.append(shift_ps)
                continue
            code = harness.trained(bit)["deskew"]
            window, error = true_centre_error(harness, bit, code)
            if window is None:
                off_centre.append(f"{shift_ps:+.1f} ps at code {code}, no complete window on the model")
                continue
            worst = max(worst, abs(error))
            if abs(error) > local_step(parameters, code):
                measured = await harness.window(bit)
                off_centre.append(f"{shift_ps:+.1f} ps at code {code}, {error * 1e12:+.1f} ps from the centre of"
                                  f" {window[0]} to {window[1]} (measured {measured[0]} to {measured[1]})")

    def listed(values):
        return ", ".join(f"{value:+.1f}" for value in values)

    outcome.check(not no_window, f"no deskew window at {len(no_window)} shifts ({listed(no_window)} ps)")
    outcome.check(not failed, f"failed otherwise at {len(failed)} shifts ({listed(failed)} ps)")
    outcome.check(not off_centre, f"off centre at {len(off_centre)} shifts ({'; '.join(off_centre)})")
    outcome.check(failed_links == 0, f"{failed_links} of {SHIFT_TRAININGS} trainings without link-up")
    outcome.figures.update(shifts=len(shifts), misses=len(no_window) + len(failed) + len(off_centre),
                           no_window=len(no_window), failed_links=failed_links,
                           worst_centre_error_ps=worst * 1e12)
    outcome.write(harness)


# The grids put -4.5 ps (tt) and -7 and -12 ps (ff_cold) on a shift, where a shift of every
# bit of these sets left bits without a deskew window.
@cocotb.test()
async def window_shifts_tt_long(dut):
    await window_shifts(dut, "window_shifts_tt_long", load_parameters()["long"], -34.5e-12)


@cocotb.test()
async def window_shifts_ff_cold_long(dut):
    await window_shifts(dut, "window_shifts_ff_cold_long", load_set("ff_cold_long"), -34e-12)


@cocotb.test()
async def short_reference(dut):
    """Short route with the reference 12 mV low and the clock shifted over two band steps across the 17 bits.

    The vertical scan stops on different phases of the crossing, and its band sum must still
    put the threshold of every bit between two training neighbours near the midpoint of the
    steady levels. The outer bits sit beside the bench's own PRBS9 and PRBS15, whose crosstalk
    at the crossing is not the pattern's, so their codes are reported but not judged.
    """
    outcome = Outcome("short_reference")
    parameters = load_parameters()["short"]
    step = deskew_step(parameters)
    impairments = {bit: Impairment(clock_shift_s=2 * BAND_STEP_CODES * step * bit / LANES,
                                   reference_error_v=-REFERENCE_ERROR_V)
                   for bit in range(LANES)}
    harness = await begin(dut, impairments)
    cycles = await harness.train("short")
    if outcome.check(cycles is not None, harness.no_link()):
        status = await harness.status()
        outcome.check(status is not None and status["failed"] == [],
                      f"failed bits {status and status['failed']}, none expected")
        setting = await harness.read_register(REGISTER_REF_STEP)
        outcome.check(setting == SHORT_STEP_CODES << 8,
                      f"REF_STEP reads {setting}, a short-route step of {SHORT_STEP_CODES} expected")
        codes = [harness.trained(bit)["reference_trim"] for bit in range(LANES)]
        residuals = [reference_residual(parameters, -REFERENCE_ERROR_V, code) for code in codes]
        inner = range(1, LANES - 1)
        outcome.figures.update(lowest_code=min(codes[bit] for bit in inner), highest_code=max(codes[bit] for bit in inner),
                               worst_reference_residual_mv=max((residuals[bit] for bit in inner), key=abs) * 1e3,
                               bit0_reference_residual_mv=residuals[0] * 1e3,
                               bit16_reference_residual_mv=residuals[LANES - 1] * 1e3)
        for bit in inner:
            outcome.check(abs(residuals[bit]) <= REFERENCE_TOLERANCE_V + 1e-9,
                          f"bit {bit}: reference trim {codes[bit]} leaves the threshold {residuals[bit] * 1e3:+.1f} mV"
                          " from the midpoint of the steady levels")
    outcome.write(harness)


@cocotb.test()
async def reference_settling(dut):
    """The reference through rx_reference's filter against one that settles at once.

    The long route trains twice on the same seeds, once with the model's reference following
    the filter at the slowest time constant (ss passives without the centring leg, which the
    scan's waits are sized for) and once with each trim applied at once. Reference errors and
    clock shifts spread over the bits make their scans change trims on different slots. Every
    bit's trained reference must lie within one code of the settled run's.
    """
    outcome = Outcome("reference_settling")
    parameters = load_parameters()
    step = deskew_step(parameters["long"])
    impairments = {bit: Impairment(clock_shift_s=2 * BAND_STEP_CODES * step * bit / LANES,
                                   reference_error_v=SETTLING_ERROR_V * (2 * bit / (LANES - 1) - 1))
                   for bit in range(LANES)}
    slowest = reference_tau_s("short", *corner_passives(SLOW_CORNER))
    outcome.figures["filter_tau_ns"] = slowest * 1e9
    trims, ends = {}, {}
    harness = None
    for label, tau in (("filtered", slowest), ("settled", 0.0)):
        if outcome.misses:
            break
        if harness is None:
            harness = await begin(dut, dict(impairments), reference_tau_s=tau)
        else:
            await restart(harness, dict(impairments), reference_tau_s=tau)
        start = harness.released_ps
        cycles = await harness.train("long")
        if not outcome.check(cycles is not None, harness.no_link(label)):
            continue
        outcome.figures[f"{label}_training_time_us"] = (now_ps() - start) * 1e-6
        status = await harness.status()
        outcome.check(status is not None and status["failed"] == [],
                      f"{label}: failed bits {status and status['failed']}, none expected")
        trims[label] = [harness.trained(bit)["reference_trim"] for bit in range(LANES)]
        ends[label] = [(changes[-1] - start) / WORD_PS if changes else 0.0 for changes in harness.trim_changes]
    if len(trims) == 2:
        differences = [filtered - settled for filtered, settled in zip(trims["filtered"], trims["settled"])]
        worst = max(differences, key=abs)
        outcome.figures.update(worst_code_difference=worst, bits_differing=sum(value != 0 for value in differences),
                               last_trim_change_spread_words=max(ends["filtered"]) - min(ends["filtered"]),
                               distinct_last_trim_changes=len(set(ends["filtered"])))
        for bit, difference in enumerate(differences):
            outcome.check(abs(difference) <= 1, f"bit {bit}: reference trim {trims['filtered'][bit]} through the filter,"
                                                f" {trims['settled'][bit]} settled at once")
        outcome.check(len(set(ends["filtered"])) > 1, "every bit ended its scan on the same word, so the case proves"
                                                      " nothing about waits on different slots")
    outcome.write(harness)


@cocotb.test()
async def route_change(dut):
    outcome = Outcome("route_change")
    harness = await begin(dut)
    cycles = await harness.train("long")
    if outcome.check(cycles is not None, harness.no_link("long route")):
        await harness.write_register(REGISTER_CONTROL, ROUTE_CODES["short"])
        dropped = await harness.wait_value(dut.rx_link_up, 0, DROP_WORDS)
        outcome.check(dropped is not None, f"link_up still set {DROP_WORDS} words after the route-mode write")
        cycles = await harness.wait_link(TRAINING_WORDS)
        if outcome.check(cycles is not None, harness.no_link("short route")):
            outcome.figures["retraining_time_us"] = cycles * WORD_PS * 1e-6
            outcome.check(harness.route_in_use == "short" and harness.route_matched,
                          f"front end on {harness.route_in_use}, transmitter matched {harness.route_matched}")
            await check_data(outcome, harness, DATA_WORDS, prbs_words(), "short")
    outcome.write(harness)


@cocotb.test()
async def sideband(dut):
    """Repair carried to the transmitting die by the sideband, then a far die that never answers."""
    outcome = Outcome("sideband")
    bad = 11
    harness = await begin(dut, {bad: slicer_impairment(-OUT_OF_RANGE_V, "odd")})
    cycles = await harness.train("long")
    if outcome.check(cycles is not None, harness.no_link()):
        repaired = await harness.repaired()
        outcome.check(repaired == [bad], f"repair map {repaired}, bit {bad} expected")
        await check_data(outcome, harness, DATA_WORDS, random_words(13), "data")

    dut.far_silent.value = 1
    await restart(harness)
    waited = await harness.wait_failed(FAILURE_WORDS)
    status = await harness.status()
    outcome.check(waited is not None and status is not None and status["sideband_failed"] == 1,
                  f"no sideband failure within {FAILURE_WORDS} words of a silent far die (status {status})")
    outcome.check(int(dut.rx_link_up.value) == 0 and int(dut.tx_link_up.value) == 0,
                  "link-up with a silent far die")
    if waited is not None:
        outcome.figures["silent_failure_us"] = waited * WORD_PS * 1e-6
    dut.far_silent.value = 0
    outcome.write(harness)


@cocotb.test()
async def random_phases(dut):
    """Random divider phases, clock-path delays and receive word-clock phase, seen through the capture model."""
    outcome = Outcome("random_phases")
    generator = random.Random(PHASE_SEED)
    parameters = load_parameters()
    phases = [generator.randrange(CK2O_PERIOD_PS) for _ in range(LANES)]
    impairments = {bit: Impairment(clock_shift_s=generator.uniform(-0.5, 0.5) * parameters["long"].ui_s)
                   for bit in range(LANES)}
    rx_clock_phase = generator.randrange(WORD_PS)
    harness = Harness(dut, parameters, seed=PHASE_SEED)
    harness.configure(impairments, base_phase_ps=phases)
    await harness.start(rx_clock_phase_ps=rx_clock_phase)
    await harness.reset()
    cycles = await harness.train("long")
    if outcome.check(cycles is not None, harness.no_link()):
        status = await harness.status()
        outcome.check(status is not None and status["failed"] == [],
                      f"failed bits {status and status['failed']}, none expected")
        await check_data(outcome, harness, DATA_WORDS, random_words(17), "data")
    hits = harness.x_window_hits()
    outcome.figures["bits_unknown_at_word_clock"] = len(hits)
    outcome.check(hits, "no bit's unknown window covers a receive word-clock edge, so the case proves nothing")
    outcome.write(harness)


@cocotb.test()
async def reset(dut):
    """Every output of both dies known during reset and after it."""
    outcome = Outcome("reset")
    harness = Harness(dut, load_parameters())
    harness.configure()
    await harness.start()
    await Timer(RESET_CYCLES * WORD_PS, unit="ps")
    unknown = set(harness.unknown_outputs())
    await harness.reset()
    await Timer(AFTER_RESET_WORDS * WORD_PS, unit="ps")
    unknown |= set(harness.unknown_outputs())
    outcome.figures["unknown_outputs"] = len(unknown)
    outcome.check(not unknown, "unknown: " + ", ".join(sorted(unknown)))
    outcome.write(harness)
