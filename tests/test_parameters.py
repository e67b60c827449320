import json
import math

import numpy as np
import pytest

from model.parameters import Parameters, edge_settling_error_pct, edge_settling_pct

UI = 62.5e-12
STEP = UI / 8
ZERO, ONE = 0.1, 0.3
RISE_START = 2 * UI  # on the sample grid, so the pulse is an exact trapezoid


def ramp(height, length_ui=6):
    # quarter-UI edge from RISE_START, then flat
    time = np.arange(0, length_ui * UI + STEP / 2, STEP)
    return height * np.clip((time - RISE_START) / (UI / 4), 0, 1)


def trapezoid(height):
    # one UI at full height with quarter-UI edges, starting at RISE_START
    time = np.arange(0, 6 * UI + STEP / 2, STEP)
    rise = np.clip((time - RISE_START) / (UI / 4), 0, 1)
    fall = np.clip((time - RISE_START - UI) / (UI / 4), 0, 1)
    return height * (rise - fall)


def make_parameters(**changes):
    # Hand-made set: a linear victim whose edges are 0.2 V ramps (so its
    # isolated 1 is the trapezoid), small aggressors and a deskew line of 2 ps steps.
    values = dict(
        route="long", corner="tt", generated_by="tests/test_parameters.py",
        vdd=0.7, ui_s=UI, step_s=STEP,
        zero_v=ZERO, one_v=ONE, reference_v=(ZERO + ONE) / 2,
        reference_trim_v=[(code - 16) * 1e-3 for code in range(32)], clock_average_v=(ZERO + ONE) / 2,
        edge_start_s=0.0, rise_v=ramp(ONE - ZERO).tolist(), fall_v=(-ramp(ONE - ZERO)).tolist(),
        rise_tail_s=0.0, fall_tail_s=0.0,
        aggressor_start_s=0.0,
        aggressor_low_v=trapezoid(0.01).tolist(),
        aggressor_high_v=(-trapezoid(0.005)).tolist(),
        clock_aggressor_start_s=0.0, clock_aggressor_v=[0.0] * 8,
        clock_slope_v_per_s=0.03 / 1e-12,
        trim_offset_v=[(code - 16) * 1.5e-3 for code in range(32)],
        aperture_s=3e-12, decision_time_s=20e-12,
        sample_even_s=[150e-12 + code * 2e-12 + UI for code in range(128)],
        sample_odd_s=[150e-12 + code * 2e-12 for code in range(128)],
        data_crossing_s=RISE_START + UI / 8,
        energy_pj_per_bit=0.37, energy_breakdown_fj={"driver": 160.0, "receiver": 50.0},
    )
    values.update(changes)
    return Parameters(**values)


# VALIDATION

def test_valid_set_passes():
    assert make_parameters().validate() is not None


@pytest.mark.parametrize("name", ["one_v", "rise_v", "fall_v", "sample_odd_s", "energy_breakdown_fj"])
def test_missing_field_is_rejected(name):
    with pytest.raises(ValueError, match=f"missing {name}"):
        make_parameters(**{name: None}).validate()


@pytest.mark.parametrize("name, length", [("trim_offset_v", 31), ("sample_even_s", 129)])
def test_wrong_table_length_is_rejected(name, length):
    with pytest.raises(ValueError, match=f"{name} holds {length} values"):
        make_parameters(**{name: [0.0] * length}).validate()


@pytest.mark.parametrize("name, value", [
    ("reference_v", math.nan),
    ("ui_s", math.inf),
    ("fall_v", [0.0, math.nan, 0.1]),
    ("trim_offset_v", [0.0] * 31 + [math.inf]),
])
def test_non_finite_value_is_rejected(name, value):
    with pytest.raises(ValueError, match=name):
        make_parameters(**{name: value}).validate()


def test_empty_pulse_is_rejected():
    with pytest.raises(ValueError, match="aggressor_low_v must be a non-empty"):
        make_parameters(aggressor_low_v=[]).validate()


def test_wrong_route_is_rejected():
    with pytest.raises(ValueError, match="route"):
        make_parameters(route="medium").validate()


# FILES

def test_save_and_load_round_trip(tmp_path):
    path = tmp_path / "long_tt.json"
    original = make_parameters(rise_v=np.array(ramp(0.2)))
    original.save(path)
    loaded = Parameters.load(path)

    assert loaded.to_dict() == original.to_dict()
    assert loaded.rise_v == pytest.approx(ramp(0.2).tolist())


def test_file_with_missing_key_is_rejected(tmp_path):
    values = make_parameters().to_dict()
    del values["data_crossing_s"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(values))

    with pytest.raises(ValueError, match="missing data_crossing_s"):
        Parameters.load(path)


def test_file_with_unknown_key_is_rejected(tmp_path):
    values = make_parameters().to_dict()
    values["rise_V"] = values["rise_v"]
    path = tmp_path / "typo.json"
    path.write_text(json.dumps(values))

    with pytest.raises(ValueError, match="unknown rise_V"):
        Parameters.load(path)


def test_garbled_file_is_rejected(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"route": "long", ')

    with pytest.raises(ValueError, match="not JSON"):
        Parameters.load(path)


# EDGE SETTLING

def test_settled_edges():
    assert edge_settling_pct(make_parameters()) == pytest.approx((0.0, 0.0), abs=1e-9)


def short_of(rise_end, fall_end):
    # ramps whose last 2 UI hold the given levels, from the zero and from the one
    rise, fall = ramp(ONE - ZERO), -ramp(ONE - ZERO)
    rise[-17:] = rise_end
    fall[-17:] = fall_end
    return make_parameters(rise_v=rise.tolist(), fall_v=fall.tolist())


def test_edges_short_of_the_step_are_negative():
    # 0.19 V of a 0.2 V rise, -0.17 V of a 0.2 V fall
    assert edge_settling_pct(short_of(0.19, -0.17)) == pytest.approx((-5.0, -15.0))


def test_overshooting_fall_is_positive():
    assert edge_settling_pct(short_of(0.2, -0.21)) == pytest.approx((0.0, 5.0))


@pytest.mark.parametrize("rise_end, fall_end, worst", [(0.19, -0.206, -5.0), (0.206, -0.19, -5.0),
                                                       (0.21, -0.194, 5.0), (0.196, -0.21, 5.0)])
def test_worse_edge_is_reported_in_either_order(rise_end, fall_end, worst):
    assert edge_settling_error_pct(short_of(rise_end, fall_end)) == pytest.approx(worst)


def test_end_value_is_the_mean_of_the_last_two_ui():
    # the last 17 samples span 2 UI; a ramp ending mid-way reads as its mean
    rise = ramp(ONE - ZERO)
    rise[-17:] = np.linspace(0.18, 0.2, 17)
    parameters = make_parameters(rise_v=rise.tolist())
    assert edge_settling_pct(parameters)[0] == pytest.approx(-5.0)


def test_edge_shorter_than_its_end_span_fails():
    with pytest.raises(ValueError, match="samples"):
        edge_settling_pct(make_parameters(fall_v=[-0.2] * 16))
