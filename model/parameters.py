import json
import math
from dataclasses import dataclass, fields

import numpy as np

TRIM_CODES = 32
DESKEW_CODES = 128
ROUTES = ("long", "short")
SETTLING_SPAN_UI = 2  # end value of an edge response, one ck8 period

TEXT_FIELDS = ("route", "corner", "generated_by")
PULSE_FIELDS = ("rise_v", "fall_v", "aggressor_low_v", "aggressor_high_v", "clock_aggressor_v")
TABLE_LENGTHS = {"trim_offset_v": TRIM_CODES,
                 "reference_trim_v": TRIM_CODES,
                 "sample_even_s": DESKEW_CODES,
                 "sample_odd_s": DESKEW_CODES}
POSITIVE_FIELDS = ("vdd", "ui_s", "step_s")


@dataclass
class Parameters:
    """One route at one corner, as seen by the link model.

    Every time is counted from the launch edge, the vdd/2 crossing of a rising
    ck8 edge at the input of tx_clock_buffer. Serial bit n leaves on the edge
    n*ui_s later. Each pulse holds samples step_s apart from its start time and
    is zero outside them. The victim is described by its two edge responses,
    which are zero before their start and hold the step between the steady
    levels after their last sample, reached along an exponential tail where
    one is given. Fields left at None count as missing.
    """

    route: str = None
    corner: str = None
    generated_by: str = None

    vdd: float = None
    ui_s: float = None
    step_s: float = None

    # LEVELS AT THE SLICER INPUT
    zero_v: float = None
    one_v: float = None
    reference_v: float = None  # at the middle reference trim code
    reference_trim_v: list = None  # reference at each trim code, less reference_v
    clock_average_v: float = None  # mean of the receive clock pads, which the reference follows

    # VICTIM EDGES
    edge_start_s: float = None
    rise_v: list = None  # from steady zero, then one_v - zero_v
    fall_v: list = None  # from steady one, then zero_v - one_v
    rise_tail_s: float = None  # time constant from the last sample to the step, 0 for none
    fall_tail_s: float = None

    # CROSSTALK PULSES, LESS ZERO_V
    aggressor_start_s: float = None  # from the launch of the aggressor bit
    aggressor_low_v: list = None  # aggressor on line 1
    aggressor_high_v: list = None  # aggressor on line 3
    clock_aggressor_start_s: float = None
    clock_aggressor_v: list = None  # differential, receive clock pair
    clock_slope_v_per_s: float = None

    # SLICER
    trim_offset_v: list = None  # input-referred offset at each trim code
    aperture_s: float = None
    decision_time_s: float = None  # to resolve 5 mV

    # CLOCK PATH
    sample_even_s: list = None  # sampling instant at each deskew code, aperture included
    sample_odd_s: list = None
    data_crossing_s: float = None  # mid-level crossing of a data edge at the slicer input

    # ENERGY
    energy_pj_per_bit: float = None
    energy_breakdown_fj: dict = None  # per block group, fJ/b

    def validate(self):
        missing = [item.name for item in fields(self) if getattr(self, item.name) is None]
        if missing:
            raise ValueError(f"parameters: missing {', '.join(missing)}")

        for name in TEXT_FIELDS:
            if not isinstance(getattr(self, name), str):
                raise ValueError(f"parameters: {name} must be text")
        if self.route not in ROUTES:
            raise ValueError(f"parameters: route must be one of {', '.join(ROUTES)},"
                             f" got '{self.route}'")

        # SCALARS
        for item in fields(self):
            name = item.name
            if name in TEXT_FIELDS or name in PULSE_FIELDS or name in TABLE_LENGTHS:
                continue
            if name == "energy_breakdown_fj":
                continue
            _finite_number(name, getattr(self, name))
        for name in POSITIVE_FIELDS:
            if getattr(self, name) <= 0:
                raise ValueError(f"parameters: {name} must be positive, got {getattr(self, name)}")
        if self.one_v <= self.zero_v:
            raise ValueError(f"parameters: one_v ({self.one_v} V) must lie above"
                             f" zero_v ({self.zero_v} V)")
        if self.clock_slope_v_per_s == 0:
            raise ValueError("parameters: clock_slope_v_per_s must not be zero")
        for name in ("decision_time_s", "rise_tail_s", "fall_tail_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"parameters: {name} must not be negative")

        # ARRAYS
        for name in PULSE_FIELDS:
            _finite_array(name, getattr(self, name))
        for name, length in TABLE_LENGTHS.items():
            values = _finite_array(name, getattr(self, name))
            if len(values) != length:
                raise ValueError(f"parameters: {name} holds {len(values)} values,"
                                 f" {length} are needed")

        if not isinstance(self.energy_breakdown_fj, dict):
            raise ValueError("parameters: energy_breakdown_fj must map block groups to fJ/b")
        for group, value in self.energy_breakdown_fj.items():
            _finite_number(f"energy_breakdown_fj[{group}]", value)
        return self

    def to_dict(self):
        values = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray) or item.name in PULSE_FIELDS + tuple(TABLE_LENGTHS):
                value = [float(number) for number in value]
            elif isinstance(value, dict):
                value = {str(key): float(number) for key, number in value.items()}
            elif item.name not in TEXT_FIELDS:
                value = float(value)
            values[item.name] = value
        return values

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ValueError("parameters: expected an object of named fields")
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ValueError(f"parameters: unknown {', '.join(unknown)}")
        missing = [item.name for item in fields(cls) if item.name not in values]
        if missing:
            raise ValueError(f"parameters: missing {', '.join(missing)}")
        return cls(**values).validate()

    def save(self, path):
        self.validate()
        with open(path, "w") as file:
            json.dump(self.to_dict(), file, indent=1)
            file.write("\n")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as file:
                values = json.load(file)
        except FileNotFoundError:
            raise ValueError(f"{path}: no such file") from None
        except (OSError, UnicodeDecodeError) as error:
            raise ValueError(f"{path}: cannot read ({error})") from None
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        try:
            return cls.from_dict(values)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None


def _finite_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"parameters: {name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"parameters: {name} is not finite")


def _finite_array(name, values):
    if isinstance(values, (str, bytes, dict)):
        raise ValueError(f"parameters: {name} must be a list of numbers")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"parameters: {name} must be a list of numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"parameters: {name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"parameters: {name} holds a non-finite value")
    return array


# EDGE SETTLING

def edge_settling_pct(parameters):
    """End value of each edge response against the step between the steady levels, in percent.

    The end value is the mean over the last SETTLING_SPAN_UI of the stored
    response. Returns (rise, fall), negative where the edge falls short.
    """
    parameters.validate()
    step = parameters.one_v - parameters.zero_v
    count = int(round(SETTLING_SPAN_UI * parameters.ui_s / parameters.step_s)) + 1
    errors = []
    for values, sign in ((parameters.rise_v, 1.0), (parameters.fall_v, -1.0)):
        values = np.asarray(values, dtype=float)
        if len(values) < count:
            raise ValueError(f"parameters: an edge response holds {len(values)} samples,"
                             f" {count} are needed for its end value")
        end = float(values[-count:].mean())
        errors.append(100.0 * (sign * end - step) / step)
    return tuple(errors)


def edge_settling_error_pct(parameters):
    """The larger in magnitude of the two edge settling errors, signed."""
    return max(edge_settling_pct(parameters), key=abs)
