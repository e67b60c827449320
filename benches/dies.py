import os
import re
from pathlib import Path

from benches.spice_run import BenchError

REPOSITORY = Path(__file__).resolve().parent.parent

# A split case sets the transmitting die's supply and resistor scale through these two
# parameters. The receiving die keeps the corner's own vdd and rscale.
TX_VDD = "SIGNOFF_TX_VDD"
TX_RSCALE = "SIGNOFF_TX_RSCALE"
RSCALE = "SIGNOFF_RSCALE"
CSCALE = "SIGNOFF_CSCALE"
FAR_SEGMENT = "tx_driver_segment_far"


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text}") from None


def passives():
    """rscale and cscale that signoff gives the run, or None outside signoff."""
    values = environment_number(RSCALE), environment_number(CSCALE)
    if values == (None, None):
        return None
    if None in values:
        raise BenchError(f"signoff sets only one of {RSCALE} and {CSCALE}")
    return values


def transmit_die(env):
    """Supply and resistor scale of the transmitting die, and whether they differ from the corner's."""
    vdd_tx, rscale_tx = environment_number(TX_VDD), environment_number(TX_RSCALE)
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
    env["driver"] = REPOSITORY / "spice" / "tx_driver.sp"
    env["segment"] = "tx_driver_segment"
    env["far_cells"] = []
    if die["split"]:
        segment = folder / "tx_driver_segment_far.sp"
        segment.write_text(far_segment(Path(env["netlist"]).read_text(errors="replace")) + "\n")
        driver = folder / "tx_driver_far.sp"
        driver.write_text(far_driver(env["driver"].read_text()))
        env["driver"] = driver
        env["segment"] = FAR_SEGMENT
        env["far_cells"] = [segment]
    write_parameters(env)
    return env


def write_parameters(env):
    """The transmitting die's .param file in env's folder, from env's vdd_tx and rscale_tx."""
    lines = [f".param vdd_tx={env['vdd_tx']:.6g}"]
    if env["split"]:
        lines.append(f".param rscale_tx={env['rscale_tx']:.6g}")
    env["dies"] = Path(env["folder"]) / "dies.sp"
    env["dies"].write_text("\n".join(lines) + "\n")
    return env["dies"]


def parent(env, name):
    """Path of a parent subcircuit file, the rewritten driver for a split case."""
    if name == "tx_driver":
        return env["driver"]
    return REPOSITORY / "spice" / f"{name}.sp"


def parents(env, names):
    """Paths of the parent files, with the grouped drivers once group() has run."""
    grouped = env.get("grouped")
    paths = []
    for name in names:
        if name == SLICER_PAIR:
            paths += [grouped[name]] if grouped else []
        elif grouped is None:
            paths.append(parent(env, name))
        elif name == "tx_driver":
            paths += [grouped[DATA_DRIVER], grouped[CLOCK_DRIVER]]
        else:
            paths.append(grouped.get(name) or parent(env, name))
    return paths


def data_driver(env):
    return DATA_DRIVER if env.get("grouped") else "tx_driver"


def clock_driver(env):
    return CLOCK_DRIVER if env.get("grouped") else "tx_driver"


# GROUPED DRIVER

# The bench groups slices of one function, and their segments, into one instance each. Slices
# with the same function bits see the same inputs and drive the same pad through their own
# segments, so the simulator solves the same circuit with fewer devices.
PREDRIVER = "tx_predriver"
SLICE = "tx_predriver_slice"
FUNCTIONS = [f"fn{bit}" for bit in reversed(range(16))]


