from types import SimpleNamespace

import pytest

import benches.model as model_bench
from benches.model import budget_figures, clock_excess_s
from test_pda import ASYMMETRIC_CLOCK, diamond


def test_clock_excess_is_code_zero_less_data_crossing():
    parameters = SimpleNamespace(sample_even_s=[300e-12, 301e-12], sample_odd_s=[240e-12, 241e-12],
                                 data_crossing_s=120e-12)
    assert clock_excess_s(parameters) == pytest.approx(180e-12)


def test_clock_excess_sign_follows_the_later_edge():
    parameters = SimpleNamespace(sample_even_s=[100e-12], sample_odd_s=[40e-12], data_crossing_s=130e-12)
    assert clock_excess_s(parameters) == pytest.approx(-30e-12)


def test_budget_figures_take_the_settling_and_the_worse_slicer(monkeypatch):
    result = {"eye_height_mv": 41.5, "eye_width_ui": 0.3125, "timing_margin_ui": -0.0625, "clock_crosstalk_ps": 4.25,
              "clock_shift_early_ps": 2.5, "clock_shift_late_ps": 1.75, "centring_error_ui": -0.03125}
    monkeypatch.setattr(model_bench, "route_figures", lambda parameters, codes: result)
    parameters = SimpleNamespace(sample_even_s=[300e-12], data_crossing_s=120e-12)
    details = {"edge_settling_error_pct": -2.5, "rise_settling_error_pct": -2.5, "fall_settling_error_pct": 1.25}
    figures = budget_figures(parameters, {"deskew": 0}, details)
    assert figures["edge_settling_error_pct"] == "-2.50"
    assert figures["fall_settling_error_pct"] == "1.25"
    assert figures["budget_timing_margin_ui"] == "-0.0625"
    assert figures["budget_eye_height_mv"] == "41.50"
    assert figures["clock_excess_ps"] == "180.00"
    assert figures["clock_shift_early_ps"] == "2.50"
    assert figures["clock_shift_late_ps"] == "1.75"
    assert figures["centring_error_ui"] == "-0.0312"


def test_budget_figures_need_the_settling_figures(monkeypatch):
    monkeypatch.setattr(model_bench, "route_figures", lambda parameters, codes: {})
    with pytest.raises(KeyError):
        budget_figures(SimpleNamespace(sample_even_s=[0.0], data_crossing_s=0.0), {"deskew": 0}, {})


def test_route_figures_take_each_slicer_with_its_own_shifts():
    # Code 22 samples 100.25 ps after the launch, 0.604 UI (37.75 ps) into the diamond's eye
    # for both slicers. The late edge at 56.843 ps is nearer, and the odd slicer loses
    # 1.0 ps there where the even one loses 0.3 ps.
    parameters = diamond(clock_aggressor_v=ASYMMETRIC_CLOCK)
    result = model_bench.route_figures(parameters, {"deskew": 22})

    assert result["timing_margin_ui"] * 62.5 == pytest.approx(56.843 - 37.75 - 1.0, abs=1e-3)
    assert result["clock_shift_early_ps"] == pytest.approx(0.3)
    assert result["clock_shift_late_ps"] == pytest.approx(1.0)
    assert result["centring_error_ui"] == pytest.approx(0.104)


def test_drift_lines_print_each_unit_at_its_precision():
    lines = model_bench.drift_lines("long", {"drift_ps_per_10mv": -2.976, "drift_ui_per_10c": 0.03318,
                                             "drift_supply_step_mv": -10.0, "cpu_drift_s": 61.44})
    assert lines == ["long_drift_ps_per_10mv = -2.98", "long_drift_ui_per_10c = 0.0332",
                     "long_drift_supply_step_mv = -10", "long_cpu_drift_s = 61.4"]


def test_drift_lines_refuse_a_figure_without_a_unit():
    with pytest.raises(model_bench.BenchError):
        model_bench.drift_lines("long", {"drift": 1.0})
