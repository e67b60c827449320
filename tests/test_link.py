import numpy as np
import pytest

from model.bits import prbs7
from model.eye import measure_eye
from model.link import LaneModel
from model.parameters import Parameters
from model.pda import pattern_crossing_ui, sampling_phase
from model.superpose import waveform
from tests.conftest import ROOT
from test_parameters import ONE, UI, ZERO, make_parameters, trapezoid

GROUPS = 60
LAG = 2 * 8


def centre_code(parameters):
    # the eye of the hand-made set is flat from 0.125 to 0.875 UI
    phases = [sampling_phase(parameters, "odd", code) for code in range(128)]
    return int(np.argmin(np.abs(np.array(phases) - 0.5)))


def run(model, sent, low=None, high=None, **codes):
    low = [0] * len(sent) if low is None else low
    high = [0] * len(sent) if high is None else high
    settings = dict(trim_even=16, trim_odd=16, reference_trim=16, calibrate=False)
    settings.update(codes)
    received = []
    for start in range(0, len(sent), 8):
        group = slice(start, start + 8)
        received += model.step(sent[group], low[group], high[group], **settings)
    return received


@pytest.fixture
def parameters():
    return make_parameters()


@pytest.fixture
def sent():
    return prbs7(8 * GROUPS)


# OPEN EYE

def test_open_eye_returns_the_sent_stream_after_the_lag(parameters, sent):
    low, high = prbs7(len(sent), 0x35), prbs7(len(sent), 0x5A)
    model = LaneModel(parameters, seed=1)
    received = run(model, sent, low, high, deskew=centre_code(parameters))

    assert model.lag_groups * 8 == LAG
    assert received[:LAG] == [0] * LAG
    assert received[LAG:] == sent[:-LAG]


def test_lag_holds_when_the_code_changes(parameters, sent):
    # the last code puts the instant past the end of the eye, where it wraps
    model = LaneModel(parameters, seed=1)
    codes = [centre_code(parameters) + change for change in (0, 8, 24)]
    received = []
    for index, start in enumerate(range(0, len(sent), 8)):
        received += model.step(sent[start:start + 8], [0] * 8, [0] * 8,
                               deskew=codes[index % 3], trim_even=16, trim_odd=16,
                               reference_trim=16, calibrate=False)

    assert received[LAG:] == sent[:-LAG]


def test_lag_holds_when_the_clock_moves_one_ui(parameters, sent):
    code = centre_code(parameters)
    moved = LaneModel(parameters, seed=1, clock_shift_s=UI)

    assert run(moved, sent, deskew=code)[LAG:] == sent[:-LAG]


# SLICER OFFSETS AND CALIBRATION

@pytest.mark.parametrize("offset, expected", [(0.05, 0), (-0.05, 1)])
def test_calibration_follows_the_offset_sign(parameters, sent, offset, expected):
    model = LaneModel(parameters, seed=2, offset_even_v=offset, offset_odd_v=offset)

    assert run(model, sent, deskew=0, calibrate=True) == [expected] * len(sent)


def test_calibration_trim_cancels_the_offset(parameters, sent):
    # trim code 31 is 22.5 mV of offset, which a -22.5 mV slicer offset cancels,
    # so the noise alone decides and both values appear
    model = LaneModel(parameters, seed=3, offset_even_v=-22.5e-3, offset_odd_v=-22.5e-3)
    received = run(model, sent, deskew=0, trim_even=31, trim_odd=31, calibrate=True)

    assert 0.3 < np.mean(received) < 0.7


@pytest.mark.parametrize("slicer, stuck", [("even", 1), ("odd", 0)])
def test_offset_on_one_slicer_flips_one_parity(parameters, sent, slicer, stuck):
    # the even slicer makes q[1], q[3], q[5] and q[7]
    model = LaneModel(parameters, seed=4, **{f"offset_{slicer}_v": 1.0})
    received = run(model, sent, deskew=centre_code(parameters))[LAG:]
    expected = sent[:-LAG]

    for index, (bit, sent_bit) in enumerate(zip(received, expected)):
        if index % 2 == stuck:
            assert bit == 0
        else:
            assert bit == sent_bit
    assert any(expected[index] for index in range(stuck, len(expected), 2))


