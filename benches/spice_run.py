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
