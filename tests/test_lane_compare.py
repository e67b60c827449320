import numpy as np
import pytest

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
