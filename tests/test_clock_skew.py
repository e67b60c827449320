import numpy as np
import pytest

from benches import blocks, clock_skew
from benches.spice_run import BenchError
from model.waveform import WaveformError

VDD = 0.7
PERIOD = clock_skew.PERIOD
STEP = 0.25e-12


def clock(time, first_fall, edge=20e-12):
    """A clock that falls at first_fall plus whole periods, with linear edges."""
    phase = np.mod(time - first_fall, PERIOD)
    level = np.where(phase < PERIOD / 2, 0.0, VDD)
    ramp_down = phase > PERIOD - edge / 2
    level = np.where(ramp_down, VDD * (PERIOD + edge / 2 - phase) / edge, level)
    ramp_down_end = phase < edge / 2
    level = np.where(ramp_down_end, VDD * (edge / 2 - phase) / edge, level)
    ramp_up = np.abs(phase - PERIOD / 2) < edge / 2
    return np.where(ramp_up, VDD * (phase - PERIOD / 2 + edge / 2) / edge, level)


def pair(skew, odd_fall=40e-12, stop=1.5e-9):
    time = np.arange(0.0, stop, STEP)
    return time, clock(time, odd_fall), clock(time, odd_fall + PERIOD / 2 + skew)


@pytest.mark.parametrize("skew", [1.3e-12, -0.7e-12, 0.0])
def test_known_skew(skew):
    time, ckd, ckbd = pair(skew)
    skews = clock_skew.sampling_skews(time, ckd, ckbd, VDD, 0.5e-9, 0.5e-9 + clock_skew.WINDOW)
    assert len(skews) == 2
    assert skews == pytest.approx([skew, skew], abs=0.02e-12)


def test_skew_is_even_less_odd():
    # ckbd falls 3 ps late: the even slicer samples late, a positive skew
    time, ckd, ckbd = pair(3e-12)
    assert clock_skew.sampling_skews(time, ckd, ckbd, VDD, 0.5e-9, 0.75e-9)[0] > 2.9e-12
    time, ckd, ckbd = pair(-3e-12)
    assert clock_skew.sampling_skews(time, ckd, ckbd, VDD, 0.5e-9, 0.75e-9)[0] < -2.9e-12


def test_too_few_edges_fail():
    time, ckd, ckbd = pair(0.0)
    with pytest.raises(BenchError):
        clock_skew.sampling_skews(time, ckd, ckbd, VDD, 0.5e-9, 0.5e-9 + 0.9 * PERIOD)


def test_window_past_the_run_fails():
    time, ckd, ckbd = pair(0.0, stop=0.6e-9)
    with pytest.raises(BenchError):
        clock_skew.sampling_skews(time, ckd, ckbd, VDD, 0.5e-9, 0.75e-9)


def test_edges_not_a_period_apart_fail():
    # a code change inside the window moves one edge of ckd
    time, ckd, ckbd = pair(0.0)
    shifted = clock(time, 40e-12 + 6e-12)
    ckd = np.where(time > 0.66e-9, shifted, ckd)
    with pytest.raises(BenchError):
        clock_skew.sampling_skews(time, ckd, ckbd, VDD, 0.5e-9, 0.75e-9)


def test_missing_partner_fails():
    time, ckd, _ = pair(0.0)
    with pytest.raises(BenchError):
        clock_skew.sampling_skews(time, ckd, np.full_like(time, VDD), VDD, 0.5e-9, 0.75e-9)


def test_worst_keeps_sign_in_both_orders():
    assert clock_skew.worst([0.5, -1.5, 1.0]) == -1.5
    assert clock_skew.worst([1.0, -1.5, 0.5]) == -1.5
    assert clock_skew.worst([-0.5, 2.0]) == 2.0
    assert clock_skew.worst([2.0, -0.5]) == 2.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(BenchError):
        clock_skew.worst([])
    with pytest.raises(BenchError):
        clock_skew.worst([0.1, float("nan")])


def test_schedule_leaves_room_for_each_code():
    delays = {0: 120e-12, 32: 150e-12, 64: 180e-12, 96: 210e-12, 127: 235e-12}
    windows, stop = clock_skew.schedule(clock_skew.CODES, delays)
    assert [window.code for window in windows] == list(clock_skew.CODES)
    assert windows[0].change == 0.0
    for earlier, later in zip(windows, windows[1:]):
        # measured edges and their partners leave before the next change
        assert earlier.stop + clock_skew.PARTNER_LAG <= later.change + 1e-18
        # and the next code's edges enter after it has settled
        assert later.start - later.delay - clock_skew.DELAY_MARGIN >= later.change + clock_skew.CODE_SETTLE - 1e-18
    assert windows[0].start - windows[0].delay >= clock_skew.START_SETTLE
    assert stop >= windows[-1].stop + clock_skew.PARTNER_LAG - 1e-18