# REFERENCE

@pytest.mark.parametrize("error, expected", [(0.15, 0), (-0.15, 1)])
def test_reference_error_moves_decisions(parameters, sent, error, expected):
    model = LaneModel(parameters, seed=5, reference_error_v=error)

    assert run(model, sent, deskew=centre_code(parameters)) == [expected] * len(sent)


def test_reference_trim_follows_the_measured_table(sent):
    # A table that moves the reference 0.15 V at code 0 and -0.15 V at code 31 decides
    # every bit as 0 at the first and as 1 at the second, so the code reads the table.
    table = [0.0] * 32
    table[0], table[31] = 0.15, -0.15
    parameters = make_parameters(reference_trim_v=table)
    code = centre_code(parameters)

    assert run(LaneModel(parameters, seed=5), sent, deskew=code, reference_trim=0) == [0] * len(sent)
    assert run(LaneModel(parameters, seed=5), sent, deskew=code, reference_trim=31) == [1] * len(sent)


def test_reference_trim_steps_one_millivolt(parameters, sent):
    # With quiet neighbours the upper eye sits at 0.3 V. A reference 10 mV below
    # it passes every bit, and 15 more steps put it 5 mV above.
    code = centre_code(parameters)
    low_enough = LaneModel(parameters, seed=6, reference_error_v=0.09)
    too_high = LaneModel(parameters, seed=6, reference_error_v=0.09)

    assert run(low_enough, sent, deskew=code)[LAG:] == sent[:-LAG]
    assert run(too_high, sent, deskew=code, reference_trim=31) == [0] * len(sent)


# RANDOM DRAWS

def test_fixed_seed_repeats(parameters, sent):
    # a reference on the upper eye makes every one a coin toss
    options = dict(reference_error_v=0.1, noise_v=2e-3)
    first = run(LaneModel(parameters, seed=7, **options), sent, deskew=centre_code(parameters))
    again = run(LaneModel(parameters, seed=7, **options), sent, deskew=centre_code(parameters))
    other = run(LaneModel(parameters, seed=8, **options), sent, deskew=centre_code(parameters))

    assert first == again
    assert first != other


# REPLAY

@pytest.mark.parametrize("route", ["long", "short"])
@pytest.mark.parametrize("deskew", [0, 40, 90])
def test_replay_decides_as_a_stepped_model(sent, route, deskew):
    parameters = Parameters.load(ROOT / "tests" / "cases" / f"parameters_tt_{route}.json")
    low, high = prbs7(len(sent), 0x35), prbs7(len(sent), 0x5A)
    options = dict(noise_v=0.0, jitter_s=0.0, offset_even_v=2e-3, clock_shift_s=7e-12)
    codes = dict(deskew=deskew, trim_even=14, trim_odd=17, reference_trim=9)
    stepped = run(LaneModel(parameters, seed=1, **options), sent, low, high, **codes)
    rows = [np.reshape(bits, (-1, 8)) for bits in (sent, low, high)]
    replayed = LaneModel(parameters, seed=1, **options).replay(*rows, **codes)

    assert replayed.ravel().tolist() == stepped


def test_models_stepped_together_decide_as_alone():
    parameters = Parameters.load(ROOT / "tests" / "cases" / "parameters_tt_long.json")
    generator = np.random.default_rng(5)
    impairments = [dict(offset_even_v=3e-3 * (bit % 3 - 1), clock_shift_s=1e-12 * bit, reference_error_v=2e-3 * (bit % 2))
                   for bit in range(4)]
    alone = [LaneModel(parameters, 100 + bit, **impairments[bit]) for bit in range(4)]
    together = [LaneModel(parameters, 100 + bit, **impairments[bit]) for bit in range(4)]
    for step in range(200):
        groups = generator.integers(0, 2, (3, 4, 8)).tolist()
        if step % 20 == 0:
            codes = [dict(deskew=int(generator.integers(0, 128)), trim_even=int(generator.integers(0, 32)),
                          trim_odd=int(generator.integers(0, 32)), reference_trim=int(generator.integers(0, 32)),
                          calibrate=step < 40 and bit % 2 == 0) for bit in range(4)]
        expected = [model.step(*(line[bit] for line in groups), **codes[bit]) for bit, model in enumerate(alone)]
        assert LaneModel.step_all(together, *groups, codes).tolist() == expected


