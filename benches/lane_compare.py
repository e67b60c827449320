import math

import numpy as np

from model import superpose
from model.eye import Eye, measure_eye
from model.waveform import crossings

MODEL_STEP = 0.5e-12
MAX_LAG_UI = 32
PATTERNS = ("victim", "aggressor1", "aggressor3")


def fold(values, ui):
    return (np.asarray(values, dtype=float) + ui / 2) % ui - ui / 2


def launch_grid(time, ck8, vdd):
    """Last rising edge of ck8 at the transmit clock buffer; every launch lies a whole UI from it."""
    # The first edges come up to 4 ps early while the supplies ramp, so the grid is
    # taken from the end of the run.
    edges = crossings(time, ck8, vdd / 2, rising=True)
    if len(edges) < 2:
        raise ValueError("ck8 has fewer than two rising edges")
    return float(edges[-1])


def model_wave(parameters, patterns, first_bit, launch, window):
    """Superposed slicer input over the run's own patterns on a fine grid of the window."""
    times = np.linspace(window[0], window[1], round((window[1] - window[0]) / MODEL_STEP) + 1)
    # Aggressor bit m changes at first_bit + m*ui in the bench's time, the victim's bit n
    # leaves at launch + n*ui
    volts = superpose.waveform(parameters, patterns["victim"], patterns["aggressor1"],
                               patterns["aggressor3"], first_bit - launch, times - launch)
    return times, volts


def compare(parameters, patterns, first_bit, window, lane_eye, ck8_rise, sample_instants, code, reference_v=None):
    """Model eye over the run's exact patterns against the transistor eye.

    lane_eye is the transistor run's Eye (model.eye) at the lane's reference,
    sample_instants the even slicer's sampling instants in the run (its clock edges plus
    the aperture), code the trained deskew code and reference_v the trained reference
    (the middle code's when not given), at which the model's eye is measured. Each eye's
    centre is the middle of its open interval. Returns the comparison figures and a note.
    """
    ui = parameters.ui_s
    reference_v = parameters.reference_v if reference_v is None else reference_v

    # CHECKS
    missing = [name for name in PATTERNS if name not in patterns]
    if missing:
        raise ValueError(f"no {' or '.join(missing)} pattern to compare")
    victim = patterns["victim"]
    if not isinstance(lane_eye, Eye):
        raise ValueError("no transistor eye to compare")
    try:
        sample_instants = np.asarray(sample_instants, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("sampling instants must be a list of times") from None
    if sample_instants.ndim != 1 or len(sample_instants) == 0 or not np.all(np.isfinite(sample_instants)):
        raise ValueError("sampling instants must be a non-empty list of finite times")
    if not all(math.isfinite(value) for value in (lane_eye.height_v, lane_eye.width_ui, ck8_rise, reference_v, *window)):
        raise ValueError("the transistor eye, the ck8 edge, the reference and the window must be finite")
    if not 0 <= code < len(parameters.sample_even_s):
        raise ValueError(f"deskew code {code} lies outside the table")
    lane_centre_ui = _centre(lane_eye, "transistor")
    if lane_eye.width_ui <= 0:
        raise ValueError("the transistor eye is closed at its reference")

    # LAUNCH OF THE VICTIM'S FIRST BIT
    # A first pass puts bit 0 at first_bit. The lane's eye then says how much later it
    # really leaves, and that launch is snapped onto the ck8 edge grid, so the model's
    # own timing is what is compared, not a fitted one.
    times, volts = model_wave(parameters, patterns, first_bit, first_bit, window)
    trial = measure_eye(times, volts, ui, victim, first_bit, reference_v, window, MAX_LAG_UI)
    shift = (lane_centre_ui - _centre(trial, "model")) * ui
    launch = ck8_rise + round((first_bit + shift - ck8_rise) / ui) * ui

    times, volts = model_wave(parameters, patterns, first_bit, launch, window)
    eye = measure_eye(times, volts, ui, victim, first_bit, reference_v, window, MAX_LAG_UI)

    # SAMPLING POINT AGAINST THE EYE CENTRE
    lane_centre = first_bit + lane_centre_ui * ui
    lane_distance = float(np.median(fold(sample_instants - lane_centre, ui)))
    model_centre = first_bit + _centre(eye, "model") * ui
    model_distance = float(fold(launch + parameters.sample_even_s[code] - model_centre, ui))

    figures = {
        "model_eye_height_mv": eye.height_v * 1e3,
        "model_eye_width_ui": eye.width_ui,
        "model_eye_height_error_pct": 100 * abs(eye.height_v - lane_eye.height_v) / abs(lane_eye.height_v),
        "model_eye_width_error_pct": 100 * abs(eye.width_ui - lane_eye.width_ui) / lane_eye.width_ui,
        "model_sampling_error_ps": abs(model_distance - lane_distance) * 1e12,
        "model_sampling_distance_ps": model_distance * 1e12,
        "lane_sampling_distance_ps": lane_distance * 1e12,
    }
    note = (f"model launch {launch * 1e12:.1f} ps on the grid of the ck8 rise at {ck8_rise * 1e12:.1f} ps,"
            f" model eye at {reference_v * 1e3:.1f} mV")
    return figures, note


def _centre(eye, name):
    if eye.centre_ui is None:
        raise ValueError(f"the {name} eye is closed at its reference, so it has no centre")
    if not math.isfinite(eye.centre_ui):
        raise ValueError(f"the {name} eye's centre is not a finite number")
    return eye.centre_ui
