import numpy as np
import pytest

from model.bits import prbs7
from model.eye import measure_eye

UI = 62.5e-12
STEP = UI / 250  # every edge below falls on this grid, so interpolation is exact
T_FIRST = 100e-12
LOW, HIGH = 0.1, 0.6
COUNT = 400
BITS = prbs7(COUNT)
WINDOW = (T_FIRST + 40 * UI, T_FIRST + 380 * UI)
PHASE_STEP = 1 / 64


def nrz(levels, delay, rise=0.2 * UI, fall=None):
    # linear edges that start at each bit boundary and last rise or fall seconds
    fall = rise if fall is None else fall
    levels = np.asarray(levels, dtype=float)
    time = np.arange(round((T_FIRST + delay + (COUNT + 1) * UI) / STEP)) * STEP
    position = (time - T_FIRST - delay) / UI
    index = np.floor(position).astype(int)
    seconds_into_bit = (position - index) * UI
    current = levels[np.clip(index, 0, len(levels) - 1)]
    previous = levels[np.clip(index - 1, 0, len(levels) - 1)]
    edge = np.where(current > previous, rise, fall)
    return time, previous + (current - previous) * np.clip(seconds_into_bit / edge, 0, 1)


def ideal_levels():
    return np.where(np.array(BITS) == 1, HIGH, LOW)


def measure(time, volts, threshold=(LOW + HIGH) / 2, **options):
    return measure_eye(time, volts, UI, BITS, T_FIRST, threshold, WINDOW, **options)


def delay_found(eye):
    return eye.lag_ui + eye.phase_ui


def ones_in_window(first, last):
    return [index for index in range(first, last) if BITS[index] == 1]


def zeros_in_window(first, last):
    return [index for index in range(first, last) if BITS[index] == 0]


# IDEAL NRZ

@pytest.mark.parametrize("delay_ui", [2.1, 3.3, 11.74, 20.6])
def test_ideal_height_and_sampling_point(delay_ui):
    eye = measure(*nrz(ideal_levels(), delay_ui * UI))

    # the flat top runs from the end of the edge to the next boundary
    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-9)
    assert delay_found(eye) == pytest.approx(delay_ui + 0.6, abs=PHASE_STEP + 1e-9)
    assert 0 <= eye.phase_ui < 1
    assert isinstance(eye.lag_ui, int)


def test_sampling_point_across_lag_boundary():
    eye = measure(*nrz(ideal_levels(), 4.4 * UI))

    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-9)
    assert delay_found(eye) == pytest.approx(5.0, abs=PHASE_STEP + 1e-9)


def test_lag_beyond_search_range():
    eye = measure(*nrz(ideal_levels(), 20.6 * UI), max_lag_ui=8)

    assert eye.height_v < 0
    assert eye.width_ui == 0


@pytest.mark.parametrize("rise_ui, fall_ui, level, width_ui", [
    (0.2, 0.2, 0.25, 0.9),
    (0.2, 0.2, 0.75, 0.9),
    (0.4, 0.1, 0.5, 0.85),
    (0.1, 0.4, 0.5, 0.85),
    (0.4, 0.1, 0.25, 0.975),
    (0.1, 0.4, 0.25, 0.725),
    (0.4, 0.1, 0.75, 0.725),
])
def test_width_at_threshold(rise_ui, fall_ui, level, width_ui):
    # open from max(a*rise, (1-a)*fall) to ui + min(a*rise, (1-a)*fall) after each boundary
    threshold = LOW + level * (HIGH - LOW)
    eye = measure(*nrz(ideal_levels(), 3.3 * UI, rise_ui * UI, fall_ui * UI), threshold)

    assert eye.width_ui == pytest.approx(width_ui, abs=PHASE_STEP + 1e-9)
    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-9)
    assert delay_found(eye) == pytest.approx(3.3 + (1 + max(rise_ui, fall_ui)) / 2,
                                             abs=PHASE_STEP + 1e-9)


def test_width_is_one_ui_at_most():
    eye = measure(*nrz(ideal_levels(), 3.3 * UI, 0.02 * UI))

    assert eye.width_ui == 1.0


@pytest.mark.parametrize("threshold", [HIGH + 0.01, LOW - 0.01])
def test_threshold_outside_eye(threshold):
    eye = measure(*nrz(ideal_levels(), 3.3 * UI), threshold)

    assert eye.width_ui == 0
    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-9)


def test_levels_scale_height():
    levels = 0.2 + 2 * (ideal_levels() - 0.2)
    eye = measure(*nrz(levels, 3.3 * UI), threshold=0.2 + 2 * 0.15)

    assert eye.height_v == pytest.approx(2 * (HIGH - LOW), abs=1e-9)


# INTERSYMBOL INTERFERENCE

