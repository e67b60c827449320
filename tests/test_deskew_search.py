import shutil
import subprocess

import pytest

from tests.conftest import ROOT

CODES = 128


def search(tmp_path, errors):
    """(no_window, left edge, right edge, code) that the RTL finds on a table of errors per code."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on the path")
    assert len(errors) == CODES
    table = tmp_path / "errors.txt"
    table.write_text("\n".join(str(count) for count in errors) + "\n")
    binary = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "viepp_pkg.sv"),
                    str(ROOT / "rtl" / "viepp_deskew_search.sv"), str(ROOT / "tests" / "deskew_search_replay.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+errors={table}"], check=True, capture_output=True,
                            text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("result ")]
    assert len(rows) == 1
    no_window, left, right, code, busy = (int(field) for field in rows[0])
    assert busy == 0, "the search did not finish"
    return no_window, left, right, code


def profile(crossings, noise=()):
    """Errors per code: each crossing is {code: errors}, and each noise hit adds two errors at its code."""
    errors = [0] * CODES
    for crossing in crossings:
        for code, count in crossing.items():
            errors[code] = count
    for code in noise:
        errors[code] = 2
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


def test_crossing_between_coarse_points_bounds_the_window(tmp_path):
    # 15 and 15 errors at codes 32 and 36 with the peak at 34, as on the typical long route
    errors = profile([crossing(34, peak=30, width=4), crossing(88)])
    assert errors[32] < 16 and errors[36] < 16 and errors[32] + errors[36] >= 16
    no_window, left, right, code = search(tmp_path, errors)
    assert no_window == 0
    assert (left, right) == (38, 85)
    assert code == 61


def test_noise_hit_is_not_a_crossing(tmp_path):
    # Two errors at code 60 split the eye. The part right of the hit is wider but has no
    # crossing within reach, so the search keeps the part left of it.
    no_window, left, right, code = search(tmp_path, profile([crossing(20), crossing(110)], noise=[60]))
    assert no_window == 0
    assert (left, right) == (23, 59)


def test_crossing_only_at_code_zero_does_not_count(tmp_path):
    # Errors at codes 0 and 1 alone may be the flank of a crossing below the range.
    errors = profile([{0: 40, 1: 20}, crossing(100)])
    no_window, left, right, code = search(tmp_path, errors)
    assert no_window == 1


def test_window_open_to_the_top_of_the_range_does_not_count(tmp_path):
    no_window, left, right, code = search(tmp_path, profile([crossing(64)]))
    assert no_window == 1