def test_schedule_needs_every_delay():
    with pytest.raises(BenchError):
        clock_skew.schedule((0, 127), {0: 120e-12})


def test_code_sources_change_at_the_windows():
    windows, _ = clock_skew.schedule((0, 127), {0: 120e-12, 127: 235e-12})
    lines = clock_skew.code_sources(windows, VDD)
    assert len(lines) == 7
    change = f"{windows[1].change:.6e}"
    for line in lines:
        assert line.startswith("Vcode")
        assert f"0.000000e+00 0 {change} 0" in line
        assert line.endswith(" 0.7)")


def test_control_alters_before_each_transient(tmp_path):
    env = {"osdi": tmp_path / "bsimcmg.osdi"}
    runs = [(["alter @n.x1.na[delvtrand]=1.0e-03"], "one.txt"), (["alter @n.x1.na[delvtrand]=-2.0e-03"], "two.txt")]
    lines = clock_skew.control(env, 1e-9, runs)
    assert lines[1] == "set num_threads=1"
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 2
    assert lines[transients[0] - 1].endswith("=1.0e-03")
    assert lines[transients[1] - 1].endswith("=-2.0e-03")
    assert lines[transients[0] + 1].startswith("wrdata one.txt")


def test_read_run_worst_per_code(write_wrdata):
    time, ckd, ckbd = pair(0.4e-12, stop=2.0e-9)
    _, ck, ckb = pair(-0.2e-12, odd_fall=20e-12, stop=2.0e-9)
    # ckbd is 1.1 ps late during the second code's window
    _, _, late = pair(1.1e-12, stop=2.0e-9)
    ckbd = np.where(time > 1.2e-9, late, ckbd)
    path = write_wrdata("run.txt", {"time": time, "v(ck)": ck, "v(ckb)": ckb, "v(ckd)": ckd, "v(ckbd)": ckbd})
    windows = [clock_skew.Window(0, 0.0, 0.6e-9, 0.85e-9, 100e-12),
               clock_skew.Window(127, 1.0e-9, 1.4e-9, 1.65e-9, 200e-12)]
    by_code, far_tap = clock_skew.read_run(path, windows, VDD, time[-1])
    assert by_code[0] == pytest.approx(0.4e-12, abs=0.02e-12)
    assert by_code[127] == pytest.approx(1.1e-12, abs=0.02e-12)
    assert far_tap == pytest.approx(-0.2e-12, abs=0.02e-12)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(ck) v(ckb) v(ckd) v(ckbd)\n0 0 0 0 nan\n1e-12 0 0 0 0\n")
    windows = [clock_skew.Window(0, 0.0, 0.6e-9, 0.85e-9, 100e-12)]
    with pytest.raises(WaveformError):
        clock_skew.read_run(path, windows, VDD, 1e-12)


def test_missing_waveform_fails(tmp_path):
    windows = [clock_skew.Window(0, 0.0, 0.6e-9, 0.85e-9, 100e-12)]
    with pytest.raises(WaveformError):
        clock_skew.read_run(tmp_path / "none.txt", windows, VDD, 1e-9)


def test_bench_outside_signoff_fails(run_cli):
    result = run_cli("benches.clock_skew")
    assert result.returncode != 0
    assert "clock_skew: error" in result.stderr


# SPINE AND DUMMY BITS