@pytest.mark.parametrize("post_cursor", [0.05, -0.05, 0.12, -0.12])
def test_post_cursor_closes_height(post_cursor):
    # v = mid + h0*s[k] + h1*s[k-1] with s = +-1, so the inner eye is 2*(h0 - |h1|)
    symbols = 2 * np.array(BITS) - 1
    main = 0.25
    levels = 0.35 + main * symbols + post_cursor * np.concatenate(([-1], symbols[:-1]))
    eye = measure(*nrz(levels, 3.3 * UI), threshold=0.35)

    assert eye.height_v == pytest.approx(2 * (main - abs(post_cursor)), abs=1e-9)


def test_largest_cursor_sets_lag():
    symbols = 2 * np.array(BITS) - 1
    levels = 0.35 + 0.1 * symbols + 0.15 * np.concatenate(([-1], symbols[:-1]))
    eye = measure(*nrz(levels, 3.3 * UI), threshold=0.35)

    assert eye.height_v == pytest.approx(2 * (0.15 - 0.1), abs=1e-9)
    assert delay_found(eye) == pytest.approx(4.3 + 0.6, abs=PHASE_STEP + 1e-9)


def test_closed_eye_is_negative():
    symbols = 2 * np.array(BITS) - 1
    before = np.concatenate(([-1], symbols[:-1]))
    two_before = np.concatenate(([-1, -1], symbols[:-2]))
    levels = 0.35 + 0.1 * symbols + 0.08 * before + 0.08 * two_before
    eye = measure(*nrz(levels, 3.3 * UI), threshold=0.35)

    assert eye.height_v == pytest.approx(2 * (0.1 - 0.16), abs=1e-9)
    assert eye.width_ui == 0


# WORST-CASE PICKS IN BOTH ORDERS

@pytest.mark.parametrize("early_depth, late_depth", [(0.04, 0.07), (0.07, 0.04)])
def test_lowest_one(early_depth, late_depth):
    ones = ones_in_window(60, 340)
    levels = ideal_levels()
    levels[ones[0]] -= early_depth
    levels[ones[-1]] -= late_depth
    eye = measure(*nrz(levels, 3.3 * UI))

    assert eye.height_v == pytest.approx(HIGH - LOW - 0.07, abs=1e-9)


@pytest.mark.parametrize("early_rise, late_rise", [(0.03, 0.09), (0.09, 0.03)])
def test_highest_zero(early_rise, late_rise):
    zeros = zeros_in_window(60, 340)
    levels = ideal_levels()
    levels[zeros[0]] += early_rise
    levels[zeros[-1]] += late_rise
    eye = measure(*nrz(levels, 3.3 * UI))

    assert eye.height_v == pytest.approx(HIGH - LOW - 0.09, abs=1e-9)


def test_lowest_one_and_highest_zero_add():
    levels = ideal_levels()
    levels[ones_in_window(60, 340)[-1]] -= 0.05
    levels[zeros_in_window(60, 340)[0]] += 0.02
    eye = measure(*nrz(levels, 3.3 * UI))

    assert eye.height_v == pytest.approx(HIGH - LOW - 0.07, abs=1e-9)


def test_outside_window_ignored():
    levels = ideal_levels()
    levels[ones_in_window(5, 30)[0]] -= 0.3
    levels[zeros_in_window(385, 400)[0]] += 0.3
    eye = measure(*nrz(levels, 3.3 * UI))

    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-9)


def humps(delay, first, second):
    # return-to-middle bits whose eye has a flat hump at 0.20 to 0.32 UI and
    # another at 0.64 to 0.76 UI
    time = np.arange(round((T_FIRST + delay + (COUNT + 1) * UI) / STEP)) * STEP
    position = (time - T_FIRST - delay) / UI
    index = np.clip(np.floor(position).astype(int), 0, COUNT - 1)
    shape = np.interp(position % 1, [0, 0.2, 0.32, 0.48, 0.64, 0.76, 1],
                      [0, first, first, 0.3 * min(first, second), second, second, 0])
    symbols = 2 * np.array(BITS) - 1
    return time, 0.35 + symbols[index] * shape


@pytest.mark.parametrize("first, second, centre_ui", [
    (0.20, 0.15, 0.26),
    (0.15, 0.20, 0.70),
])
def test_best_phase(first, second, centre_ui):
    eye = measure(*humps(3.3 * UI, first, second), threshold=0.35)

    assert eye.height_v == pytest.approx(2 * max(first, second), abs=1e-9)
    assert delay_found(eye) == pytest.approx(3.3 + centre_ui, abs=PHASE_STEP + 1e-9)
    assert eye.width_ui >= 1 - PHASE_STEP


# CENTRE OF THE OPEN INTERVAL

@pytest.mark.parametrize("first, second", [(0.20, 0.15), (0.15, 0.20)])
def test_centre_is_the_middle_of_the_open_interval(first, second):
    # open from one bit boundary to the next, whichever hump is higher
    eye = measure(*humps(3.3 * UI, first, second), threshold=0.35)

    assert eye.centre_ui == pytest.approx(3.3 + 0.5, abs=0.01)
    assert abs(delay_found(eye) - eye.centre_ui) > 0.15