def test_models_stepped_together_follow_the_reference_filter_as_alone():
    parameters = Parameters.load(ROOT / "tests" / "cases" / "parameters_tt_long.json")
    generator = np.random.default_rng(6)
    alone = [LaneModel(parameters, 200 + bit, reference_tau_s=(40 + 10 * bit) * 1e-9) for bit in range(3)]
    together = [LaneModel(parameters, 200 + bit, reference_tau_s=(40 + 10 * bit) * 1e-9) for bit in range(3)]
    for step in range(150):
        groups = generator.integers(0, 2, (3, 3, 8)).tolist()
        if step % 30 == 0:
            codes = [dict(deskew=40, trim_even=16, trim_odd=16, reference_trim=int(generator.integers(0, 32)),
                          calibrate=False) for _ in range(3)]
        expected = [model.step(*(line[bit] for line in groups), **codes[bit]) for bit, model in enumerate(alone)]
        assert LaneModel.step_all(together, *groups, codes).tolist() == expected


def test_reference_follows_the_filter_after_a_trim_step(parameters):
    # Every bit is a one at 0.3 V against a reference at 0.2 V. Code 31 lifts the reference by
    # 250 mV, so the ones read as zeros once it has risen 100 mV, which a 50 ns filter takes
    # -ln(1 - 0.1 / 0.25) time constants to do, and a settled reference at once.
    table = [0.0] * 32
    table[31] = 0.25
    parameters = make_parameters(reference_trim_v=table)
    code = centre_code(parameters)
    tau = 50e-9
    model = LaneModel(parameters, seed=5, noise_v=0.0, jitter_s=0.0, reference_tau_s=tau)
    ones = [1] * 8
    settings = dict(deskew=code, trim_even=16, trim_odd=16, calibrate=False)
    for _ in range(4):
        model.step(ones, [0] * 8, [0] * 8, reference_trim=0, **settings)
    flips = None
    for group in range(400):
        if model.step(ones, [0] * 8, [0] * 8, reference_trim=31, **settings) == [0] * 8:
            flips = group
            break
    expected = -tau * np.log(1 - (ONE - parameters.reference_v) / 0.25) / (8 * UI)
    assert flips is not None and abs(flips - expected) <= 1
    settled = LaneModel(parameters, seed=5, noise_v=0.0, jitter_s=0.0)
    settled.step(ones, [0] * 8, [0] * 8, reference_trim=0, **settings)
    assert settled.step(ones, [0] * 8, [0] * 8, reference_trim=31, **settings) == [0] * 8


def test_replay_with_noise_is_rejected(parameters, sent):
    rows = [np.reshape(sent, (-1, 8))] * 3
    with pytest.raises(ValueError, match="noise-free"):
        LaneModel(parameters, seed=1).replay(*rows, deskew=0, trim_even=16, trim_odd=16, reference_trim=16)


# CHECKS

def test_group_of_seven_is_rejected(parameters):
    with pytest.raises(ValueError, match="sent must hold 8 bits"):
        LaneModel(parameters, seed=1).step([0] * 7, [0] * 8, [0] * 8, deskew=0, trim_even=16,
                                           trim_odd=16, reference_trim=16, calibrate=False)


def test_bit_other_than_zero_or_one_is_rejected(parameters):
    with pytest.raises(ValueError, match="aggressor_high holds 2"):
        LaneModel(parameters, seed=1).step([0] * 8, [0] * 8, [0] * 7 + [2], deskew=0,
                                           trim_even=16, trim_odd=16, reference_trim=16,
                                           calibrate=False)


