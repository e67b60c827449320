import os
import re
import subprocess
from pathlib import Path

OSDI_MODEL = "asap7/models/osdi/bsimcmg.osdi"
# Plain Newton fails on the slicer's operating point and gmin stepping takes long, so
# the benches that solve many operating points step the sources alone
SOURCE_STEPPING = "gminsteps=0 noopiter"


class BenchError(Exception):
    pass


def osdi_model():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("environment variable PDK_ROOT not set")
    path = Path(root) / OSDI_MODEL
    if not path.is_file():
        raise BenchError(f"{path} not found")
    return path


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder": folder.resolve(),
        "vdd": vdd,
        "osdi": osdi_model(),
    }


def pwl(name, node, times, levels, edge, high):
    points = [(0.0, levels[0] * high)]
    for time, previous, level in zip(times[1:], levels, levels[1:]):
        if level != previous:
            points.append((time, previous * high))
            points.append((time + edge, level * high))
    text = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
    return f"V{name} {node} 0 pwl({text})"


# Looser Newton and truncation tolerances for the lane and the block decks that the model
# compares with it. On the tt long lane they moved the deskewed clock by 0.2 ps and the pad
# by 1 mV, where a 4 ps step limit moved the clock by 3.7 ps, so the 2 ps limit stays.
LOOSE_TOLERANCES = "reltol=2e-3 trtol=14 abstol=1e-9 vntol=1e-5"


def control(env, analysis, waveform_file, probes, tolerances=None):
    """The .control block of a bench deck: one thread, the OSDI model, KLU, one analysis, wrdata.

    With tolerances the deck sets those options and keeps only the probed vectors.
    """
    options = "option klu" + (f" {tolerances}" if tolerances else "")
    saved = [f"save {' '.join(probes)}"] if tolerances else []
    return [
        ".control",
        "set num_threads=1",
        f"pre_osdi {env['osdi']}",
        options,
        *saved,
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {waveform_file} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]


def run_ngspice(directory, name, text):
    path = directory / f"{name}.sp"
    path.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} with exit code {result.returncode}, see {log}")

    # ngspice can report an error and still exit 0
    for line in log.read_text(errors="replace").splitlines():
        if "error" in line.lower() and "no error" not in line.lower():
            raise BenchError(f"ngspice reported an error on {path}: {line.strip()}")
    return log


# DEVICE COUNT

def netlist_lines(path, seen=None, title=True):
    """Element and dot lines of a file and its includes, continuations joined, comments dropped.

    The first line of a deck is its title, so it is skipped unless title is False.
    """
    title = title and seen is None
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    joined = []
    for line in text.splitlines()[1 if title else 0:]:
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    lines, control = [], False
    for line in joined:
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += netlist_lines(path.parent / name, seen)
        else:
            lines.append(line)
    return lines


def subcircuit_name(line):
    names = [token for token in line.split()[1:] if "=" not in token and token.lower() != "params:"]
    if not names:
        raise BenchError(f"instance without a subcircuit: {line}")
    return names[-1].lower()


def subcircuits(path, title=True):
    """The top-level lines of a netlist and the body of each subcircuit, by lower-case name."""
    bodies, top, current = {}, [], None
    for line in netlist_lines(path, title=title):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            current = line.split()[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        else:
            (top if current is None else bodies[current]).append(line)
    return top, bodies


def count_devices(path, subcircuit=None):
    """BSIM-CMG devices (elements named N) of a deck's top level, or of one subcircuit of a netlist."""
    top, bodies = subcircuits(path, title=subcircuit is None)
    totals = {}

    def devices(lines, trail):
        count = 0
        for line in lines:
            kind = line[0].lower()
            if kind == "n":
                count += 1
            elif kind == "x":
                name = subcircuit_name(line)
                if name not in bodies:
                    raise BenchError(f"subcircuit {name} is not defined")
                if name in trail:
                    raise BenchError(f"subcircuit {name} instances itself")
                if name not in totals:
                    totals[name] = devices(bodies[name], trail | {name})
                count += totals[name]
        return count

    if subcircuit is None:
        return devices(top, frozenset())
    name = subcircuit.lower()
    if name not in bodies:
        raise BenchError(f"the netlist defines no subcircuit {name}")
    return devices(bodies[name], frozenset({name}))