def test_centre_of_a_flat_top_with_its_largest_opening_at_one_end():
    # a one climbs 4 mV over its flat top, so the opening peaks at its late end
    levels = ideal_levels()
    time, volts = nrz(levels, 5.2 * UI)
    position = (time - T_FIRST - 5.2 * UI) / UI
    index = np.clip(np.floor(position).astype(int), 0, COUNT - 1)
    volts = volts + np.where(levels[index] == HIGH, 0.004 * (position % 1), 0.0)
    eye = measure(time, volts)

    # 50% crossings at 0.1 UI after each boundary
    assert eye.centre_ui == pytest.approx(5.2 + 0.6, abs=0.005)
    assert delay_found(eye) == pytest.approx(5.2 + 1 - PHASE_STEP, abs=PHASE_STEP + 1e-9)


@pytest.mark.parametrize("threshold", [LOW - 0.01, HIGH + 0.01])
def test_closed_eye_has_no_centre(threshold):
    assert measure(*nrz(ideal_levels(), 3.3 * UI), threshold=threshold).centre_ui is None


# REJECTED INPUTS

def test_short_window():
    time, volts = nrz(ideal_levels(), 3.3 * UI)
    with pytest.raises(ValueError, match="fewer than 16"):
        measure_eye(time, volts, UI, BITS, T_FIRST, 0.35, (T_FIRST + 40 * UI, T_FIRST + 60 * UI))


def test_one_value_only():
    time, volts = nrz(np.full(COUNT, HIGH), 3.3 * UI)
    with pytest.raises(ValueError, match="fewer than 16"):
        measure_eye(time, volts, UI, [1] * COUNT, T_FIRST, 0.35, WINDOW)


@pytest.mark.parametrize("window", [
    (-1e-12, WINDOW[1]),
    (WINDOW[0], 1e-6),
    (WINDOW[1], WINDOW[0]),
])
def test_window_outside_data(window):
    time, volts = nrz(ideal_levels(), 3.3 * UI)
    with pytest.raises(ValueError, match="outside the data"):
        measure_eye(time, volts, UI, BITS, T_FIRST, 0.35, window)


@pytest.mark.parametrize("spoil", ["volts nan", "time inf", "threshold", "ui", "bits", "length"])
def test_bad_inputs(spoil):
    time, volts = nrz(ideal_levels(), 3.3 * UI)
    ui, bits, threshold = UI, list(BITS), 0.35
    if spoil == "volts nan":
        volts[1000] = np.nan
    if spoil == "time inf":
        time = time.copy()
        time[-1] = np.inf
    if spoil == "threshold":
        threshold = np.nan
    if spoil == "ui":
        ui = 0.0
    if spoil == "bits":
        bits[50] = 2
    if spoil == "length":
        volts = volts[:-1]
    with pytest.raises(ValueError):
        measure_eye(time, volts, ui, bits, T_FIRST, threshold, WINDOW)


# COMMAND LINE

@pytest.fixture
def slicer_input(write_wrdata):
    # every edge also falls on a grid five times coarser, which keeps the file small
    time, volts = nrz(ideal_levels(), 3.3 * UI)
    time, volts = time[::5], volts[::5]
    return write_wrdata("eye.txt", {"time": time, "v(xlane.xrx.in)": volts}), time[-1]


def cli_arguments(path, *extra):
    return [path, "v(xlane.xrx.in)", "--ui", UI, "--first", T_FIRST,
            "--threshold", LOW + 0.25 * (HIGH - LOW), "--window", *WINDOW, *extra]


def test_cli_prints_figures(run_cli, figures, slicer_input):
    path, stop = slicer_input
    result = run_cli("model.eye", *cli_arguments(path, "--stop-time", stop))

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["eye_height_mv"] == pytest.approx(500, abs=1e-3)
    assert values["eye_width_ui"] == pytest.approx(0.9, abs=PHASE_STEP + 1e-4)
    delay = values["eye_lag_ui"] + values["eye_phase_ui"]
    assert delay == pytest.approx(3.9, abs=PHASE_STEP + 1e-4)


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "window"])
def test_cli_rejects(run_cli, slicer_input, tmp_path, case):
    path, stop = slicer_input
    extra = []
    if case == "missing":
        path = tmp_path / "absent.txt"
    if case == "truncated":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
        extra = ["--stop-time", stop]
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[1000] = lines[1000][:10]
        path.write_text("\n".join(lines) + "\n")
    arguments = cli_arguments(path, *extra)
    if case == "window":
        arguments[arguments.index("--window") + 2] = 2 * stop
    result = run_cli("model.eye", *arguments)

    assert result.returncode != 0
    assert "error" in result.stderr
