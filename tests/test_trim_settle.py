import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import trim_settle


@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on the path")
    folder = tmp_path_factory.mktemp("trim_settle")
    built = trim_settle.compile_logic({"folder": folder})
    subprocess.run(["vvp", "-n", str(built["plan"])], cwd=folder, check=True, capture_output=True)
    return trim_settle.read_log(folder / "trim_settle_rtl.log")


def test_every_slot_counts_one_word_after_its_trim_change(plan):
    slots = trim_settle.counted_groups(plan)
    changes = sorted({time for bit, time, *_ in plan["trims"] if bit == 0})
    timing = plan["timing"]
    assert len(slots) == 6
    for slot, groups in enumerate(slots):
        assert groups[1] == groups[0] + 1
        first = timing["first_fall_ps"] + 4 * timing["ck8_ps"] * groups[0]
        change = max(time for time in changes if time < first)
        # seven trim node time constants at ss_cold after each step of the search
        if slot > 0:
            assert first - change > 7 * 5800


def test_clock_rises_only_inside_the_spans(plan):
    spans = trim_settle.clocked_spans(plan)
    timing = plan["timing"]
    line = trim_settle.clock_source("ck", spans, timing["first_fall_ps"] * 1e-12, timing["ck8_ps"] * 1e-12,
                                    0.0, 0.7)
    values = np.array([float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()])
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    rises = times[1:][(levels[1:] > 0.35) & (levels[:-1] <= 0.35)]
    assert len(rises) > 0
    for rise in rises:
        assert any(start <= rise <= end for start, end in spans)
    trim_settle.check_counted(plan, spans)
