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


# GROUPED DRIVERS

LONG = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0]
SHORT = [0, 1, 0, 1, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1]
CLOCK = [0, 1] * 8


def kit_environment(tmp_path, monkeypatch, split=False):
    cells = ["tx_predriver", "tx_driver_segment", "rx_slicer"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n" + "".join((dies.REPOSITORY / "spice" / f"{cell}.sp").read_text() for cell in cells))
    if split:
        monkeypatch.setenv(dies.TX_VDD, "0.665")
        monkeypatch.setenv(dies.TX_RSCALE, "1.15")
    else:
        monkeypatch.delenv(dies.TX_VDD, raising=False)
        monkeypatch.delenv(dies.TX_RSCALE, raising=False)
    return dies.prepare({"vdd": 0.7, "folder": tmp_path, "netlist": netlist})


def expanded_devices(bodies, cell, factor=1):
    """Transistors of cell with every multiplier expanded, by model name."""
    counts = {}
    for line in bodies[cell]:
        fields = line.split()
        multiplier = factor * next((int(field[2:]) for field in fields if field.startswith("m=")), 1)
        if fields[0][0] in "Nn":
            counts[fields[5]] = counts.get(fields[5], 0) + multiplier
        elif fields[0][0] in "Xx":
            for model, count in expanded_devices(bodies, fields[-1], multiplier).items():
                counts[model] = counts.get(model, 0) + count
    return counts


def bodies_of(*texts):
    bodies, current = {}, None
    for line in dies.joined_lines("\n".join(texts)):
        if line.lower().startswith(".subckt"):
            current = line.split()[1]
            bodies[current] = []
        elif line.lower().startswith(".ends"):
            current = None
        elif current:
            bodies[current].append(line)
    return bodies


@pytest.mark.parametrize("functions, slices", [(LONG, 2), (SHORT, 2), (CLOCK, 1)])
def test_grouped_driver_keeps_every_transistor(tmp_path, monkeypatch, functions, slices):
    env = kit_environment(tmp_path, monkeypatch)
    path = dies.grouped_driver(env, dict(zip(dies.FUNCTIONS, functions)), "tx_driver_test")
    netlist = env["netlist"].read_text()
    grouped = bodies_of(netlist, path.read_text())
    designed = bodies_of(netlist, env["driver"].read_text())

    assert sum(line.startswith("Xslice") for line in grouped["tx_driver_test_predriver"]) == slices
    assert sum(line.startswith("Xsegment") for line in grouped["tx_driver_test"]) == slices
    assert expanded_devices(grouped, "tx_driver_test") == expanded_devices(designed, "tx_driver")


def test_grouped_driver_on_a_split_takes_the_far_segment(tmp_path, monkeypatch):
    env = kit_environment(tmp_path, monkeypatch, split=True)
    text = dies.grouped_driver(env, dict(zip(dies.FUNCTIONS, LONG)), "tx_driver_test").read_text()

    assert ".subckt tx_driver_segment_far_m7 " in text
    assert "{290*rscale_tx} m=7" in text
    assert " tx_driver_segment_far\n" in text


def test_multiplied_copy_writes_m_on_every_element():
    name, text = dies.multiplied(dies.REPOSITORY.joinpath("spice", "tx_driver_segment.sp").read_text(),
                                 "tx_driver_segment", 4)
    elements = text.splitlines()[1:-1]

    assert name == "tx_driver_segment_m4"
    assert elements and all(line.endswith(" m=4") and "$" not in line for line in elements)


def test_multiplied_copy_refuses_subcircuit_instances():
    with pytest.raises(BenchError, match="cannot be multiplied"):
        dies.multiplied(".subckt outer a b\nXinner a b inner\n.ends outer\n", "outer", 2)


def test_group_puts_tx_bit_and_tx_clock_on_the_grouped_drivers(tmp_path, monkeypatch):
    env = kit_environment(tmp_path, monkeypatch)
    files = dies.group(env, LONG, CLOCK)

    assert files["tx_bit"].read_text().count(f" {dies.DATA_DRIVER}\n") == 1
    assert files["tx_clock"].read_text().count(f" {dies.CLOCK_DRIVER}\n") == 2
    assert dies.parents(env, ["tx_driver", "lane"]) == [files[dies.DATA_DRIVER], files[dies.CLOCK_DRIVER],
                                                        dies.REPOSITORY / "spice" / "lane.sp"]
