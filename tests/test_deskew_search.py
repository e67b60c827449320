import shutil
import subprocess

import pytest

from tests.conftest import ROOT

CODES = 128


def search(tmp_path, errors, first=None):
    """(no_window, left edge, right edge, code) that the RTL finds on a table of errors per code.

    first, when given, holds the errors of each code's first count, as from a noise hit.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on the path")
    arguments = []
    for name, table in (("errors", errors), ("first", first)):
        if table is None:
            continue
        assert len(table) == CODES
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(str(count) for count in table) + "\n")
        arguments.append(f"+{name}={path}")
    binary = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "viepp_pkg.sv"),
                    str(ROOT / "rtl" / "viepp_deskew_search.sv"), str(ROOT / "tests" / "deskew_search_replay.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True, capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("result ")]
    assert len(rows) == 1
    no_window, left, right, code, busy = (int(field) for field in rows[0])
    assert busy == 0, "the search did not finish"
    return no_window, left, right, code


def profile(crossings, noise=()):
    """Errors per code: each crossing is {code: errors}, and each noise hit adds three errors at its code.

    The checker flags a wrong bit three times.
    """
    errors = [0] * CODES
    for crossing in crossings:
        for code, count in crossing.items():
            errors[code] = count
    for code in noise:
        errors[code] = 3
    return errors


def crossing(centre, peak=32, width=3):
    """Errors falling off linearly from a peak at centre, zero width codes away."""
    return {code: round(peak * (1 - abs(code - centre) / width)) for code in range(centre - width + 1, centre + width)}


def test_crossing_on_a_coarse_point_bounds_the_window(tmp_path):
    # 32 errors at code 32 and none at codes 28 and 36
    no_window, left, right, code = search(tmp_path, profile([crossing(32), crossing(86)]))
    assert no_window == 0
    assert (left, right) == (35, 83)
    assert code == 59


def test_narrow_crossing_between_coarse_points_bounds_the_window(tmp_path):
    # Errors only one code either side of a crossing at an odd code, as at ff_cold
    errors = profile([{34: 3, 35: 40, 36: 3}, {94: 3, 95: 40, 96: 3}])
    no_window, left, right, code = search(tmp_path, errors)
    assert no_window == 0
    assert (left, right) == (37, 93)
    assert code == 65


def test_noise_hit_next_to_the_window_moves_the_bracket(tmp_path):
    # Three errors at code 40 in the coarse count alone. The edge search counts code 40 again,
    # finds it clean and moves down a coarse step at a time to the crossing.
    errors = profile([crossing(32), crossing(86)])
    first = profile([crossing(32), crossing(86)], noise=[40])
    no_window, left, right, code = search(tmp_path, errors, first)
    assert no_window == 0
    assert (left, right) == (35, 83)
    assert code == 59


def test_window_at_the_low_end_of_the_range(tmp_path):
    no_window, left, right, code = search(tmp_path, profile([crossing(2), crossing(62)]))
    assert no_window == 0
    assert (left, right) == (5, 59)
    assert code == 32


def test_window_bounded_inside_the_range_is_taken_before_a_wider_one(tmp_path):
    # Errors at codes 0 and 1 alone may be the flank of a crossing below the range, so the
    # wider window from code 2 yields to the one bounded by crossings at 61 and 121.
    errors = profile([{0: 20, 1: 8}, crossing(61), crossing(121)])
    no_window, left, right, code = search(tmp_path, errors)
    assert no_window == 0
    assert (left, right) == (64, 118)
    assert code == 91


def test_errors_at_code_zero_bound_the_only_window(tmp_path):
    errors = profile([{0: 40, 1: 20}, crossing(100)])
    no_window, left, right, code = search(tmp_path, errors)
    assert no_window == 0
    assert (left, right) == (2, 97)
    assert code == 49


def test_window_reaching_code_127(tmp_path):
    # Errors at code 127 alone bound the window, which is the only complete one.
    errors = profile([crossing(66), {127: 30}])
    no_window, left, right, code = search(tmp_path, errors)
    assert no_window == 0
    assert (left, right) == (69, 126)
    assert code == 97


def test_window_open_to_the_top_of_the_range_does_not_count(tmp_path):
    no_window, left, right, code = search(tmp_path, profile([crossing(64)]))
    assert no_window == 1
