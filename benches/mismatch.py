import math
import re

import numpy as np

from benches.spice_run import BenchError, subcircuit_name, subcircuits

SIGMA_ONE_FIN = 0.020  # threshold sigma of a one-fin device, V


def fins(line):
    """Fin count of a device line, nfin times m."""
    values = {}
    for key in ("nfin", "m"):
        match = re.search(rf"\b{key}\s*=\s*(\S+)", line, re.IGNORECASE)
        if match is None:
            values[key] = 1
            continue
        try:
            values[key] = int(match.group(1))
        except ValueError:
            raise BenchError(f"{key} is not a whole number in: {line}") from None
    if "nfin" not in line.lower():
        raise BenchError(f"device without nfin: {line}")
    if values["nfin"] < 1 or values["m"] < 1:
        raise BenchError(f"no fins in: {line}")
    return values["nfin"] * values["m"]


def transistors(path, instances):
    """Every BSIM-CMG device under the named top-level instances, as (ngspice path, fins).

    The path is the one that ngspice's alter takes, n.x1.x2.nname, all lower case.
    """
    top, bodies = subcircuits(path)
    wanted = {name.lower() for name in instances}
    found = []

    def walk(lines, prefix, trail):
        for line in lines:
            name = line.split()[0].lower()
            if name.startswith("n"):
                found.append(("n." + ".".join(prefix + [name]), fins(line)))
            elif name.startswith("x"):
                cell = subcircuit_name(line)
                if cell not in bodies:
                    raise BenchError(f"subcircuit {cell} is not defined")
                if cell in trail:
                    raise BenchError(f"subcircuit {cell} instances itself")
                walk(bodies[cell], prefix + [name], trail | {cell})

    seen = set()
    for line in top:
        name = line.split()[0].lower()
        if name in wanted:
            seen.add(name)
            walk([line], [], frozenset())
    missing = wanted - seen
    if missing:
        raise BenchError(f"no top-level instance {', '.join(sorted(missing))} in {path}")
    return found


def offsets(devices, seed, sigma=SIGMA_ONE_FIN):
    """One sample: a threshold offset for every device, sigma over the root of its fin count."""
    draws = np.random.default_rng(seed).standard_normal(len(devices))
    return [(path, sigma / math.sqrt(count) * draw) for (path, count), draw in zip(devices, draws)]


def alter_lines(sample):
    """ngspice control lines that set every device's delvtrand, to go before the analysis."""
    return [f"alter @{path}[delvtrand]={value:.6e}" for path, value in sample]
