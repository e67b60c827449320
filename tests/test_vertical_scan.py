import math
import shutil
import subprocess

import pytest

from tests.conftest import ROOT

PHASES = 128
CODES = 32
EYE_ONES = 128  # two PRBS7 periods less the two dropped decisions
# rx_reference at ss on the short route: 2 pF * 1.10 behind 1.15 * (50k || 50k || 500k)
REFERENCE_TAU_PS = 2e-12 * 1.10 * 1.15 / (2 / 50e3 + 1 / 500e3) * 1e12
WORD_PS = 1000


def scan(tmp_path, errors, ones, left, step=0, right=127):
    """(reference_trim, no_crossing, at_trained_phase) that the RTL finds on tables per phase and code."""
    return scan_log(tmp_path, errors, ones, left, step, right)[0]


def scan_log(tmp_path, errors, ones, left, step=0, right=127):
    """scan's result, with the trim changes (cycle, old, new) and the slots (start cycle, counted) of the run."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on the path")
    table = tmp_path / "table.txt"
    rows = [str(count) for count in errors] + [" ".join(str(count) for count in row) for row in ones]
    table.write_text("\n".join(rows) + "\n")
    binary = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "viepp_pkg.sv"),
                    str(ROOT / "rtl" / "viepp_vertical_scan.sv"), str(ROOT / "tests" / "vertical_scan_replay.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={table}", f"+left={left}", f"+right={right}",
                             f"+step={step & 31}"],
                            check=True, capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("result ")]
    assert len(rows) == 1
    trim, no_crossing, at_trained_phase, busy = (int(field) for field in rows[0])
    assert busy == 0, "the scan did not finish"
    changes = [tuple(int(field) for field in line.split()[1:]) for line in result.stdout.splitlines()
               if line.startswith("change ")]
    slots = [tuple(int(field) for field in line.split()[1:]) for line in result.stdout.splitlines()
             if line.startswith("slot ")]
    return (trim, no_crossing, at_trained_phase), changes, slots


def settling_words(step):
    """Words for a trim step to settle to a quarter of a code behind rx_reference's filter at ss."""
    return math.ceil(REFERENCE_TAU_PS * math.log(4 * step) / WORD_PS)


def crossing(centre, levels, errors=40, slope=3):
    """Tables of a crossing over the phases in levels, each phase balancing at its own code.

    A phase reads slope more ones for every code its reference lies below the phase's level,
    and the eye's exact 128 everywhere else.
    """
    error_table = [0] * PHASES
    ones = [[EYE_ONES] * CODES for _ in range(PHASES)]
    for offset, level in levels.items():
        phase = centre + offset
        error_table[phase] = errors
        ones[phase] = [max(0, min(255, EYE_ONES + round(slope * (level - code)))) for code in range(CODES)]
    return error_table, ones


# The crossing's own level rises from 8 to 22 across its phases, so a single phase gives
# anything from 8 to 22, and the band balances near the mean of 15.
LEVELS = {-3: 8, -2: 10, -1: 12, 0: 14, 1: 16, 2: 18, 3: 20, 4: 22}


@pytest.mark.parametrize("errors_end", [0, 2, 4])
def test_band_balance_does_not_depend_on_where_the_walk_stops(tmp_path, errors_end):
    # Errors stop errors_end codes right of the crossing, so the walk stops on another phase.
    errors, ones = crossing(40, LEVELS)
    for phase in range(44, 45 + errors_end):
        errors[phase] = 40
    trims = {scan(tmp_path, errors, ones, left=60)[0]}
    assert trims == {15}


@pytest.mark.parametrize("step, expected", [(5, 10), (-5, 20)])
def test_route_step_moves_the_code(tmp_path, step, expected):
    errors, ones = crossing(40, LEVELS)
    assert scan(tmp_path, errors, ones, left=60, step=step)[0] == expected


@pytest.mark.parametrize("shift, step, expected", [(6, -16, 31), (-6, 15, 0)])
def test_route_step_holds_the_code_range(tmp_path, shift, step, expected):
    errors, ones = crossing(40, {offset: level + shift for offset, level in LEVELS.items()})
    assert scan(tmp_path, errors, ones, left=60, step=step)[0] == expected


def test_walk_that_meets_no_errors_keeps_code_16(tmp_path):
    errors, ones = crossing(40, LEVELS)
    trim, no_crossing, _ = scan(tmp_path, errors, ones, left=80)
    assert (trim, no_crossing) == (16, 1)


@pytest.mark.parametrize("errors_start", [0, 2, 4])
def test_walk_that_reaches_code_zero_turns_right_with_the_band_mirrored(tmp_path, errors_start):
    # The window starts at code 10 and its left crossing lies below the range. The walk to the
    # right meets the crossing at 100 from its early side, errors_start codes before its phases.
    errors, ones = crossing(100, LEVELS)
    for phase in range(97 - errors_start, 97):
        errors[phase] = 40
    assert scan(tmp_path, errors, ones, left=10, right=90)[:2] == (15, 0)


def test_walk_without_a_crossing_on_either_side_keeps_code_16(tmp_path):
    errors, ones = crossing(100, LEVELS)
    trim, no_crossing, _ = scan(tmp_path, errors, ones, left=10, right=60)
    assert (trim, no_crossing) == (16, 1)


def test_walk_that_runs_out_of_steps_on_the_left_does_not_turn(tmp_path):
    # A crossing within reach on the right does not stand in for one that moved out of reach
    # on the left, as when the clock path steps after deskew.
    errors, ones = crossing(100, LEVELS)
    trim, no_crossing, _ = scan(tmp_path, errors, ones, left=80, right=90)
    assert (trim, no_crossing) == (16, 1)



def test_scan_counts_only_after_each_trim_step_has_settled(tmp_path):
    errors, ones = crossing(40, LEVELS)
    _, changes, slots = scan_log(tmp_path, errors, ones, left=60)
    assert len(changes) >= 7
    # the last change ends the scan, which then only waits before it drops busy
    for cycle, old, new in changes[:-1]:
        wait = settling_words(abs(new - old))
        following = [start for start, counted in slots if counted and start > cycle]
        # slots come every two cycles, so the first after the wait begins within two of it
        assert wait < following[0] - cycle <= wait + 3
        refused = [start for start, counted in slots if not counted and cycle < start < following[0]]
        assert all(start - cycle <= wait for start in refused)


def test_settling_waits_span_the_trim_range():
    assert REFERENCE_TAU_PS == pytest.approx(60240, abs=10)
    assert settling_words(1) == 84 and settling_words(31) == 291
