import os
import sys
from pathlib import Path

import numpy as np

from benches.spice_run import BenchError, osdi_model, run_ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
CHANNEL_FILES = [REPOSITORY / "spice" / f"channel_{part}.sp" for part in ("section", "short", "long")]
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

PORT_OHMS = 50.0
NYQUIST_HZ = 8e9
UNIT_INTERVAL = 62.5e-12

SWEEP_START_HZ = 10e6
SWEEP_STOP_HZ = 40e9
SWEEP_POINTS_PER_DECADE = 50

PULSE_AMPLITUDE = 1.0
PULSE_EDGE = 4e-12  # 0 to 100%
PULSE_DELAY = 20e-12
PULSE_STOP = 2e-9
PULSE_MAX_STEP = 0.1e-12
GRID_STEP_HZ = 50e6  # 20 ns period, far beyond the ladder's slowest tail
GRID_STOP_HZ = 200e9  # twice the cut-off of a 0.5 mm section
RECONSTRUCTION_STEP = 0.05e-12

ROUTES = {"short": "channel_short", "long": "channel_long", "aggressor1": "channel_long", "aggressor3": "channel_long"}
DRIVEN_LINE = {"short": 2, "long": 2, "aggressor1": 1, "aggressor3": 3}


# SIGNAL PROCESSING

def s_parameter(v_port, v_source):
    """Transmission into a port loaded by the reference impedance, driven through the same impedance."""
    return 2.0 * np.asarray(v_port) / np.asarray(v_source)


def loss_db(s):
    return -20.0 * np.log10(np.abs(s))


def stronger_db(*crosstalk_db):
    return max(crosstalk_db)


