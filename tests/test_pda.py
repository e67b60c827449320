import json
import math

import pytest

import numpy as np

from model.pda import (Q_1E15, Edge, Pulse, bathtub, budget, contour, eye_at, eye_height, eye_scan, eye_width,
                       clock_shifts_s, pattern_crossing_ui, sampling_phase, timing_margin, victim_cursors, victim_kernels,
                       worst_crosstalk, worst_levels, worst_pulls)
from test_parameters import UI, ZERO, make_parameters

STEP = UI / 8
NOISE_UI = Q_1E15 * 1e-3 / 0.2  # 1e-15 noise on an eye edge of 0.2 V a UI
JITTER_UI = Q_1E15 * 0.4e-12 / UI


def sampled(*cursors, step=UI):
    return Pulse(0.0, step, list(cursors))


def step_of(pulse, step):
    # sum of the pulse repeated every UI, until every copy has ended
    per_ui = round(UI / step)
    pulse = np.asarray(pulse, dtype=float)
    length = len(pulse) + per_ui
    rise = np.zeros(length)
    for shift in range(0, length, per_ui):
        part = pulse[:length - shift]
        rise[shift:shift + len(part)] += part
    return rise


def linear(*cursors, step=UI):
    """Rising and falling edges of a linear line whose isolated 1 has these samples."""
    rise = step_of(cursors, step)
    return Edge(0.0, step, rise, rise[-1]), Edge(0.0, step, -rise, -rise[-1])


def edges(rise, fall, step=UI):
    return Edge(0.0, step, rise[:-1], rise[-1]), Edge(0.0, step, fall[:-1], fall[-1])


# PEAK DISTORTION OF A LINEAR LINE

def test_three_cursors():
    opening = eye_at(linear(-0.02, 0.2, 0.05), [], UI, UI)

    assert opening.top_v == pytest.approx(0.18)
    assert opening.bottom_v == pytest.approx(0.05)
    assert opening.height_v == pytest.approx(0.13)


def test_negative_post_cursor():
    victim = linear(0.03, 0.25, -0.04, 0.01)

    assert eye_at(victim, [], UI, UI).top_v == pytest.approx(0.21)
    assert eye_height(victim, [], UI, UI) == pytest.approx(0.25 - 0.08)


def test_cursors_between_samples():
    # halfway between samples each cursor is the mean of its neighbours
    victim = linear(0.0, 0.1, 0.2, 0.1, 0.0, step=UI / 2)

    assert eye_height(victim, [], 1.25 * UI, UI) == pytest.approx(0.15 - 0.05)


# Line 1 is worst at half a UI (rise 10 mV), line 3 at whole UIs (fall 4 mV,
# rise 2 mV). Taken at one common alignment they would cost 12 mV, not 16.
LINE_1 = sampled(0.0, 0.01, -0.006, 0.0, step=UI / 2)
LINE_3 = sampled(-0.004, 0.001, 0.002, 0.0, step=UI / 2)


def test_worst_alignment_of_each_aggressor():
    assert worst_crosstalk(LINE_1, UI) == pytest.approx((0.0, 0.01))
    assert worst_crosstalk(LINE_3, UI) == pytest.approx((0.004, 0.002))


def test_each_pull_at_its_own_alignment():
    # line 1 pulls down 6 mV at whole UIs and pushes up 10 mV at half a UI
    assert worst_pulls(LINE_1, UI) == pytest.approx((0.006, 0.01))
    assert worst_pulls(LINE_3, UI) == pytest.approx((0.004, 0.002))


@pytest.mark.parametrize("aggressors", [[LINE_1, LINE_3], [LINE_3, LINE_1]])
def test_two_aggressors_in_either_order(aggressors):
    opening = eye_at(linear(-0.02, 0.2, 0.05), aggressors, UI, UI)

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
    with pytest.raises(ValueError, match="rise_v"):
        contour(make_parameters(rise_v=[]))


# PEAK DISTORTION OF EDGES
# Edges sampled a UI apart, read one UI after the launch of the sampled bit:
# a slow rise (0.4, then 1.1, then 1.0 V) and a fast fall (-1.2, then -0.9,
# then -1.0 V). Counting the settled level of bit n-2 and the transitions at
# bits n-1 and n, the patterns (b_n b_n-1 b_n-2) give
#   ones:  111 1.0   110 1.1   101 1 - 0.9 + 0.4 = 0.5   100 0.4
#   zeros: 011 -0.2  010 -0.1  001 0.1                   000 0.0
# so the lowest one is 0.4 V and the highest zero 0.1 V. The isolated 1 of the
# same edges has cursors 0.4, -0.1 and 0.1, from which the pulse method would
# claim 0.3 and 0.1 V.

