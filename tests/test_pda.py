import json
import math

import pytest

from model.pda import (Q_1E15, Pulse, bathtub, budget, contour, eye_at, eye_height, eye_scan, eye_width,
                       sampling_phase, timing_margin, victim_cursors, worst_crosstalk)
from test_parameters import UI, make_parameters

STEP = UI / 8
NOISE_UI = Q_1E15 * 1e-3 / 0.2  # 1e-15 noise on an eye edge of 0.2 V a UI
JITTER_UI = Q_1E15 * 0.4e-12 / UI


def sampled(*cursors, step=UI):
    return Pulse(0.0, step, list(cursors))


# PEAK DISTORTION

def test_three_cursors():
    opening = eye_at(sampled(-0.02, 0.2, 0.05), [], UI, UI)

    assert opening.top_v == pytest.approx(0.18)
    assert opening.bottom_v == pytest.approx(0.05)
    assert opening.height_v == pytest.approx(0.13)


def test_negative_post_cursor():
    victim = sampled(0.03, 0.25, -0.04, 0.01)

    assert eye_at(victim, [], UI, UI).top_v == pytest.approx(0.21)
    assert eye_height(victim, [], UI, UI) == pytest.approx(0.25 - 0.08)


def test_cursors_between_samples():
    # halfway between samples each cursor is the mean of its neighbours
    victim = sampled(0.0, 0.1, 0.3, 0.1, 0.0, step=UI / 2)

    assert eye_height(victim, [], 1.25 * UI, UI) == pytest.approx(0.2 - 0.05)


# Line 1 is worst at half a UI (rise 10 mV), line 3 at whole UIs (fall 4 mV,
# rise 2 mV). Taken at one common alignment they would cost 12 mV, not 16.
LINE_1 = sampled(0.0, 0.01, -0.006, 0.0, step=UI / 2)
LINE_3 = sampled(-0.004, 0.001, 0.002, 0.0, step=UI / 2)


def test_worst_alignment_of_each_aggressor():
    assert worst_crosstalk(LINE_1, UI) == pytest.approx((0.0, 0.01))
    assert worst_crosstalk(LINE_3, UI) == pytest.approx((0.004, 0.002))


@pytest.mark.parametrize("aggressors", [[LINE_1, LINE_3], [LINE_3, LINE_1]])
def test_two_aggressors_in_either_order(aggressors):
    opening = eye_at(sampled(-0.02, 0.2, 0.05), aggressors, UI, UI)

    assert opening.top_v == pytest.approx(0.18 - 0.004)
    assert opening.bottom_v == pytest.approx(0.05 + 0.012)
    assert opening.height_v == pytest.approx(0.13 - 0.016)


@pytest.mark.parametrize("volts, message", [([], "empty"), ([0.0, math.nan], "non-finite"),
                                            ([0.1, math.inf], "non-finite")])
def test_bad_pulse_is_rejected(volts, message):
    with pytest.raises(ValueError, match=message):
        Pulse(0.0, STEP, volts)


def test_bad_pulse_in_a_set_is_rejected():
    with pytest.raises(ValueError, match="aggressor_high_v"):
        eye_scan(make_parameters(aggressor_high_v=[0.0, math.nan]))
    with pytest.raises(ValueError, match="victim_v"):
        contour(make_parameters(victim_v=[]))


# EYE OF THE TRAPEZOID
# The hand-made set has a 0.2 V trapezoid with quarter-UI edges, flat from
# 0.125 to 0.875 UI after the data crossing, and worst crosstalk of 5 mV down
# and 10 mV up. Against 0.2 V the upper eye has 95 mV and the lower 90 mV.

def test_trapezoid_height_and_width():
    parameters = make_parameters()
    scan = eye_scan(parameters)

    assert max(scan.height_v) == pytest.approx(0.185)
    # edges where 0.2 V*s = 0.11 V on the rising side and 0.09 V on the falling side
    assert eye_width(scan, 0.2) == pytest.approx(0.9875 - 0.0125)


