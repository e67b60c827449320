import argparse
import math
import sys

import numpy as np


class WaveformError(Exception):
    pass


def _key(name):
    # wrdata heads each column with the vector name as typed, so v(x) and x,
    # or i(vx) and vx#branch, name the same vector
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")") and "," not in key:
        return key[2:-1]
    if key.startswith("i(") and key.endswith(")"):
        return key[2:-1] + "#branch"
    return key


def _number(field):
    try:
        value = float(field)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def load(path, names, stop_time=None):
    if isinstance(names, str):
        names = [names]

    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")

    # HEADER
    header_line, header = numbered[0]
    if header[0].lower() != "time":
        if _number(header[0]) is not None:
            raise WaveformError(f"{path}: no header line (write it with set wr_vecnames)")
        raise WaveformError(f"{path}: header must start with 'time', found '{header[0]}'")
    columns = {}
    for index, name in enumerate(header):
        key = _key(name)
        if key in columns:
            hint = " (write it with set wr_singlescale)" if key == "time" else ""
            raise WaveformError(f"{path}: column '{name}' appears twice{hint}")
        columns[key] = index
    missing = [name for name in names if _key(name) not in columns]
    if missing:
        raise WaveformError(
            f"{path}: no column for {', '.join(missing)} (columns: {' '.join(header)})")

    # ROWS
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row = [_number(field) for field in fields]
        if None in row:
            bad = fields[row.index(None)]
            raise WaveformError(f"{path}:{number}: '{bad}' is not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    # TIME AXIS
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}:{numbered[row + 2][0]}: time {time[row + 1]:.9g} does not increase"
            f" after {time[row]:.9g} (raise numdgt if the run takes tiny steps)")
    if stop_time is not None and stop_time - time[-1] > steps[-1]:
        raise WaveformError(
            f"{path}: run ends at {time[-1]:.9g} s, short of the stop time {stop_time:.9g} s")

    waveform = {"time": time}
    for name in names:
        waveform[name] = table[:, columns[_key(name)]]
    return waveform


def crossings(times, values, level, rising):
    """Interpolated times at which a waveform crosses a level in one direction."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((values[:-1] < 0.0) & (values[1:] >= 0.0))[0]
    else:
        index = np.nonzero((values[:-1] >= 0.0) & (values[1:] < 0.0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.waveform")
    parser.add_argument("file")
    parser.add_argument("names", nargs="+", metavar="vector")
    parser.add_argument("--stop-time", type=float)
    args = parser.parse_args(argv)

    try:
        waveform = load(args.file, args.names, args.stop_time)
    except WaveformError as error:
        sys.exit(f"model.waveform: error: {error}")

    time = waveform["time"]
    print(f"rows = {len(time)}")
    print(f"time_first_s = {time[0]:.9g}")
    print(f"time_last_s = {time[-1]:.9g}")
    for name in args.names:
        print(f"{name}_min = {waveform[name].min():.9g}")
        print(f"{name}_max = {waveform[name].max():.9g}")


if __name__ == "__main__":
    main()