def dummy_fins(lines):
    """m of each PMOS dummy by its gate node."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].lower().startswith("nload") and "pmos" in line:
            multiplier = int(next(field for field in fields if field.startswith("m=")).split("=")[1])
            found[fields[2]] = found.get(fields[2], 0) + multiplier
    return found


def test_clock_table_dummies_hang_on_spine_taps():
    for phase in ("ck", "ckb"):
        found = dummy_fins(blocks.dummy_deskew_inputs(phase))
        assert set(found) == {f"xrx_clock.{phase}_tap{tap}" for tap in blocks.DUMMY_TAPS}
        assert sum(found.values()) == 16


def test_lane_dummies_match_the_clock_table(cases):
    text = (cases.parent.parent / "benches" / "lane_common.sp").read_text()
    found = dummy_fins(line for line in text.splitlines() if line.strip())
    for phase in ("ck", "ckb"):
        taps = {node: m for node, m in found.items() if node.startswith(f"xlane.xrx_clock.{phase}_tap")}
        assert set(taps) == {f"xlane.xrx_clock.{phase}_tap{tap}" for tap in blocks.DUMMY_TAPS}
        assert sum(taps.values()) == 16


def test_spine_has_seventeen_sections_a_phase(cases):
    lines = (cases.parent.parent / "spice" / "rx_clock.sp").read_text().splitlines()
    for phase in ("ck", "ckb"):
        resistors = [line.split() for line in lines if line.startswith(f"Rs_{phase}")
                     and line.split()[1].startswith(f"{phase}_tap")]
        assert len(resistors) == 17
        assert resistors[-1][2] == phase  # the lane's bit sits at the far tap
        assert all(fields[3] == "{80/17*rscale}" for fields in resistors)
        capacitors = [line for line in lines if line.startswith(f"Cw_{phase}_tap") and "150f/17*wire_scale" in line]
        assert len(capacitors) == 17
        for tap in blocks.DUMMY_TAPS:
            assert any(fields[2] == f"{phase}_tap{tap}" for fields in resistors)


def test_mismatch_stop_follows_the_nominal_phase():
    window = clock_skew.Window(127, 0.0, 0.70e-9, 0.95e-9, 270e-12)
    # nominal falls of the last code, whole periods away from the window
    falls = np.array([4.619e-9, 4.744e-9])
    stop = clock_skew.mismatch_stop(window, falls)
    assert stop == pytest.approx(0.869e-9 + clock_skew.PARTNER_LAG + clock_skew.MISMATCH_STOP_MARGIN)
    with pytest.raises(BenchError):
        clock_skew.mismatch_stop(window, np.array([]))


SLICER = """.subckt rx_slicer in vref cal_en ck trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
Rtrim vref trim_out 205k
Ntail tail ck vdd vdd pmos_slvt l=20n nfin=12
Nin_data x_data gate_data tail vdd pmos_slvt l=20n nfin=6
Nin_ref x_ref gate_ref tail vdd pmos_slvt l=20n nfin=6
Npx_data outn outp x_data vdd pmos_lvt l=20n nfin=6
Npx_ref outp outn x_ref vdd pmos_lvt l=20n nfin=6
Nnx_data outn outp vss vss nmos_lvt l=20n nfin=4
Nnx_ref outp outn vss vss nmos_lvt l=20n nfin=4
Nrst_xd x_data ck vss vss nmos_lvt l=20n nfin=1
Nrst_xr x_ref ck vss vss nmos_lvt l=20n nfin=1
Nrst_on outn ck vss vss nmos_lvt l=20n nfin=1
Nrst_op outp ck vss vss nmos_lvt l=20n nfin=1 $ clears outp
Cw_tail tail vss {0.15f*wire_scale}
Cw_bias bias_p vss {0.15f*wire_scale}
.ends rx_slicer
"""


def test_slicer_core_keeps_the_clocked_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER)
    text = clock_skew.slicer_core({"netlist": netlist, "folder": tmp_path}).read_text()
    lines = text.splitlines()
    assert lines[0] == ".subckt rx_slicer_core gate_data gate_ref ck outp outn vdd vss"
    assert sum(line.startswith("N") for line in lines) == len(clock_skew.CORE_DEVICES)
    assert "Cw_tail tail vss {0.15f*wire_scale}" in lines
    assert not any("bias_p" in line or "Rtrim" in line for line in lines)


def test_slicer_core_needs_every_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER.replace("Nrst_op", "Nreset_op"))
    with pytest.raises(BenchError, match="nrst_op"):
        clock_skew.slicer_core({"netlist": netlist, "folder": tmp_path})


# LOADS

def gate_fins(text, cell, port, cells):
    """Gate fins that a port of a cell drives, through its instances."""
    from benches import dies
    lines = dies.joined_lines(dies.subcircuit_text(text, cell))
    ports = lines[0].split()[2:]
    total = 0
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0][0] in "Nn" and fields[2] == port:
            total += int(next(field for field in fields if field.startswith("nfin=")).split("=")[1])
        elif fields[0][0] in "Xx" and fields[-1] in cells and port in fields[1:-1]:
            inner = dies.joined_lines(dies.subcircuit_text(text, fields[-1]))[0].split()[2:]
            for position, net in enumerate(fields[1:-1]):
                if net == port:
                    total += gate_fins(text, fields[-1], inner[position], cells)
    return total


def test_both_slicer_clocks_carry_the_same_gate_fins():
    from pathlib import Path
    spice = Path(clock_skew.REPOSITORY) / "spice"
    cells = ["rx_bit", "rx_slicer", "rx_reset_retime", "rx_divider2", "rx_clock_balance", "rx_sr_latch",
             "rx_hold_delay", "rx_demux2"]
    text = "\n".join((spice / f"{cell}.sp").read_text() for cell in cells)
    ckd = gate_fins(text, "rx_bit", "ckd", cells)
    assert ckd > gate_fins(text, "rx_slicer", "ck", cells)
    assert ckd == gate_fins(text, "rx_bit", "ckbd", cells)


def test_skew_deck_loads_ckbd_as_rx_bit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER)
    env = {"netlist": netlist, "folder": tmp_path, "header": "header.sp", "vdd": VDD}
    windows, _ = clock_skew.schedule(clock_skew.CODES, {code: 200e-12 for code in clock_skew.CODES})
    lines = clock_skew.circuit(env, windows, {})
    balance = [line for line in lines if line.endswith(" rx_clock_balance")]
    assert len(balance) == 1 and balance[0].split()[1] == "ckbd"