def test_trapezoid_contour():
    parameters = make_parameters()
    edges = contour(parameters)

    assert edges.height_v == pytest.approx(0.185 - 2 * Q_1E15 * 1e-3)
    assert edges.left_ui == pytest.approx(0.0125 + NOISE_UI / 4 + JITTER_UI)
    assert edges.right_ui == pytest.approx(0.9875 - NOISE_UI / 4 - JITTER_UI)


def test_contour_noise_and_jitter_separately():
    parameters = make_parameters()
    clean = contour(parameters, noise_v=0, jitter_s=0)
    noisy = contour(parameters, jitter_s=0)
    jittery = contour(parameters)

    assert clean.height_v - jittery.height_v == pytest.approx(15.88e-3)
    assert noisy.height_v == pytest.approx(jittery.height_v)
    assert jittery.left_ui - noisy.left_ui == pytest.approx(7.94 * 0.4e-12 / UI)
    assert noisy.right_ui - jittery.right_ui == pytest.approx(7.94 * 0.4e-12 / UI)


# TIMING MARGIN OF A DIAMOND EYE
# A triangular pulse that rises for one UI and falls for the next gives an
# eye whose opening grows by 0.2 V a UI from each crossing. With quiet
# neighbours the 1e-15 contour spans NOISE_UI + JITTER_UI to 1 less that.

def diamond(**changes):
    start = 2 * UI
    volts = [0.2 * min(index, 16 - index) / 8 for index in range(17)]
    values = dict(victim_start_s=start, victim_v=volts, data_crossing_s=start + UI / 2,
                  aggressor_low_v=[0.0], aggressor_high_v=[0.0])
    values.update(changes)
    return make_parameters(**values)


@pytest.mark.parametrize("phase", [0.5, 0.3, 0.8, 0.95, -0.5 + 1e-9])
def test_diamond_timing_margin(phase):
    edge = NOISE_UI + JITTER_UI
    expected = min(phase % 1 - edge, 1 - edge - phase % 1)

    assert timing_margin(diamond(), phase) == pytest.approx(expected)


def test_victim_cursors_at_a_phase():
    # three quarters up the rise, and a quarter down the fall one UI later
    index, values = victim_cursors(diamond(), 0.25)

    assert index.tolist() == [-1, 0, 1, 2]
    assert values == pytest.approx([0, 0.15, 0.05, 0])


def test_clock_crosstalk_takes_timing_margin():
    # 3 mV of crosstalk on a clock edge of 30 mV/ps moves the instant by 0.1 ps
    quiet = timing_margin(diamond(), 0.5)
    shaken = timing_margin(diamond(clock_aggressor_v=[0.0, 0.003, 0.0]), 0.5)

    assert quiet - shaken == pytest.approx(0.1e-12 / UI)


