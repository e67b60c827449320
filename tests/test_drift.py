import math

import pytest

from benches import drift
from benches.spice_run import BenchError

HEADER = """* tt
.include /pdk/models/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param wire_scale=1
"""


# HEADER

def test_header_conditions_read_supply_and_temperature():
    assert drift.header_conditions(HEADER) == (0.7, 25.0)


def test_shifted_header_moves_only_supply_and_temperature():
    shifted = drift.shifted_header(HEADER, supply_step=-0.01, temperature_step=10)
    assert drift.header_conditions(shifted) == (pytest.approx(0.69), 35.0)
    kept = [line for line in HEADER.splitlines() if not line.startswith((".temp", ".param vdd"))]
    assert [line for line in shifted.splitlines() if not line.startswith((".temp", ".param vdd"))] == kept


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(".temp 25\n", ""), "0 .temp lines"),
    (HEADER + ".temp 30\n", "2 .temp lines"),
    (HEADER.replace(".param vdd=0.7\n", ""), "vdd exactly once"),
    (HEADER + ".param vdd=0.72\n", "vdd exactly once"),
    (HEADER.replace(".param vdd=0.7", ".param vdd=0.7 rscale=1.0"), "vdd exactly once"),
    (HEADER + ".param vdd_core=0.7 vdd=0.7\n", "vdd exactly once"),
    (HEADER.replace(".temp 25", ".temp hot"), "not a number"),
    (HEADER.replace("vdd=0.7", "vdd=nan"), "not finite"),
])
def test_garbled_header_fails(text, message):
    with pytest.raises(BenchError, match=message):
        drift.header_conditions(text)


# STEPS WITHIN THE RANGE

@pytest.mark.parametrize("values, limits, expected", [
    ((0.70, 0.70), drift.SUPPLY_RANGE, 0.01),  # tt
    ((0.665, 0.665), drift.SUPPLY_RANGE, 0.01),  # slow corners
    ((0.735, 0.735), drift.SUPPLY_RANGE, -0.01),  # ff_cold
    ((0.735, 0.725), drift.SUPPLY_RANGE, -0.01),  # both dies move, the higher one decides
    ((105.0,), drift.TEMPERATURE_RANGE, -10.0),
    ((0.0,), drift.TEMPERATURE_RANGE, 10.0),
])
def test_step_stays_within_the_range(values, limits, expected):
    step = 10.0 if limits == drift.TEMPERATURE_RANGE else 0.01
    assert drift.step_within(values, step, limits, "test") == pytest.approx(expected)


@pytest.mark.parametrize("values", [(0.735, 0.665), (0.75,)])
def test_step_that_fits_neither_way_fails(values):
    with pytest.raises(BenchError, match="leaves"):
        drift.step_within(values, 0.01, drift.SUPPLY_RANGE, "supply")


# RATES

def test_rates_known_answer_per_10mv():
    base = {"even": 100e-12, "odd": 160e-12}
    shifted = {"even": 102.5e-12, "odd": 161e-12}
    result = drift.rates(base, shifted, 0.01, 0.01)
    assert result["even"] == pytest.approx(2.5e-12)
    assert result["odd"] == pytest.approx(1e-12)
    assert drift.worse(result) == pytest.approx(2.5e-12)


def test_rates_scale_to_the_unit_step():
    # 5 C up gives the change for 10 C
    result = drift.rates({"even": 0.0, "odd": 0.0}, {"even": 1e-12, "odd": -0.5e-12}, 5.0, 10.0)
    assert result == {"even": pytest.approx(2e-12), "odd": pytest.approx(-1e-12)}


def test_later_sampling_is_positive_for_a_step_up_or_down():
    base = {"even": 140e-12, "odd": 140e-12}
    # up 10 mV, sampled 2 ps later against the data
    assert drift.worse(drift.rates(base, {"even": 142e-12, "odd": 141e-12}, 0.01, 0.01)) > 0
    # down 10 mV from the top of the range, sampled 2 ps earlier: a rise samples later
    assert drift.rates(base, {"even": 138e-12, "odd": 139e-12}, -0.01, 0.01)["even"] == pytest.approx(2e-12)
    # up 10 mV, sampled earlier
    assert drift.rates(base, {"even": 138e-12, "odd": 139e-12}, 0.01, 0.01)["even"] == pytest.approx(-2e-12)
    # down 10 C from the top, sampled later: a rise samples earlier
    assert drift.rates(base, {"even": 141e-12, "odd": 140e-12}, -10.0, 10.0)["even"] == pytest.approx(-1e-12)


