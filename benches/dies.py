import os
import re
from pathlib import Path

from benches.spice_run import BenchError

REPOSITORY = Path(__file__).resolve().parent.parent

# A split case sets the transmitting die's supply and resistor scale through these two
# parameters. The receiving die keeps the corner's own vdd and rscale.
TX_VDD = "SIGNOFF_TX_VDD"
TX_RSCALE = "SIGNOFF_TX_RSCALE"
FAR_SEGMENT = "tx_driver_segment_far"


def _number(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text}") from None


def transmit_die(env):
    """Supply and resistor scale of the transmitting die, and whether they differ from the corner's."""
    vdd_tx, rscale_tx = _number(TX_VDD), _number(TX_RSCALE)
    if (vdd_tx is None) != (rscale_tx is None):
        raise BenchError(f"a split case needs both {TX_VDD} and {TX_RSCALE}")
    if vdd_tx is None:
        return {"vdd_tx": env["vdd"], "rscale_tx": None, "split": False}
    if not 0.5 < vdd_tx < 0.9 or not 0.5 < rscale_tx < 1.5:
        raise BenchError(f"transmitting die at {vdd_tx} V and rscale {rscale_tx} is out of range")
    return {"vdd_tx": vdd_tx, "rscale_tx": rscale_tx, "split": True}


def subcircuit_text(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist defines no subcircuit {name}")
    return match.group(0)


def far_segment(netlist_text):
    """The netlist's tx_driver_segment, renamed, with its resistors on the transmitting die's scale."""
    body = subcircuit_text(netlist_text, "tx_driver_segment")
    if not re.search(r"\brscale\b", body):
        raise BenchError("tx_driver_segment holds no resistor under rscale")
    body = re.sub(r"\brscale\b", "rscale_tx", body)
    return re.sub(r"tx_driver_segment\b", FAR_SEGMENT, body, flags=re.IGNORECASE)


def far_driver(driver_text):
    count = len(re.findall(r"\stx_driver_segment\s*$", driver_text, flags=re.MULTILINE))
    if count != 8:
        raise BenchError(f"tx_driver instances tx_driver_segment {count} times, 8 expected")
    return re.sub(r"(\s)tx_driver_segment(\s*)$", rf"\g<1>{FAR_SEGMENT}\g<2>", driver_text, flags=re.MULTILINE)


def prepare(env):
    """Adds the transmitting die to env: vdd_tx, a .param file, and for a split the rewritten driver cells.

    The only resistors of the transmitting die are in tx_driver_segment. For a split case the
    netlist's copy is renamed and put on rscale_tx, and a copy of tx_driver instances it, so
    every driver (data, clock and the block benches') takes the far die's scale.
    """
    die = transmit_die(env)
    env.update(die)
    folder = env["folder"]
    lines = [f".param vdd_tx={die['vdd_tx']:.6g}"]
    env["driver"] = REPOSITORY / "spice" / "tx_driver.sp"
    env["segment"] = "tx_driver_segment"
    env["far_cells"] = []
    if die["split"]:
        lines.append(f".param rscale_tx={die['rscale_tx']:.6g}")
        segment = folder / "tx_driver_segment_far.sp"
        segment.write_text(far_segment(Path(env["netlist"]).read_text(errors="replace")) + "\n")
        driver = folder / "tx_driver_far.sp"
        driver.write_text(far_driver(env["driver"].read_text()))
        env["driver"] = driver
        env["segment"] = FAR_SEGMENT
        env["far_cells"] = [segment]
    dies = folder / "dies.sp"
    dies.write_text("\n".join(lines) + "\n")
    env["dies"] = dies
    return env


def parent(env, name):
    """Path of a parent subcircuit file, the rewritten driver for a split case."""
    if name == "tx_driver":
        return env["driver"]
    return REPOSITORY / "spice" / f"{name}.sp"