RISE = [0.0, 0.4, 1.1, 1.0]
FALL = [0.0, -1.2, -0.9, -1.0]


def test_asymmetric_edges_by_hand():
    opening = eye_at(edges(RISE, FALL), [], UI, UI)

    assert opening.top_v == pytest.approx(0.4)
    assert opening.bottom_v == pytest.approx(0.1)
    assert opening.height_v == pytest.approx(0.3)


def test_mirrored_edges_mirror_the_eye():
    # the rise of one line is the fall of the other turned over, so a zero of
    # one is the complement of a one of the other
    mirrored = edges([-value for value in FALL], [-value for value in RISE])
    opening = eye_at(mirrored, [], UI, UI)

    assert opening.top_v == pytest.approx(1.0 - 0.1)
    assert opening.bottom_v == pytest.approx(1.0 - 0.4)


def test_kernels_of_the_asymmetric_edges():
    pulse, pair = victim_kernels(*edges(RISE, FALL), UI)

    assert pulse.at(UI * np.arange(1, 6)) == pytest.approx([0.4, -0.1, 0.1, 0.0, 0.0], abs=1e-12)
    assert pair.at(UI * np.arange(1, 5)) == pytest.approx([-0.8, 0.2, 0.0, 0.0], abs=1e-12)


def test_worst_levels_of_independent_cursors_take_each_by_sign():
    lowest, highest = worst_levels([[0.03, 0.25, -0.04, 0.01]], [[0.0] * 4], [-1, 0, 1, 2])

    assert lowest[0] == pytest.approx(0.25 - 0.04)
    assert highest[0] == pytest.approx(0.03 + 0.01)


@pytest.mark.parametrize("index", [[-1, 1, 2], [0, 2, 3]])
def test_worst_levels_need_a_consecutive_index_with_a_main_cursor(index):
    with pytest.raises(ValueError, match="index"):
        worst_levels([[0.1, 0.2, 0.0]], [[0.0] * 3], index)


def wavy_rise():
    # a rise with a small pre-cursor, an overshoot and a ring, 0.2 V in the end
    time = np.arange(0, 12 * UI, UI / 8)
    rise = 0.2 * np.clip((time - 2 * UI) / (0.6 * UI), 0, 1)
    rise += 0.004 * np.clip((time - 1.2 * UI) / UI, 0, 1) * (time < 2.2 * UI)
    rise += 0.03 * np.exp(-(time - 3 * UI) / UI) * np.cos(2 * np.pi * (time - 3 * UI) / (2.5 * UI)) * (time > 3 * UI)
    return rise


def test_linear_edges_give_the_pulse_eye():
    # f = -r: the eye must equal peak distortion of the isolated 1 by cursor signs
    rise = wavy_rise()
    parameters = make_parameters(rise_v=rise.tolist(), fall_v=(-rise).tolist(), aggressor_low_v=[0.0],
                                 aggressor_high_v=[0.0])
    phases = np.linspace(-0.4, 1.4, 37)
    scan = eye_scan(parameters, phases)

    held = np.concatenate([rise, [0.2] * 9])  # the model holds the steady step after the samples
    pulse = Pulse(0.0, UI / 8, held - np.concatenate([np.zeros(8), held[:-8]]))
    for phase, top, bottom in zip(phases, scan.top_v, scan.bottom_v):
        index, values = victim_cursors(parameters, phase)
        time = parameters.data_crossing_s + phase * UI + index * UI
        cursors = pulse.at(time)
        main = cursors[index == 0][0]
        others = cursors[index != 0]
        # the kernels are cut once they stay within 20 uV (1e-4 of the step)
        assert top - ZERO == pytest.approx(main + np.minimum(others, 0).sum(), abs=1e-4)
        assert bottom - ZERO == pytest.approx(np.maximum(others, 0).sum(), abs=1e-4)
        assert values == pytest.approx(cursors[:len(values)], abs=2e-5)


def test_asymmetric_fall_changes_the_eye():
    # a fall 20% quicker than the rise: the pulse method on the isolated 1 no longer holds
    rise = wavy_rise()
    fall = -np.concatenate([rise[2:], [rise[-1]] * 2])
    linear_scan = eye_scan(make_parameters(rise_v=rise.tolist(), fall_v=(-rise).tolist()))
    scan = eye_scan(make_parameters(rise_v=rise.tolist(), fall_v=fall.tolist()))
    assert np.max(np.abs(scan.height_v - linear_scan.height_v)) > 1e-3


