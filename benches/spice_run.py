import os
import subprocess
from pathlib import Path

OSDI_MODEL = "asap7/models/osdi/bsimcmg.osdi"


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
