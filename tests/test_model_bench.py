from types import SimpleNamespace

import pytest

from benches.model import clock_excess_s


def test_clock_excess_is_code_zero_less_data_crossing():
    parameters = SimpleNamespace(sample_even_s=[300e-12, 301e-12], sample_odd_s=[240e-12, 241e-12],
                                 data_crossing_s=120e-12)
    assert clock_excess_s(parameters) == pytest.approx(180e-12)


def test_clock_excess_sign_follows_the_later_edge():
    parameters = SimpleNamespace(sample_even_s=[100e-12], sample_odd_s=[40e-12], data_crossing_s=130e-12)
    assert clock_excess_s(parameters) == pytest.approx(-30e-12)