def test_diamond_budget():
    figures = budget(diamond(), 0.5)
    edge = NOISE_UI + JITTER_UI

    assert figures["eye_height_mv"] == pytest.approx(200 - 2 * 7.94)
    assert figures["eye_width_ui"] == pytest.approx(1 - 2 * edge)
    assert figures["timing_margin_ui"] == pytest.approx(0.5 - edge)
    assert figures["cursor_sum_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["pda_eye_height_mv"] == pytest.approx(200)
    assert figures["pda_eye_width_ui"] == pytest.approx(1)
    assert figures["clock_crosstalk_ps"] == 0


def test_closed_eye_gives_negative_margin():
    # 120 mV of crosstalk lifts the lower eye to 0.22 V, above the 0.15 V reference
    parameters = diamond(aggressor_low_v=[0.12], reference_v=0.15)
    edges = contour(parameters)

    assert edges.width_ui == 0
    assert timing_margin(parameters, 0.5, edges) < 0


# SAMPLING PHASE

@pytest.mark.parametrize("slicer, code, phase", [
    ("odd", 0, (150 - 132.8125) / 62.5),
    ("even", 0, (150 - 132.8125) / 62.5),
    ("odd", 31, (150 + 62 - 132.8125) / 62.5 - 1),
])
def test_sampling_phase_is_folded(slicer, code, phase):
    assert sampling_phase(make_parameters(), slicer, code) == pytest.approx(phase)


def test_sampling_phase_follows_clock_shift():
    shifted = sampling_phase(make_parameters(), "odd", 0, clock_shift_s=-20e-12)

    assert shifted == pytest.approx((150 - 20 - 132.8125) / 62.5 + 1)


@pytest.mark.parametrize("slicer, code", [("both", 0), ("odd", 128), ("even", -1)])
def test_bad_slicer_or_code_is_rejected(slicer, code):
    with pytest.raises(ValueError):
        sampling_phase(make_parameters(), slicer, code)


# COMMAND LINE

def test_command_line_prints_the_budget(tmp_path, run_cli, figures):
    path = tmp_path / "diamond.json"
    diamond().save(path)
    result = run_cli("model.pda", path, "--phase", 0.3)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["timing_margin_ui"] == pytest.approx(0.3 - NOISE_UI - JITTER_UI, abs=1e-6)
    assert values["eye_height_mv"] == pytest.approx(200 - 15.88, abs=1e-3)


def test_command_line_fails_on_a_missing_key(tmp_path, run_cli):
    path = tmp_path / "broken.json"
    values = diamond().to_dict()
    del values["victim_v"]
    path.write_text(json.dumps(values))
    result = run_cli("model.pda", path, "--deskew", 3)

    assert result.returncode != 0
    assert "missing victim_v" in result.stderr


# BATHTUB OF THE DIAMOND EYE
# Near its left crossing the diamond's margin at the threshold is linear in phase,
# so jitter and noise add in quadrature: Q(m / sqrt(noise^2 + (slope*jitter)^2)).

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def test_bathtub_without_jitter_is_q_of_the_margin():
    parameters = diamond()
    phases = [0.05, 0.1, 0.5]
    scan = eye_scan(parameters, phases)
    margins = [min(top - 0.2, 0.2 - bottom) for top, bottom in zip(scan.top_v, scan.bottom_v)]

    rates = bathtub(parameters, phases, threshold_v=0.2, noise_v=2e-3, jitter_s=0)
    for rate, margin in zip(rates, margins):
        assert rate == pytest.approx(q_function(margin / 2e-3), rel=1e-9)


def test_bathtub_adds_jitter_in_quadrature_on_a_linear_edge():
    parameters = diamond()
    slope = (eye_scan(parameters, [0.06, 0.08]).top_v - 0.2)
    slope = float(slope[1] - slope[0]) / (0.02 * UI)  # volts a second
    phase = 0.07
    margin = float(eye_scan(parameters, [phase, 0.5]).top_v[0]) - 0.2
    jitter = 0.4e-12
    expected = q_function(margin / math.hypot(1e-3, slope * jitter))

    rate = bathtub(parameters, [phase], threshold_v=0.2, noise_v=1e-3, jitter_s=jitter)[0]
    assert rate == pytest.approx(expected, rel=0.02)
    assert rate > bathtub(parameters, [phase], threshold_v=0.2, noise_v=1e-3, jitter_s=0)[0]


def test_bathtub_is_lowest_inside_the_eye():
    rates = bathtub(diamond(), [0.02, 0.5, 0.98], threshold_v=0.2)
    assert rates[1] < 1e-15 < min(rates[0], rates[2])


@pytest.mark.parametrize("noise, jitter", [(0, 0.4e-12), (-1e-3, 0.4e-12), (1e-3, -1e-12), (math.nan, 0)])
def test_bathtub_rejects_bad_noise_or_jitter(noise, jitter):
    with pytest.raises(ValueError):
        bathtub(diamond(), [0.5], noise_v=noise, jitter_s=jitter)
