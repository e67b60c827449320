import numpy as np
import pytest

from model.energy import energy_per_bit

UI = 62.5e-12
TIME = np.arange(2001) * 0.5e-12  # 0 to 1 ns
ONE_NS = 1e-9


def constant(amps):
    return np.full(len(TIME), amps)


# KNOWN ENERGIES

def test_constant_current():
    # 0.7 V * 2 mA over 0.5 ns is 0.7 pJ, shared by 8 bits
    total, breakdown = energy_per_bit(TIME, {"drv": (0.7, constant(-2e-3), 1)},
                                      0.25e-9, 0.75e-9, 8)

    assert total == pytest.approx(0.7e-12 / 8, rel=1e-12)
    assert breakdown == {"drv": pytest.approx(0.7e-12 / 8, rel=1e-12)}


def test_absorbing_source_is_negative():
    total, _ = energy_per_bit(TIME, {"drv": (0.7, constant(+2e-3), 1)}, 0.25e-9, 0.75e-9, 8)

    assert total == pytest.approx(-0.7e-12 / 8, rel=1e-12)


def test_window_ends_between_samples():
    # i = -k*t integrates to V*k*(t1^2 - t0^2)/2, exact under the trapezoid rule
    slope = 4e6
    t_start, t_stop = 0.1234e-9, 0.8766e-9
    total, _ = energy_per_bit(TIME, {"pre": (0.7, -slope * TIME, 1)}, t_start, t_stop, 1)

    assert total == pytest.approx(0.7 * slope * (t_stop ** 2 - t_start ** 2) / 2, rel=1e-9)


def test_whole_record():
    total, _ = energy_per_bit(TIME, {"ser": (0.7, constant(-1e-3), 1)}, TIME[0], TIME[-1], 16)

    assert total == pytest.approx(0.7 * 1e-3 * ONE_NS / 16, rel=1e-12)


def test_supply_waveform():
    volts = 0.7 + 0.1 * np.sin(2 * np.pi * TIME / (4 * UI))
    total, _ = energy_per_bit(TIME, {"drv": (volts, constant(-1e-3), 1)}, 0, 16 * UI, 16)

    # whole periods of the ripple integrate to zero
    assert total == pytest.approx(0.7 * 1e-3 * 16 * UI / 16, rel=1e-6)


@pytest.mark.parametrize("pulse_start", [0.1e-9, 0.6e-9])
def test_pulse_inside_window(pulse_start):
    # a 10 mA, 50 ps pulse anywhere in the window gives 0.35 pJ
    current = np.where((TIME >= pulse_start) & (TIME < pulse_start + 50e-12), -10e-3, 0.0)
    total, _ = energy_per_bit(TIME, {"drv": (0.7, current, 1)}, 0.05e-9, 0.95e-9, 1)

    assert total == pytest.approx(0.7 * 10e-3 * 50e-12, rel=0.02)


@pytest.mark.parametrize("pulse_start", [0.02e-9, 0.96e-9])
def test_pulse_outside_window(pulse_start):
    current = np.where((TIME >= pulse_start) & (TIME < pulse_start + 20e-12), -10e-3, 0.0)
    total, _ = energy_per_bit(TIME, {"drv": (0.7, current, 1)}, 0.05e-9, 0.95e-9, 1)

    assert total == 0


def test_groups_and_weights():
    supplies = {
        "vdd_ser": (0.7, constant(-1e-3), 1),
        "vdd_pre": (0.7, constant(-2e-3), 1),
        "vdd_drv": (0.7, constant(-4e-3), 1),
        "clock": (0.7, constant(-16e-3), 1 / 16),
    }
    total, breakdown = energy_per_bit(TIME, supplies, 0, ONE_NS, 16)
    unit = 0.7 * 1e-3 * ONE_NS / 16

    assert breakdown == {
        "vdd_ser": pytest.approx(unit, rel=1e-12),
        "vdd_pre": pytest.approx(2 * unit, rel=1e-12),
        "vdd_drv": pytest.approx(4 * unit, rel=1e-12),
        "clock": pytest.approx(unit, rel=1e-12),
    }
    assert total == pytest.approx(8 * unit, rel=1e-12)


# REJECTED INPUTS

@pytest.mark.parametrize("t_start, t_stop", [
    (-1e-12, 0.5e-9),
    (0.5e-9, 1.001e-9),
    (0.6e-9, 0.4e-9),
    (0.5e-9, 0.5e-9),
    (np.nan, 0.5e-9),
])
def test_window_outside_data(t_start, t_stop):
    with pytest.raises(ValueError, match="outside the data"):
        energy_per_bit(TIME, {"drv": (0.7, constant(-1e-3), 1)}, t_start, t_stop, 8)


@pytest.mark.parametrize("bits", [0, -8, np.nan])
def test_bits_not_positive(bits):
    with pytest.raises(ValueError, match="bits"):
        energy_per_bit(TIME, {"drv": (0.7, constant(-1e-3), 1)}, 0, ONE_NS, bits)


@pytest.mark.parametrize("spoil", ["nan", "inf", "short", "long", "volts length", "volts nan"])
def test_bad_current_or_volts(spoil):
    volts, current = 0.7, constant(-1e-3)
    if spoil == "nan":
        current[100] = np.nan
    if spoil == "inf":
        current[100] = -np.inf
    if spoil == "short":
        current = current[:-1]
    if spoil == "long":
        current = np.append(current, 0)
    if spoil == "volts length":
        volts = np.full(10, 0.7)
    if spoil == "volts nan":
        volts = np.full(len(TIME), 0.7)
        volts[5] = np.nan
    supplies = {"vdd_ser": (0.7, constant(-1e-3), 1), "vdd_drv": (volts, current, 1)}
    with pytest.raises(ValueError, match="vdd_drv"):
        energy_per_bit(TIME, supplies, 0, ONE_NS, 8)


def test_bad_time():
    time = TIME.copy()
    time[10] = time[9]
    with pytest.raises(ValueError, match="increasing"):
        energy_per_bit(time, {"drv": (0.7, constant(-1e-3), 1)}, 0, ONE_NS, 8)


# COMMAND LINE

def test_cli_small_case(run_cli, figures, cases):
    result = run_cli("model.energy", cases / "wrdata_small.txt", "--supply", "core,i(vdd),0.7",
                     "--supply", "clock,I(VDD),0.7,0.0625", "--window", 0, 100e-12, "--bits", 2,
                     "--stop-time", 100e-12)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["core_pj_per_bit"] == pytest.approx(0.0035, rel=1e-6)
    assert values["clock_pj_per_bit"] == pytest.approx(0.0035 / 16, rel=1e-5)
    assert values["energy_pj_per_bit"] == pytest.approx(0.0035 * 17 / 16, rel=1e-5)


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "absent vector", "window"])
def test_cli_rejects(run_cli, cases, tmp_path, case):
    path = cases / "wrdata_small.txt"
    supply, window, stop = "core,i(vdd),0.7", [0, 100e-12], []
    if case == "missing":
        path = tmp_path / "absent.txt"
    if case == "truncated":
        stop = ["--stop-time", 200e-12]
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[6] = lines[6].replace("-1.00000000e-04", "-1.0000?000e-04")
        path = tmp_path / "garbled.txt"
        path.write_text("\n".join(lines) + "\n")
    if case == "absent vector":
        supply = "core,i(vdd_drv),0.7"
    if case == "window":
        window = [0, 200e-12]
    result = run_cli("model.energy", path, "--supply", supply, "--window", *window,
                     "--bits", 2, *stop)

    assert result.returncode != 0
    assert "error" in result.stderr