@pytest.mark.parametrize("name, value", [("deskew", 128), ("trim_odd", -1),
                                         ("reference_trim", 32), ("trim_even", 1.5)])
def test_code_out_of_range_is_rejected(parameters, name, value):
    codes = dict(deskew=0, trim_even=16, trim_odd=16, reference_trim=16)
    codes[name] = value
    with pytest.raises(ValueError, match=name):
        LaneModel(parameters, seed=1).step([0] * 8, [0] * 8, [0] * 8, calibrate=False, **codes)


def test_pulse_beyond_the_pipeline_is_rejected():
    early = make_parameters(edge_start_s=-20 * UI)
    with pytest.raises(ValueError, match="pipeline"):
        LaneModel(early, seed=1)


def test_invalid_parameters_are_rejected():
    with pytest.raises(ValueError, match="missing clock_slope_v_per_s"):
        LaneModel(make_parameters(clock_slope_v_per_s=None), seed=1)


# SUPERPOSED WAVEFORM

def test_single_bit_gives_its_pulse(parameters):
    volts = trapezoid(parameters.one_v - parameters.zero_v)
    times = 3 * UI + np.arange(len(volts)) * parameters.step_s
    wave = waveform(parameters, [0, 0, 0, 1, 0], [0], [0], 0.0, times)

    assert wave == pytest.approx(parameters.zero_v + volts)


def test_transitions_of_asymmetric_edges_by_hand():
    # edges sampled a UI apart, as in the peak-distortion test: bits 1 1 0 1 0 0
    # read a UI after each launch give 0.4, 1.1, -0.2, 0.5, -0.1, 0.1 and then 0
    parameters = make_parameters(step_s=UI, edge_start_s=0.0, rise_v=[0.0, 0.4, 1.1], fall_v=[0.0, -1.2, -0.9],
                                 zero_v=0.1, one_v=1.1, aggressor_low_v=[0.0], aggressor_high_v=[0.0])
    times = UI * np.arange(1, 9)
    wave = waveform(parameters, [1, 1, 0, 1, 0, 0], [0], [0], 0.0, times)

    assert wave - 0.1 == pytest.approx([0.4, 1.1, -0.2, 0.5, -0.1, 0.1, 0.0, 0.0], abs=1e-12)


def test_run_of_ones_follows_the_rising_tail():
    # 10 mV short at its last sample, then a one-UI tail; the fall has none
    parameters = make_parameters(step_s=UI, edge_start_s=0.0, rise_v=[0.0, 0.1, 0.19], fall_v=[0.0, -0.1, -0.2],
                                 rise_tail_s=UI, aggressor_low_v=[0.0], aggressor_high_v=[0.0])
    wave = waveform(parameters, [1] * 10, [0], [0], 0.0, UI * np.array([2, 5, 11, 12]))

    expected = [0.19, 0.2 - 0.01 * np.exp(-3), 0.2 - 0.01 * np.exp(-9) - 0.1, -0.01 * np.exp(-10)]
    assert wave - parameters.zero_v == pytest.approx(expected, abs=1e-12)


def test_last_bit_one_falls_after_the_pattern(parameters):
    times = parameters.data_crossing_s + np.array([3.5, 12.5]) * UI
    wave = waveform(parameters, [0, 1, 1], [0], [0], 0.0, times)

    assert wave == pytest.approx([parameters.zero_v] * 2)


def asymmetric():
    # the hand-made ramp rises, and the fall is 3/8 UI quicker and overshoots by 20 mV
    rise = np.asarray(make_parameters().rise_v)
    step = rise[-1]
    fall = -np.concatenate([rise[3:], [step] * 3])
    fall[fall < -step] = -step
    fall[np.argmax(fall < -0.9 * step) + 4] = -step - 0.02
    return make_parameters(fall_v=fall.tolist())


