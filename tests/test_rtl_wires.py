import shutil
import subprocess

import pytest

from benches.logic import sources
from benches.trim_settle import TOP as TRIM_SETTLE_TOP
from tests.conftest import ROOT

# Icarus 13 declares a package constant that appears in a port expression as a new wire,
# which reads z. The vertical scan's window then kept the two decisions it should drop.
TOPS = {"logic": [], "trim_settle": [TRIM_SETTLE_TOP]}


def implicit_wires(tmp_path, extra):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus (iverilog) is not on the path")
    result = subprocess.run(["iverilog", "-g2012", "-Wimplicit", "-o", str(tmp_path / "build.vvp"),
                             *map(str, sources() + extra)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stderr.splitlines() if "implicit definition" in line]


@pytest.mark.parametrize("top", sorted(TOPS))
def test_no_implicit_wires(tmp_path, top):
    assert implicit_wires(tmp_path, TOPS[top]) == []


def test_imported_constant_at_a_port_is_reported(tmp_path):
    probe = tmp_path / "probe.sv"
    probe.write_text("module probe_top import viepp_pkg::*; ();\n    logic [3:0] state;\n    logic seen;\n"
                     "    viepp_sync #(.WIDTH(1)) sync (.clk(1'b0), .rst_n(1'b1), .d(state == STATE_VSCAN), .q(seen));\n"
                     "endmodule\n")
    found = implicit_wires(tmp_path, [probe])
    assert len(found) == 1 and "STATE_VSCAN" in found[0]
