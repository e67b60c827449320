import numpy as np
import pytest

from benches.slicer_decision import decision, decision_time, second_fall
from benches.spice_run import BenchError

VDD = 0.7


def wave(winner="outp", delay=25e-12, falls=(30e-12, 155e-12)):
    """Clock falling at each of falls, and one output rising delay after the last fall."""
    time = np.arange(0.0, 220e-12, 0.5e-12)
    ck = np.full(time.size, VDD)
    for fall in falls:
        ck[(time >= fall) & (time < fall + 60e-12)] = 0.0
    rise = falls[-1] + delay
    rising = np.clip((time - rise) / 10e-12 + 0.5, 0.0, 1.0) * VDD
    rising[time < falls[-1]] = 0.0
    outputs = {"v(outp)": rising, "v(outn)": np.zeros(time.size)}
    if winner == "outn":
        outputs = {"v(outp)": outputs["v(outn)"], "v(outn)": outputs["v(outp)"]}
    return {"time": time, "v(ck)": ck, **outputs}


def test_decision_time_from_the_second_fall():
    assert decision_time(wave(delay=25e-12), VDD, 1) == pytest.approx(25e-12, abs=0.6e-12)
    assert decision_time(wave("outn", delay=32e-12), VDD, -1) == pytest.approx(32e-12, abs=0.6e-12)


def test_decision_time_grows_with_the_delay():
    assert decision_time(wave(delay=40e-12), VDD, 1) > decision_time(wave(delay=20e-12), VDD, 1) + 15e-12


def test_wrong_sign_fails():
    with pytest.raises(BenchError):
        decision_time(wave("outn"), VDD, 1)


def test_clock_without_two_falls_fails():
    with pytest.raises(BenchError):
        second_fall(wave(falls=(30e-12,)), VDD)


def test_unresolved_outputs_fail():
    flat = wave()
    flat["v(outp)"] = np.full(flat["time"].size, 0.05)
    flat["v(outn)"] = np.full(flat["time"].size, 0.04)
    with pytest.raises(BenchError):
        decision(flat, VDD)
    assert decision(wave(), VDD) == 1
    assert decision(wave("outn"), VDD) == 0