def trapezoid_spectrum(frequency, amplitude, width, edge, centre):
    """Fourier transform of a trapezoid with its 50% width, linear edges of 0 to 100% length and its centre."""
    frequency = np.asarray(frequency, dtype=float)
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def reconstruct_pulse(frequency, response, amplitude, width, edge, centre, times, step=RECONSTRUCTION_STEP):
    """Pulse through a transfer function sampled on a uniform grid from DC, at the given times."""
    frequency = np.asarray(frequency, dtype=float)
    df = frequency[1] - frequency[0]
    if frequency[0] != 0.0 or not np.allclose(np.diff(frequency), df, rtol=1e-6, atol=0.0):
        raise BenchError("the inverse FFT needs a uniform frequency grid starting at DC")

    size = int(2 ** np.ceil(np.log2(1.0 / (df * step))))
    spectrum = np.zeros(size // 2 + 1, dtype=complex)
    spectrum[:len(frequency)] = np.asarray(response) * trapezoid_spectrum(frequency, amplitude, width, edge, centre)
    waveform = size * df * np.fft.irfft(spectrum, n=size)
    grid = np.arange(size) / (size * df)
    return np.interp(times, grid, waveform)


def pulse_error_pct(simulated, reference):
    simulated = np.asarray(simulated)
    reference = np.asarray(reference)
    return 100.0 * np.max(np.abs(simulated - reference)) / np.max(np.abs(reference))


# NGSPICE

def read_wrdata(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            values = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(names) != columns or values.size == 0 or values.shape[1] != columns or not np.all(np.isfinite(values)):
        raise BenchError(f"{path} does not hold {columns} finite columns")
    return values


def complex_columns(values):
    return values[:, 1::2] + 1j * values[:, 2::2]


def port_network(prefix, subcircuit, driven_line, source):
    lines = [f"X{prefix} {prefix}_a1 {prefix}_a2 {prefix}_a3 {prefix}_b1 {prefix}_b2 {prefix}_b3 0 {subcircuit}"]
    for line in (1, 2, 3):
        if line == driven_line:
            lines.append(f"V{prefix} {prefix}_s 0 {source}")
            lines.append(f"R{prefix}_a{line} {prefix}_s {prefix}_a{line} {PORT_OHMS:g}")
        else:
            lines.append(f"R{prefix}_a{line} {prefix}_a{line} 0 {PORT_OHMS:g}")
        lines.append(f"R{prefix}_b{line} {prefix}_b{line} 0 {PORT_OHMS:g}")
    return lines


def deck(title, header, netlist, circuit, analyses):
    includes = [f".include {path}" for path in [header, netlist, *CHANNEL_FILES]]
    control = [".control", "set num_threads=1", f"pre_osdi {osdi_model()}",
               "set wr_singlescale", "set wr_vecnames", *analyses, "quit", ".endc"]
    return "\n".join([title, *includes, "", *circuit, "", *control, ".end", ""])


def check_stop(values, stop, what):
    if values[-1, 0] < stop * (1.0 - 1e-6):
        raise BenchError(f"{what} stopped at {values[-1, 0]:.4g} before {stop:.4g}")


# BENCH

def frequency_response(directory, header, netlist):
    circuit = []
    for prefix, subcircuit in ROUTES.items():
        circuit += port_network(prefix, subcircuit, DRIVEN_LINE[prefix], "dc 0 ac 1")
    probes = " ".join(f"v({prefix}_b2) v({prefix}_s)" for prefix in ROUTES)
    analyses = [f"ac dec {SWEEP_POINTS_PER_DECADE} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}",
                f"wrdata channel_sweep.txt {probes}",
                f"ac lin 1 {NYQUIST_HZ:g} {NYQUIST_HZ:g}",
                f"wrdata channel_nyquist.txt {probes}"]
    run_ngspice(directory, "channel_ac", deck("* channel S-parameters between 50 ohm ports", header, netlist,
                                             circuit, analyses))

    columns = 1 + 4 * len(ROUTES)
    sweep = read_wrdata(directory / "channel_sweep.txt", columns)
    check_stop(sweep, SWEEP_STOP_HZ, "AC sweep")
    nyquist = read_wrdata(directory / "channel_nyquist.txt", columns)
    if nyquist.shape[0] != 1 or not np.isclose(nyquist[0, 0], NYQUIST_HZ):
        raise BenchError("AC point at 8 GHz is missing")

    def s_of(values):
        voltages = complex_columns(values)
        return {prefix: s_parameter(voltages[:, 2 * index], voltages[:, 2 * index + 1])
                for index, prefix in enumerate(ROUTES)}

    return sweep[:, 0], s_of(sweep), s_of(nyquist)


def pulse_check(directory, header, netlist):
    flat_top = UNIT_INTERVAL - PULSE_EDGE
    source = (f"dc 0 ac 1 pulse(0 {PULSE_AMPLITUDE:g} {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
              f"{flat_top:g} 1)")
    circuit = port_network("pulse", "channel_long", 2, source)
    points = int(round(GRID_STOP_HZ / GRID_STEP_HZ)) + 1
    analyses = [f"ac lin {points} 0 {GRID_STOP_HZ:g}",
                "wrdata channel_pulse_ac.txt v(pulse_b2) v(pulse_s)",
                f"tran {PULSE_MAX_STEP:g} {PULSE_STOP:g} 0 {PULSE_MAX_STEP:g}",
                "wrdata channel_pulse_tran.txt v(pulse_b2)"]
    run_ngspice(directory, "channel_pulse", deck("* channel pulse against the inverse FFT of its S21", header,
                                                netlist, circuit, analyses))

    grid = read_wrdata(directory / "channel_pulse_ac.txt", 5)
    check_stop(grid, GRID_STOP_HZ, "AC grid")
    if grid.shape[0] != points:
        raise BenchError("AC grid is incomplete")
    voltages = complex_columns(grid)
    transfer = voltages[:, 0] / voltages[:, 1]

    transient = read_wrdata(directory / "channel_pulse_tran.txt", 2)
    check_stop(transient, PULSE_STOP, "transient")
    centre = PULSE_DELAY + PULSE_EDGE + flat_top / 2
    reference = reconstruct_pulse(grid[:, 0], transfer, PULSE_AMPLITUDE, UNIT_INTERVAL, PULSE_EDGE, centre,
                                  transient[:, 0])
    return pulse_error_pct(transient[:, 1], reference)


def write_response(path, frequency, s):
    table = np.column_stack([frequency, *(-loss_db(s[prefix]) for prefix in ROUTES)])
    header = "frequency_hz,short_s21_db,long_s21_db,long_fext1_db,long_fext3_db"
    np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6e")


def environment():
    missing = [name for name in (*ENVIRONMENT, "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment variable {', '.join(missing)} not set")
    header, netlist, directory = (Path(os.environ[name]).resolve() for name in ENVIRONMENT)
    for path in (header, netlist, *CHANNEL_FILES):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    directory.mkdir(parents=True, exist_ok=True)
    return header, netlist, directory


def main():
    try:
        header, netlist, directory = environment()
        frequency, sweep, nyquist = frequency_response(directory, header, netlist)
        write_response(directory / "channel_response.csv", frequency, sweep)
        error = pulse_check(directory, header, netlist)
    except BenchError as failure:
        print(f"channel bench: {failure}", file=sys.stderr)
        return 1

    figures = {
        "short_loss_db": loss_db(nyquist["short"][0]),
        "long_loss_db": loss_db(nyquist["long"][0]),
        "long_fext_db": stronger_db(-loss_db(nyquist["aggressor1"][0]), -loss_db(nyquist["aggressor3"][0])),
        "pulse_error_pct": error,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
