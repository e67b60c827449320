import numpy as np
import pytest

import benches.lane_compare as lane_compare
from benches.lane_compare import compare, fold, launch_grid, model_wave
from model.bits import prbs
from model.eye import measure_eye
from tests.test_parameters import make_parameters

UI = 62.5e-12
FIRST_BIT = 174e-12
WINDOW = (1.8e-9, 9.5e-9)
CK8_RISE = 131e-12


@pytest.fixture
def patterns():
    count = 170
    return {"victim": prbs(7, count), "aggressor1": prbs(9, count, 0x1A5), "aggressor3": prbs(15, count, 0x2B3D)}


def lane_run(parameters, patterns, latency_ui, code=40, late_s=0.0):
    # A transistor run stood in for by the model itself, launched latency_ui after
    # the first ck8 rise, with the even slicer late_s behind the model's own instant
    launch = CK8_RISE + latency_ui * UI
    times, volts = model_wave(parameters, patterns, FIRST_BIT, launch, WINDOW)
    eye = measure_eye(times, volts, UI, patterns["victim"], FIRST_BIT, parameters.reference_v, WINDOW, 32)
    instants = launch + parameters.sample_even_s[code] + late_s + 2 * UI * np.arange(40)
    return eye, instants


def test_model_against_itself_agrees(patterns):
    parameters = make_parameters()
    eye, instants = lane_run(parameters, patterns, latency_ui=5)

    figures, _ = compare(parameters, patterns, FIRST_BIT, WINDOW, eye, CK8_RISE, instants, 40)
    assert figures["model_eye_height_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["model_eye_width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["model_sampling_error_ps"] == pytest.approx(0, abs=1e-3)


def test_larger_transistor_pulse_reads_as_height_error(patterns):
    parameters = make_parameters()
    larger = make_parameters(rise_v=(1.25 * np.asarray(parameters.rise_v)).tolist(),
                             fall_v=(1.25 * np.asarray(parameters.fall_v)).tolist(),
                             one_v=parameters.zero_v + 1.25 * (parameters.one_v - parameters.zero_v))
    eye, instants = lane_run(larger, patterns, latency_ui=5)

    base, _ = lane_run(parameters, patterns, latency_ui=5)

    figures, _ = compare(parameters, patterns, FIRST_BIT, WINDOW, eye, CK8_RISE, instants, 40)
    expected = 100 * (eye.height_v - base.height_v) / eye.height_v
    assert 15 < expected < 25
    assert figures["model_eye_height_error_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("late_ps", [3.0, -3.0])
def test_late_or_early_transistor_clock_reads_as_sampling_error(patterns, late_ps):
    parameters = make_parameters()
    eye, instants = lane_run(parameters, patterns, latency_ui=7, late_s=late_ps * 1e-12)

    figures, _ = compare(parameters, patterns, FIRST_BIT, WINDOW, eye, CK8_RISE, instants, 40)
    assert figures["model_sampling_error_ps"] == pytest.approx(3.0, abs=0.3)
    assert figures["lane_sampling_distance_ps"] - figures["model_sampling_distance_ps"] == pytest.approx(late_ps, abs=0.3)


def test_fold_keeps_half_a_ui_either_side():
    assert fold([0.0, 0.6 * UI, -0.6 * UI], UI) == pytest.approx([0.0, -0.4 * UI, 0.4 * UI])


def test_launch_grid_needs_clock_edges():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        launch_grid(time, np.zeros_like(time), 0.7)


def test_launch_grid_skips_the_early_first_edge():
    # the first edge comes 3 ps early while the supplies ramp, the rest lie on 131 ps + 125 ps*n
    time = np.arange(0, 1.2e-9, 0.25e-12)
    steady = CK8_RISE + 2 * UI * np.arange(-1, 10)
    rises = np.concatenate(([CK8_RISE - 3e-12], steady[2:]))
    ck8 = np.zeros_like(time)
    for rise in rises:
        ck8 = np.where((time >= rise - 5e-12) & (time < rise + UI - 5e-12),
                       np.clip((time - rise + 5e-12) / 10e-12, 0, 1) * 0.7, ck8)

    grid = launch_grid(time, ck8, 0.7)
    assert (grid - CK8_RISE) / UI == pytest.approx(round((grid - CK8_RISE) / UI), abs=1e-3)
    assert grid > CK8_RISE


# EYE CENTRE OF A FLAT TOP
# Return-to-middle bits whose eye is open from one bit boundary to the next, with two
# flat humps at 0.20 to 0.32 UI and 0.64 to 0.76 UI. Whichever hump is higher, the open
# interval is centred half a UI after the boundary, while the largest openings lie
# 0.44 UI (27.5 ps) apart.

LATE = 0.3 * UI  # bit boundary after its launch
MIDDLE = 0.35


def humped(bits, launch, window, first, second):
    times = np.arange(window[0], window[1], UI / 250)
    position = (times - launch - LATE) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    shape = np.interp(position % 1, [0, 0.2, 0.32, 0.48, 0.64, 0.76, 1],
                      [0, first, first, 0.3 * min(first, second), second, second, 0])
    return times, MIDDLE + (2 * np.asarray(bits)[index] - 1) * shape


def humped_lane(patterns, lane_humps, model_humps, monkeypatch, latency_ui=6, code=40):
    parameters = make_parameters()
    launch = CK8_RISE + latency_ui * UI
    times, volts = humped(patterns["victim"], launch, WINDOW, *lane_humps)
    eye = measure_eye(times, volts, UI, patterns["victim"], FIRST_BIT, MIDDLE, WINDOW, 32)
    instants = launch + parameters.sample_even_s[code] + 2 * UI * np.arange(40)

    def model_humps_wave(parameters, patterns, first_bit, launch, window):
        return humped(patterns["victim"], launch, window, *model_humps)

    monkeypatch.setattr(lane_compare, "model_wave", model_humps_wave)
    return parameters, eye, instants


@pytest.mark.parametrize("lane_humps, model_humps", [((0.20, 0.15), (0.15, 0.20)), ((0.15, 0.20), (0.20, 0.15))])
def test_flat_top_is_centred_on_its_open_interval(patterns, monkeypatch, lane_humps, model_humps):
    parameters, eye, instants = humped_lane(patterns, lane_humps, model_humps, monkeypatch)
    # sampled at 150 + 80 ps after the launch, 0.3 + 0.5 UI to the centre
    distance = fold(150e-12 + 80e-12 + UI - LATE - UI / 2, UI)

    figures, _ = compare(parameters, patterns, FIRST_BIT, WINDOW, eye, CK8_RISE, instants, 40, reference_v=MIDDLE)
    assert figures["lane_sampling_distance_ps"] == pytest.approx(distance * 1e12, abs=0.1)
    assert figures["model_sampling_distance_ps"] == pytest.approx(distance * 1e12, abs=0.1)
    assert figures["model_sampling_error_ps"] == pytest.approx(0, abs=0.1)


def test_closed_model_eye_fails(patterns, monkeypatch):
    parameters, eye, instants = humped_lane(patterns, (0.20, 0.15), (0.0, 0.0), monkeypatch)
    with pytest.raises(ValueError, match="model eye is closed"):
        compare(parameters, patterns, FIRST_BIT, WINDOW, eye, CK8_RISE, instants, 40, reference_v=MIDDLE)


def test_closed_transistor_eye_fails(patterns, monkeypatch):
    parameters, eye, instants = humped_lane(patterns, (0.20, 0.15), (0.20, 0.15), monkeypatch)
    closed = measure_eye(*humped(patterns["victim"], CK8_RISE, WINDOW, 0.2, 0.15), UI, patterns["victim"],
                         FIRST_BIT, MIDDLE + 0.3, WINDOW, 32)
    assert closed.centre_ui is None
    with pytest.raises(ValueError, match="transistor eye is closed"):
        compare(parameters, patterns, FIRST_BIT, WINDOW, closed, CK8_RISE, instants, 40, reference_v=MIDDLE)


@pytest.mark.parametrize("spoil", ["no aggressor3", "no eye", "no instants", "instant nan", "instants text",
                                   "centre nan", "ck8 nan", "code"])
def test_missing_or_garbled_input_fails(patterns, monkeypatch, spoil):
    parameters, eye, instants = humped_lane(patterns, (0.20, 0.15), (0.20, 0.15), monkeypatch)
    ck8, code = CK8_RISE, 40
    if spoil == "no aggressor3":
        patterns = {name: bits for name, bits in patterns.items() if name != "aggressor3"}
    if spoil == "no eye":
        eye = None
    if spoil == "no instants":
        instants = []
    if spoil == "instant nan":
        instants = instants.copy()
        instants[3] = np.nan
    if spoil == "instants text":
        instants = ["late"] * 4
    if spoil == "centre nan":
        eye.centre_ui = np.nan
    if spoil == "ck8 nan":
        ck8 = np.nan
    if spoil == "code":
        code = 128

    with pytest.raises(ValueError):
        compare(parameters, patterns, FIRST_BIT, WINDOW, eye, ck8, instants, code, reference_v=MIDDLE)