def test_worse_keeps_the_sign_of_the_larger_magnitude():
    assert drift.worse({"even": 1.0e-12, "odd": -3.0e-12}) == pytest.approx(-3e-12)


@pytest.mark.parametrize("base, shifted, step", [
    ({"even": 1e-10}, {"even": 1e-10, "odd": 1e-10}, 0.01),
    ({"even": 1e-10, "odd": 1e-10}, {"even": 1e-10}, 0.01),
    ({"even": 1e-10, "odd": math.nan}, {"even": 1e-10, "odd": 1e-10}, 0.01),
    ({"even": 1e-10, "odd": 1e-10}, {"even": math.inf, "odd": 1e-10}, 0.01),
    ({"even": 1e-10, "odd": "1e-10"}, {"even": 1e-10, "odd": 1e-10}, 0.01),
    ({"even": 1e-10, "odd": 1e-10}, {"even": 1e-10, "odd": 1e-10}, 0.0),
])
def test_missing_or_garbled_excess_fails(base, shifted, step):
    with pytest.raises(BenchError):
        drift.rates(base, shifted, step, 0.01)


# WHOLE MEASUREMENT ON STAND-IN RUNS

def corner_env(tmp_path, vdd, temperature):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 25", f".temp {temperature:g}").replace("vdd=0.7", f"vdd={vdd:g}"))
    return {"header": header, "folder": tmp_path, "vdd": vdd, "vdd_tx": vdd, "split": False, "rscale_tx": None}


def stand_in_excess(monkeypatch, per_volt, per_degree):
    """Excess that grows linearly with each die's supply and the header's temperature."""
    def excess(env):
        vdd, temperature = drift.header_conditions(env["header"].read_text())
        assert env["vdd"] == pytest.approx(vdd)
        assert env["vdd_tx"] == pytest.approx(vdd)
        value = 140e-12 + per_volt * (vdd - 0.7) + per_degree * (temperature - 25)
        return {"even": value, "odd": value + 0.5e-12 * (temperature - 25) / 10}

    monkeypatch.setattr(drift, "base_excess", lambda route, env, parameters, code: excess(env))
    monkeypatch.setattr(drift, "shifted_excess", lambda route, env, parameters, code: excess(env))


def test_measure_at_the_top_of_the_supply_range_steps_down(tmp_path, monkeypatch):
    # 3 ps earlier for 10 mV more, 2 ps later for 10 C more (0.5 ps more on the odd slicer)
    stand_in_excess(monkeypatch, -3e-12 / 0.01, 2e-12 / 10)
    figures = drift.measure(None, corner_env(tmp_path, 0.735, 0), None, 66)
    assert figures["drift_supply_step_mv"] == pytest.approx(-10)
    assert figures["drift_temperature_step_c"] == pytest.approx(10)
    assert figures["drift_ps_per_10mv"] == pytest.approx(-3.0)
    assert figures["drift_ps_per_10c"] == pytest.approx(2.5)
    assert figures["drift_even_ps_per_10c"] == pytest.approx(2.0)
    assert figures["drift_ui_per_10mv"] == pytest.approx(-3.0 / 62.5)
    assert (tmp_path / "drift_supply" / "dies.sp").read_text() == ".param vdd_tx=0.725\n"


def test_measure_at_the_hot_end_steps_down_in_temperature(tmp_path, monkeypatch):
    stand_in_excess(monkeypatch, 1e-12 / 0.01, -1e-12 / 10)
    figures = drift.measure(None, corner_env(tmp_path, 0.665, 105), None, 66)
    assert figures["drift_supply_step_mv"] == pytest.approx(10)
    assert figures["drift_temperature_step_c"] == pytest.approx(-10)
    assert figures["drift_ps_per_10mv"] == pytest.approx(1.0)
    # the odd slicer moves by -0.5 ps, so the even one's -1.0 ps is the worse
    assert figures["drift_ps_per_10c"] == pytest.approx(-1.0)
    assert figures["drift_odd_ps_per_10c"] == pytest.approx(-0.5)
    assert drift.header_conditions((tmp_path / "drift_temperature" / "header.spice").read_text()) == (0.665, 95.0)


def test_measure_refuses_a_header_that_disagrees_with_the_corner(tmp_path, monkeypatch):
    stand_in_excess(monkeypatch, 0.0, 0.0)
    env = corner_env(tmp_path, 0.7, 25)
    env["vdd"] = 0.665
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        drift.measure(None, env, None, 66)


def test_base_excess_needs_the_corner_runs(tmp_path):
    with pytest.raises(BenchError, match="clock_tap or aperture_delay"):
        drift.base_excess(None, corner_env(tmp_path, 0.7, 25), None, 66)
