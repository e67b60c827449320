import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def write_wrdata(tmp_path):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    def write(name, columns):
        names = list(columns)
        rows = zip(*(columns[column] for column in names))
        path = tmp_path / name
        with open(path, "w") as file:
            file.write("".join(f" {column:<15}" for column in names) + "\n")
            for row in rows:
                file.write("".join(f"{value: .8e} " for value in row) + "\n")
        return path
    return write


@pytest.fixture
def run_cli():
    def run(module, *args):
        return subprocess.run([sys.executable, "-m", module, *map(str, args)],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)
    return run


@pytest.fixture
def figures():
    def parse(stdout):
        values = {}
        for line in stdout.splitlines():
            name, _, number = line.partition(" = ")
            values[name] = float(number)
        return values
    return parse