def joined_lines(text):
    """Lines of a netlist text with continuations joined and end-of-line comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def multiplied(text, name, count):
    """Subcircuit name as count copies in parallel, renamed name_m{count}.

    ngspice 45 passes an X line's m to resistors and capacitors but not to the OSDI
    transistors, so the copy writes m on every element of its own.
    """
    new_name = f"{name}_m{count}"
    lines = joined_lines(subcircuit_text(text, name))
    body = [f".subckt {new_name} " + " ".join(lines[0].split()[2:])]
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0][0].lower() not in "nrc":
            raise BenchError(f"{name}: element {fields[0]} cannot be multiplied")
        if any(field.lower().startswith("m=") for field in fields):
            raise BenchError(f"{name}: element {fields[0]} already has a multiplier")
        body.append(f"{line} m={count}")
    body.append(f".ends {new_name}")
    return new_name, "\n".join(body)


def slice_groups(predriver_lines, functions):
    """Slice instances of the predriver in groups of equal function bits, each led by its first slice."""
    groups = {}
    for line in predriver_lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        if fields[-1] != SLICE or len(fields) != 10:
            raise BenchError(f"{PREDRIVER}: unexpected instance {line}")
        key = tuple(functions[pin] for pin in fields[3:5])
        groups.setdefault(key, []).append(fields)
    return list(groups.values())


def grouped_driver(env, functions, name):
    """A file defining tx_driver as name, with its slices and segments grouped by function.

    functions maps fn15..fn0 to the bits that the bench holds on them.
    """
    if sorted(functions) != sorted(FUNCTIONS):
        raise BenchError("a grouped driver needs the bits of fn15 to fn0")
    netlist = Path(env["netlist"]).read_text(errors="replace")
    predriver = joined_lines(subcircuit_text(netlist, PREDRIVER))
    groups = slice_groups(predriver[1:-1], functions)
    if sum(len(group) for group in groups) != 8:
        raise BenchError(f"{PREDRIVER}: {sum(len(group) for group in groups)} slices, 8 expected")

    segment_text = netlist if env["segment"] == "tx_driver_segment" else env["far_cells"][0].read_text()
    cells, dropped = [], set()
    slices, segments = {}, {}
    for group in groups:
        count = len(group)
        if count > 1:
            slices[count] = multiplied(netlist, SLICE, count)
            segments[count] = multiplied(segment_text, env["segment"], count)
        for fields in group[1:]:
            dropped.update(fields[5:7])

    # PREDRIVER WITH ONE SLICE A GROUP
    header = predriver[0].split()
    ports = [port for port in header[2:] if port not in dropped]
    lines = [f".subckt {name}_predriver " + " ".join(ports)]
    lines += [line for line in predriver[1:-1] if not line.lower().startswith("x")]
    for group in groups:
        cell = slices[len(group)][0] if len(group) > 1 else SLICE
        lines.append(" ".join(group[0][:-1] + [cell]))
    lines.append(f".ends {name}_predriver")

    # DRIVER WITH ONE SEGMENT A GROUP
    driver = joined_lines(Path(env["driver"]).read_text())
    if not driver[0].lower().startswith(".subckt tx_driver "):
        raise BenchError(f"{env['driver']} does not begin with tx_driver")
    lines.append(f".subckt {name} " + " ".join(driver[0].split()[2:]))
    wiring = {}
    leaders = {group[0][5]: (len(group), group[0][6]) for group in groups}
    for line in driver[1:-1]:
        fields = line.split()
        if fields[-1] == PREDRIVER:
            if len(fields) != len(header):
                raise BenchError(f"{env['driver']}: the predriver instance has the wrong pin count")
            wiring = dict(zip(header[2:], fields[1:-1]))
            pins = [wiring[port] for port in ports]
            lines.append(" ".join([fields[0], *pins, f"{name}_predriver"]))
        elif fields[-1] == env["segment"]:
            port = next((port for port, net in wiring.items() if net == fields[1]), None)
            if port is None:
                raise BenchError(f"{env['driver']}: segment {fields[0]} comes before the predriver")
            if port in dropped:
                continue
            if port not in leaders or wiring[leaders[port][1]] != fields[2]:
                raise BenchError(f"{env['driver']}: segment {fields[0]} is not on one slice's outputs")
            count = leaders[port][0]
            cell = segments[count][0] if count > 1 else env["segment"]
            lines.append(" ".join(fields[:-1] + [cell]))
        else:
            lines.append(line)
    lines.append(f".ends {name}")

    text = "\n\n".join([*(body for _, body in slices.values()), *(body for _, body in segments.values()),
                        "\n".join(lines)])
    path = Path(env["folder"]) / f"{name}.sp"
    path.write_text(text + "\n")
    return path


DATA_DRIVER = "tx_driver_data"
CLOCK_DRIVER = "tx_driver_clock"
SLICER_PAIR = "rx_slicer_m2"  # both slicers held in reset as the pad load
GROUPED_PARENTS = {"tx_bit": (DATA_DRIVER, 1), "tx_clock": (CLOCK_DRIVER, 2)}


def group(env, data_functions, clock_functions):
    """Grouped data and clock drivers, and tx_bit and tx_clock on them, in env["grouped"].

    data_functions and clock_functions hold the bits of fn15 to fn0 in that order.
    """
    functions = {DATA_DRIVER: data_functions, CLOCK_DRIVER: clock_functions}
    files = {}
    for driver, bits in functions.items():
        if len(bits) != 16:
            raise BenchError(f"{driver} needs 16 function bits")
        files[driver] = grouped_driver(env, dict(zip(FUNCTIONS, (int(bit) for bit in bits))), driver)
    for name, (driver, count) in GROUPED_PARENTS.items():
        text, found = re.subn(r"(\s)tx_driver(\s*)$", rf"\g<1>{driver}\g<2>", parent(env, name).read_text(),
                              flags=re.MULTILINE)
        if found != count:
            raise BenchError(f"{name} instances tx_driver {found} times, {count} expected")
        files[name] = Path(env["folder"]) / f"{name}_grouped.sp"
        files[name].write_text(text)
    netlist = Path(env["netlist"]).read_text(errors="replace")
    name, body = multiplied(netlist, "rx_slicer", 2)
    files[SLICER_PAIR] = Path(env["folder"]) / f"{name}.sp"
    files[SLICER_PAIR].write_text(body + "\n")
    env["grouped"] = files
    return files
