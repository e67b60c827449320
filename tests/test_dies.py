import pytest

from benches import dies
from benches.spice_run import BenchError

NETLIST = """* cells
.subckt tx_predriver d pu vdd vss
Rkeep d pu {1k*rscale}
.ends tx_predriver
.subckt tx_driver_segment pu pd pad vdd vss
Nup drain_up pu vdd vdd pmos_lvt l=20n nfin=72
Rup drain_up pad {290*rscale}
Rdown drain_down pad {290*rscale}
.ends tx_driver_segment
.subckt rx_termination pad term_en vdd vss
Rterm pad mid {42*rscale}
.ends rx_termination
"""


def environment(tmp_path, vdd=0.7):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return {"vdd": vdd, "folder": tmp_path, "netlist": netlist}


def test_far_segment_takes_only_the_transmit_scale():
    text = dies.far_segment(NETLIST)

    assert text.startswith(".subckt tx_driver_segment_far pu pd pad vdd vss")
    assert text.rstrip().endswith(".ends tx_driver_segment_far")
    assert text.count("{290*rscale_tx}") == 2
    assert "Rterm" not in text and "Rkeep" not in text


def test_missing_segment_is_an_error():
    with pytest.raises(BenchError, match="no subcircuit tx_driver_segment"):
        dies.far_segment(NETLIST.replace("tx_driver_segment", "tx_other"))


def test_segment_without_resistors_is_an_error():
    with pytest.raises(BenchError, match="no resistor"):
        dies.far_segment(NETLIST.replace("*rscale}", "}"))


def test_far_driver_renames_every_segment_instance():
    driver = dies.parent({"driver": dies.REPOSITORY / "spice" / "tx_driver.sp"}, "tx_driver").read_text()
    text = dies.far_driver(driver)

    assert text.count(" tx_driver_segment_far") == 8
    assert "tx_driver_segment\n" not in text


def test_far_driver_needs_eight_segments():
    with pytest.raises(BenchError, match="8 expected"):
        dies.far_driver("Xsegment0 pu0 pd0 pad vdd vss tx_driver_segment\n")


def test_plain_corner_keeps_the_netlist_cells(tmp_path, monkeypatch):
    monkeypatch.delenv(dies.TX_VDD, raising=False)
    monkeypatch.delenv(dies.TX_RSCALE, raising=False)
    env = dies.prepare(environment(tmp_path))

    assert env["vdd_tx"] == 0.7 and not env["split"]
    assert env["far_cells"] == [] and env["segment"] == "tx_driver_segment"
    assert env["dies"].read_text() == ".param vdd_tx=0.7\n"


@pytest.mark.parametrize("vdd_tx, rscale_tx", [("0.665", "1.15"), ("0.735", "0.85")])
def test_split_puts_the_transmitting_die_on_its_own_values(tmp_path, monkeypatch, vdd_tx, rscale_tx):
    monkeypatch.setenv(dies.TX_VDD, vdd_tx)
    monkeypatch.setenv(dies.TX_RSCALE, rscale_tx)
    env = dies.prepare(environment(tmp_path, vdd=0.7))

    assert env["split"] and env["vdd_tx"] == float(vdd_tx) and env["vdd"] == 0.7
    assert env["dies"].read_text() == f".param vdd_tx={vdd_tx}\n.param rscale_tx={rscale_tx}\n"
    assert "tx_driver_segment_far" in env["driver"].read_text()
    assert "rscale_tx" in env["far_cells"][0].read_text()


def test_half_a_split_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv(dies.TX_VDD, "0.665")
    monkeypatch.delenv(dies.TX_RSCALE, raising=False)
    with pytest.raises(BenchError, match="needs both"):
        dies.prepare(environment(tmp_path))


def test_garbled_split_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv(dies.TX_VDD, "low")
    monkeypatch.setenv(dies.TX_RSCALE, "1.15")
    with pytest.raises(BenchError, match="not a number"):
        dies.prepare(environment(tmp_path))