def test_edge_tail_is_exponential():
    edge = Edge(0.0, UI, [0.0, 0.1, 0.18], 0.2, tail_s=2 * UI)

    assert edge.at([2 * UI, 4 * UI, 6 * UI]) == pytest.approx([0.18, 0.2 - 0.02 / math.e, 0.2 - 0.02 / math.e ** 2])
    assert Edge(0.0, UI, [0.0, 0.1, 0.18], 0.2).at(2.5 * UI) == pytest.approx(0.2)


def test_negative_tail_is_rejected():
    with pytest.raises(ValueError, match="tail"):
        Edge(0.0, UI, [0.0, 0.1], 0.2, tail_s=-1e-12)


def test_kernels_follow_the_tails():
    # rise 10% and fall 5% short at their last samples, both with a one-UI tail
    rise = Edge(0.0, UI, [0.0, 0.5, 0.9], 1.0, tail_s=UI)
    fall = Edge(0.0, UI, [0.0, -0.7, -0.95], -1.0, tail_s=UI)
    pulse, pair = victim_kernels(rise, fall, UI)
    times = UI * np.array([1, 2, 3, 4])
    decay = math.exp(-1)

    assert pulse.at(times) == pytest.approx([0.5, 0.9 - 0.7, 1 - 0.1 * decay - 0.95,
                                             -0.1 * decay ** 2 + 0.05 * decay], abs=1e-12)
    assert pair.at(times) == pytest.approx([-0.2, -0.05, -0.05 * decay, -0.05 * decay ** 2], abs=1e-12)
    assert abs(pulse.volts[-1]) < 1e-4 and abs(pair.volts[-1]) < 1e-4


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
    rise = step_of(volts, UI / 8)
    values = dict(edge_start_s=start, rise_v=rise.tolist(), fall_v=(-rise).tolist(), data_crossing_s=start + UI / 2,
                  aggressor_low_v=[0.0], aggressor_high_v=[0.0])
    values.update(changes)
    return make_parameters(**values)


@pytest.mark.parametrize("phase", [0.5, 0.3, 0.8, 0.95, -0.5 + 1e-9])
def test_diamond_timing_margin(phase):
    edge = NOISE_UI + JITTER_UI
    expected = min(phase % 1 - edge, 1 - edge - phase % 1)

    assert timing_margin(diamond(), phase, "even") == pytest.approx(expected)


def test_victim_cursors_at_a_phase():
    # three quarters up the rise, and a quarter down the fall one UI later
    index, values = victim_cursors(diamond(), 0.25)

    assert index.tolist()[:4] == [-1, 0, 1, 2]
    assert values == pytest.approx([0, 0.15, 0.05] + [0] * (len(values) - 3))


def test_clock_crosstalk_takes_timing_margin():
    # 3 mV of crosstalk on a clock edge of 30 mV/ps moves the instant by 0.1 ps
    quiet = timing_margin(diamond(), 0.5, "even")
    shaken = timing_margin(diamond(clock_aggressor_v=[0.0, 0.003, 0.0]), 0.5, "even")

    assert quiet - shaken == pytest.approx(0.1e-12 / UI)


# CLOCK SHIFT ON EACH SIDE
# 30 mV up and, one UI later, 9 mV down on a clock edge of 30 mV/ps. A push-up moves
# the even slicer's instant 1.0 ps earlier and the odd slicer's 1.0 ps later, and the
# pull-down moves each 0.3 ps the other way.

ASYMMETRIC_CLOCK = [0.0, 0.030] + [0.0] * 7 + [-0.009, 0.0]


@pytest.mark.parametrize("slicer, shifts", [("even", (1.0e-12, 0.3e-12)), ("odd", (0.3e-12, 1.0e-12))])
def test_clock_shift_on_each_side(slicer, shifts):
    assert clock_shifts_s(diamond(clock_aggressor_v=ASYMMETRIC_CLOCK), slicer) == pytest.approx(shifts)


