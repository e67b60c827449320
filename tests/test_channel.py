import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from benches.channel import (BenchError, loss_db, pulse_error_pct, read_wrdata, reconstruct_pulse,  # noqa: E402
                                 s_parameter, stronger_db, trapezoid_spectrum)

WIDTH = 62.5e-12
EDGE = 4e-12
CENTRE = 100e-12


def trapezoid(times, amplitude=1.0, width=WIDTH, edge=EDGE, centre=CENTRE):
    start = centre - width / 2 - edge / 2
    corners = [start, start + edge, start + width, start + width + edge]
    return np.interp(times, corners, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


# S-PARAMETERS

def test_matched_through_is_unity():
    assert s_parameter(0.5, 1.0) == pytest.approx(1.0)
    assert loss_db(s_parameter(0.5, 1.0)) == pytest.approx(0.0, abs=1e-12)


def test_half_voltage_is_six_db_loss():
    assert loss_db(s_parameter(0.25, 1.0)) == pytest.approx(6.0206, abs=1e-4)
    assert loss_db(s_parameter(0.25, 2.0)) == pytest.approx(12.0412, abs=1e-4)


def test_s_parameter_keeps_phase():
    assert s_parameter(-0.5j, 1.0) == pytest.approx(-1j)
    assert s_parameter(np.array([0.1 + 0.2j]), np.array([1.0]))[0] == pytest.approx(0.2 + 0.4j)


def test_stronger_aggressor_in_both_orders():
    assert stronger_db(-30.0, -26.0) == -26.0
    assert stronger_db(-26.0, -30.0) == -26.0


# PULSE SPECTRUM AND RECONSTRUCTION

def test_trapezoid_spectrum_matches_numerical_transform():
    step = 0.01e-12
    times = np.arange(0.0, 400e-12, step)
    pulse = trapezoid(times, amplitude=0.7)
    for frequency in (0.0, 3e9, 8e9, 21e9):
        numerical = np.sum(pulse * np.exp(-2j * np.pi * frequency * times)) * step
        analytic = trapezoid_spectrum(frequency, 0.7, WIDTH, EDGE, CENTRE)
        assert analytic == pytest.approx(numerical, rel=1e-4, abs=1e-18)


def test_ideal_through_rebuilds_the_pulse():
    frequency = np.arange(0.0, 2e12 + 1.0, 1e9)
    times = np.linspace(0.0, 300e-12, 301)
    rebuilt = reconstruct_pulse(frequency, np.ones_like(frequency), 1.0, WIDTH, EDGE, CENTRE, times)
    assert np.max(np.abs(rebuilt - trapezoid(times))) < 5e-3
    assert np.interp(CENTRE - WIDTH / 2, times, rebuilt) == pytest.approx(0.5, abs=5e-3)


def test_gain_and_delay_move_the_pulse_later():
    frequency = np.arange(0.0, 2e12 + 1.0, 1e9)
    delay = 70e-12
    response = 0.4 * np.exp(-2j * np.pi * frequency * delay)
    times = np.linspace(0.0, 400e-12, 801)
    rebuilt = reconstruct_pulse(frequency, response, 1.0, WIDTH, EDGE, CENTRE, times)
    assert np.max(np.abs(rebuilt - 0.4 * trapezoid(times, centre=CENTRE + delay))) < 5e-3
    assert times[np.argmax(rebuilt)] == pytest.approx(CENTRE + delay, abs=WIDTH / 2)


def test_reconstruction_needs_a_grid_from_dc():
    frequency = np.arange(1e9, 100e9, 1e9)
    with pytest.raises(BenchError):
        reconstruct_pulse(frequency, np.ones_like(frequency), 1.0, WIDTH, EDGE, CENTRE, [0.0])


def test_pulse_error_is_worst_difference_over_peak():
    reference = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert pulse_error_pct(reference + [0.0, 0.0, 0.0, -0.1, 0.0], reference) == pytest.approx(5.0)
    assert pulse_error_pct(reference + [0.0, 0.05, 0.0, 0.0, 0.0], reference) == pytest.approx(2.5)


# INPUT FILES AND ENVIRONMENT

def test_garbled_wrdata_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(b2)\n 0.0 0.0\n 1e-12 0.5\n")
    assert read_wrdata(good, 2)[-1, 1] == pytest.approx(0.5)

    short_row = tmp_path / "short_row.txt"
    short_row.write_text(" time v(b2)\n 0.0 0.0\n 1e-12\n")
    with pytest.raises(BenchError):
        read_wrdata(short_row, 2)
    with pytest.raises(BenchError):
        read_wrdata(good, 3)
    with pytest.raises(BenchError):
        read_wrdata(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_environment_variable_fails(tmp_path, missing):
    environment = dict(os.environ)
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("")
    environment.update(SIGNOFF_HEADER=str(netlist), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    environment.pop(missing)
    result = subprocess.run([sys.executable, "-m", "benches.channel"], cwd=REPOSITORY, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert missing in result.stderr
    assert result.stdout == ""