def test_lane_model_follows_asymmetric_edges(sent):
    # the noise-free model must decide as the transition sum does, near the crossing
    # where the pair terms matter
    parameters = asymmetric()
    # the pattern's edges cross 3/16 UI early on average, so the fold lies there
    assert pattern_crossing_ui(parameters) == pytest.approx(-3 / 16)
    for target in (-0.15, -0.05):
        shift = (target - sampling_phase(parameters, "odd", 0)) * UI
        model = LaneModel(parameters, seed=1, clock_shift_s=shift, noise_v=0, jitter_s=0)
        received = run(model, sent, deskew=0)[LAG:]

        instants = parameters.data_crossing_s + (np.arange(len(received)) + target) * UI
        wave = waveform(parameters, sent, [0], [0], 0.0, instants)
        expected = (wave > parameters.reference_v).astype(int).tolist()
        linear = waveform(make_parameters(), sent, [0], [0], 0.0, instants) > parameters.reference_v
        assert received == expected
        assert expected != sent[:-LAG]
        assert expected != linear.astype(int).tolist()


def test_run_of_ones_reaches_one_v(parameters):
    times = parameters.data_crossing_s + np.arange(5, 10) * UI + 0.5 * UI
    wave = waveform(parameters, [1] * 16, [0], [0], 0.0, times)

    assert wave == pytest.approx([parameters.one_v] * 5)


@pytest.mark.parametrize("delay", [10e-12, (10e-12, -5e-12)])
def test_aggressor_delay(parameters, delay):
    low_delay, high_delay = np.broadcast_to(delay, (2,))
    low = np.asarray(parameters.aggressor_low_v)
    high = np.asarray(parameters.aggressor_high_v)
    offsets = parameters.aggressor_start_s + np.arange(len(low)) * parameters.step_s

    wave = waveform(parameters, [0], [0, 0, 1], [0], delay, 2 * UI + low_delay + offsets)
    assert wave == pytest.approx(parameters.zero_v + low)
    wave = waveform(parameters, [0], [0], [1], delay, high_delay + offsets)
    assert wave == pytest.approx(parameters.zero_v + high)


def test_lane_model_decides_on_the_superposed_waveform(parameters, sent):
    # Just before the crossing the decisions depend on the neighbours, so a
    # noise-free model must agree with the waveform bit for bit, errors included.
    shift = (0.995 - sampling_phase(parameters, "odd", 0)) * UI
    low, high = prbs7(len(sent), 0x35), prbs7(len(sent), 0x5A)
    model = LaneModel(parameters, seed=1, clock_shift_s=shift, noise_v=0, jitter_s=0)
    received = run(model, sent, low, high, deskew=0)[LAG:]

    instants = parameters.data_crossing_s + (np.arange(len(received)) + 0.995) * UI
    wave = waveform(parameters, sent, low, high, 0.0, instants)
    expected = (wave > parameters.reference_v).astype(int).tolist()
    assert received == expected
    assert expected != sent[:-LAG]


def test_superposed_eye_measures_the_pulse_height(parameters, sent):
    times = np.arange(0, (len(sent) + 8) * UI, parameters.step_s)
    wave = waveform(parameters, sent, [0], [0], 0.0, times)
    eye = measure_eye(times, wave, UI, sent, 0.0, parameters.reference_v,
                      (10 * UI, (len(sent) - 4) * UI))

    assert eye.height_v == pytest.approx(parameters.one_v - parameters.zero_v)


@pytest.mark.parametrize("change, message", [
    (dict(times=[2e-12, 1e-12]), "increasing"),
    (dict(victim_bits=[0, 2]), "victim_bits holds"),
    (dict(aggressor_high_bits=[]), "aggressor_high_bits must be a non-empty"),
    (dict(aggressor_delay_s=np.nan), "finite"),
])
def test_superposition_checks(parameters, change, message):
    arguments = dict(victim_bits=[1], aggressor_low_bits=[0], aggressor_high_bits=[0],
                     aggressor_delay_s=0.0, times=[0.0, 1e-12])
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        waveform(parameters, **arguments)