@pytest.mark.parametrize("slicer, phase, expected_ps", [
    # contour edges at 5.657 ps and 56.843 ps (2.481 ps of noise and 3.176 ps of jitter
    # in from 0 and 62.5 ps), the trained point at 28.125 ps (0.45 UI) or 34.375 ps
    ("even", 0.45, 28.125 - 5.657 - 1.0),
    ("even", 0.55, 56.843 - 34.375 - 0.3),
    ("odd", 0.45, 28.125 - 5.657 - 0.3),
    ("odd", 0.55, 56.843 - 34.375 - 1.0),
])
def test_each_side_loses_its_own_clock_shift(slicer, phase, expected_ps):
    parameters = diamond(clock_aggressor_v=ASYMMETRIC_CLOCK)
    expected = expected_ps * 1e-12 / UI

    assert timing_margin(parameters, phase, slicer) == pytest.approx(expected, abs=1e-5)
    assert timing_margin(parameters, phase + 3, slicer) == pytest.approx(expected, abs=1e-5)


def test_diamond_budget():
    figures = budget(diamond(), 0.5, "even")
    edge = NOISE_UI + JITTER_UI

    assert figures["eye_height_mv"] == pytest.approx(200 - 2 * 7.94)
    assert figures["eye_width_ui"] == pytest.approx(1 - 2 * edge)
    assert figures["timing_margin_ui"] == pytest.approx(0.5 - edge)
    assert figures["edge_settling_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["pda_eye_height_mv"] == pytest.approx(200)
    assert figures["pda_eye_width_ui"] == pytest.approx(1)
    assert figures["clock_crosstalk_ps"] == 0
    assert figures["clock_shift_early_ps"] == 0
    assert figures["clock_shift_late_ps"] == 0
    assert figures["centring_error_ui"] == pytest.approx(0)


def test_budget_gives_each_shift_and_the_signed_centring_error():
    figures = budget(diamond(clock_aggressor_v=ASYMMETRIC_CLOCK), 2.45, "odd")

    assert figures["clock_shift_early_ps"] == pytest.approx(0.3)
    assert figures["clock_shift_late_ps"] == pytest.approx(1.0)
    assert figures["clock_crosstalk_ps"] == pytest.approx(1.3)
    assert figures["centring_error_ui"] == pytest.approx(-0.05)


def test_closed_eye_gives_negative_margin():
    # 120 mV of crosstalk lifts the lower eye to 0.22 V, above the 0.15 V reference
    parameters = diamond(aggressor_low_v=[0.12], reference_v=0.15)
    edges = contour(parameters)

    assert edges.width_ui == 0
    assert timing_margin(parameters, 0.5, "even", edges) < 0


# SAMPLING PHASE

@pytest.mark.parametrize("slicer, code, phase", [
    ("odd", 0, (150 - 132.8125) / 62.5),
    ("even", 0, (150 - 132.8125) / 62.5),
    ("odd", 31, (150 + 62 - 132.8125) / 62.5 - 1),
])
def test_sampling_phase_is_folded(slicer, code, phase):
    assert sampling_phase(make_parameters(), slicer, code) == pytest.approx(phase)


def skewed_edges(delay_ui):
    # the hand-made ramps, the fall delay_ui later than the rise (earlier when negative)
    rise = np.asarray(make_parameters().rise_v)
    shift = round(delay_ui * UI / STEP)
    if shift >= 0:
        fall = -np.concatenate([[0.0] * shift, rise[:len(rise) - shift]])
    else:
        fall = -np.concatenate([rise[-shift:], [rise[-1]] * -shift])
    return make_parameters(fall_v=fall.tolist())


@pytest.mark.parametrize("delay_ui", [0.25, -0.25])
def test_pattern_crossing_is_the_median_edge(delay_ui):
    # PRBS7 holds as many rising as falling edges, so the median lies halfway between them
    assert pattern_crossing_ui(make_parameters()) == pytest.approx(0.0, abs=1e-3)
    assert pattern_crossing_ui(skewed_edges(delay_ui)) == pytest.approx(delay_ui / 2, abs=1e-3)


def test_sampling_phase_folds_at_the_pattern_crossing():
    # with the fall a quarter UI early the fold lies at -1/8 UI, so an instant 1/16 UI
    # before the rising crossing stays with its own bit
    parameters = skewed_edges(-0.25)
    shift = parameters.data_crossing_s - UI / 16 - parameters.sample_odd_s[0]
    assert sampling_phase(parameters, "odd", 0, clock_shift_s=shift) == pytest.approx(-1 / 16)
    assert sampling_phase(make_parameters(), "odd", 0, clock_shift_s=shift) == pytest.approx(15 / 16)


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
    del values["fall_v"]
    path.write_text(json.dumps(values))
    result = run_cli("model.pda", path, "--deskew", 3)

    assert result.returncode != 0
    assert "missing fall_v" in result.stderr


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
