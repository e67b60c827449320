import numpy as np

from model import superpose
from model.eye import measure_eye
from model.waveform import crossings

MODEL_STEP = 0.5e-12
MAX_LAG_UI = 32


def fold(values, ui):
    return (np.asarray(values, dtype=float) + ui / 2) % ui - ui / 2


def launch_grid(time, ck8, vdd):
    """First rising edge of ck8 at the transmit clock buffer; every launch lies a whole UI from it."""
    edges = crossings(time, ck8, vdd / 2, rising=True)
    if len(edges) < 2:
        raise ValueError("ck8 has fewer than two rising edges")
    return float(edges[0])


def model_wave(parameters, patterns, first_bit, launch, window):
    """Superposed slicer input over the run's own patterns on a fine grid of the window."""
    times = np.linspace(window[0], window[1], round((window[1] - window[0]) / MODEL_STEP) + 1)
    # Aggressor bit m changes at first_bit + m*ui in the bench's time, the victim's bit n
    # leaves at launch + n*ui
    volts = superpose.waveform(parameters, patterns["victim"], patterns["aggressor1"],
                               patterns["aggressor3"], first_bit - launch, times - launch)
    return times, volts


def compare(parameters, patterns, first_bit, window, lane_eye, ck8_rise, sample_instants, code):
    """Model eye over the run's exact patterns against the transistor eye.

    lane_eye is the transistor run's Eye (model.eye), sample_instants the even slicer's
    sampling instants in the run (its clock edges plus the aperture), and code the
    trained deskew code. Returns the three comparison figures and a note.
    """
    ui = parameters.ui_s
    victim = patterns["victim"]

    # LAUNCH OF THE VICTIM'S FIRST BIT
    # A first pass puts bit 0 at first_bit. The lane's eye then says how much later it
    # really leaves, and that launch is snapped onto the ck8 edge grid, so the model's
    # own timing is what is compared, not a fitted one.
    times, volts = model_wave(parameters, patterns, first_bit, first_bit, window)
    trial = measure_eye(times, volts, ui, victim, first_bit, parameters.reference_v, window, MAX_LAG_UI)
    shift = ((lane_eye.lag_ui + lane_eye.phase_ui) - (trial.lag_ui + trial.phase_ui)) * ui
    launch = ck8_rise + round((first_bit + shift - ck8_rise) / ui) * ui

    times, volts = model_wave(parameters, patterns, first_bit, launch, window)
    eye = measure_eye(times, volts, ui, victim, first_bit, parameters.reference_v, window, MAX_LAG_UI)

    # SAMPLING POINT AGAINST THE EYE CENTRE
    lane_centre = first_bit + (lane_eye.lag_ui + lane_eye.phase_ui) * ui
    lane_distance = float(np.median(fold(np.asarray(sample_instants) - lane_centre, ui)))
    model_centre = first_bit + (eye.lag_ui + eye.phase_ui) * ui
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
    note = f"model launch {launch * 1e12:.1f} ps, {round((launch - ck8_rise) / ui)} UI after the first ck8 rise"
    return figures, note
