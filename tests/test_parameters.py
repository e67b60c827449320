import json
import math

import numpy as np
import pytest

from model.parameters import Parameters, cursor_sum_error_pct

UI = 62.5e-12
STEP = UI / 8
ZERO, ONE = 0.1, 0.3
RISE_START = 2 * UI  # on the sample grid, so the pulse is an exact trapezoid


def trapezoid(height):
    # one UI at full height with quarter-UI edges, starting at RISE_START
    time = np.arange(0, 6 * UI + STEP / 2, STEP)
    rise = np.clip((time - RISE_START) / (UI / 4), 0, 1)
    fall = np.clip((time - RISE_START - UI) / (UI / 4), 0, 1)
    return height * (rise - fall)


def make_parameters(**changes):
    # Hand-made set: a clean victim pulse of 0.2 V whose cursors sum to
    # one_v - zero_v, small aggressors and a deskew line of 2 ps steps.
    values = dict(
        route="long", corner="tt", generated_by="tests/test_parameters.py",
        vdd=0.7, ui_s=UI, step_s=STEP,
        zero_v=ZERO, one_v=ONE, reference_v=(ZERO + ONE) / 2,
        reference_trim_v=[(code - 16) * 1e-3 for code in range(32)], clock_average_v=(ZERO + ONE) / 2,
        victim_start_s=0.0, victim_v=trapezoid(ONE - ZERO).tolist(),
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


@pytest.mark.parametrize("name", ["one_v", "victim_v", "sample_odd_s", "energy_breakdown_fj"])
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
    ("victim_v", [0.0, math.nan, 0.1]),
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
    original = make_parameters(victim_v=np.array(trapezoid(0.2)))
    original.save(path)
    loaded = Parameters.load(path)

    assert loaded.to_dict() == original.to_dict()
    assert loaded.victim_v == pytest.approx(trapezoid(0.2).tolist())


def test_file_with_missing_key_is_rejected(tmp_path):
    values = make_parameters().to_dict()
    del values["data_crossing_s"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(values))

    with pytest.raises(ValueError, match="missing data_crossing_s"):
        Parameters.load(path)


def test_file_with_unknown_key_is_rejected(tmp_path):
    values = make_parameters().to_dict()
    values["victim_V"] = values["victim_v"]
    path = tmp_path / "typo.json"
    path.write_text(json.dumps(values))

    with pytest.raises(ValueError, match="unknown victim_V"):
        Parameters.load(path)


def test_garbled_file_is_rejected(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"route": "long", ')

    with pytest.raises(ValueError, match="not JSON"):
        Parameters.load(path)


# CURSOR SUM

def test_cursor_sum_of_a_clean_pulse():
    # any sampling time: the cursors of the trapezoid add up to its height
    for time in (RISE_START + 0.3 * UI, RISE_START + 0.9 * UI, None):
        assert cursor_sum_error_pct(make_parameters(), time) == pytest.approx(0, abs=1e-9)


def test_cursor_sum_of_a_cut_pulse():
    # cursors 0.05, 0.2 and 0.05 V (a tail of two UI cut off) against a 0.3 V level
    victim = [0.0] * 8 + [0.05] * 8 + [0.2] * 8 + [0.05] * 8
    parameters = make_parameters(victim_v=victim, one_v=ZERO + 0.3)

    assert cursor_sum_error_pct(parameters, 8 * STEP) == pytest.approx(0)
    assert cursor_sum_error_pct(parameters, 8.5 * STEP) == pytest.approx(0)

    short = make_parameters(victim_v=victim[:24], one_v=ZERO + 0.3)
    assert cursor_sum_error_pct(short, 10 * STEP) == pytest.approx(100 * (0.25 - 0.3) / 0.3)
