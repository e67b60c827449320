import math

import numpy as np
import pytest

from benches import mismatch
from benches.spice_run import BenchError

NETLIST = """title
.subckt pair a b vss
Nleft a a vss vss nmos_lvt l=20n nfin=4
Nright b a vss vss nmos_lvt l=20n nfin=1 m=2
R1 a b 1k
.ends pair
.subckt twice a vss
X1 a n1 vss pair
X2 a n2 vss pair
.ends twice
Xdut in 0 twice
Xother in 0 pair
Vin in 0 0.3
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(NETLIST)
    return path


def test_transistors_flattens_each_instance(netlist):
    found = mismatch.transistors(netlist, ["Xdut"])
    assert found == [
        ("n.xdut.x1.nleft", 4), ("n.xdut.x1.nright", 2),
        ("n.xdut.x2.nleft", 4), ("n.xdut.x2.nright", 2),
    ]


def test_missing_instance_fails(netlist):
    with pytest.raises(BenchError):
        mismatch.transistors(netlist, ["Xnone"])


def test_device_without_fins_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\nXa a 0 cell\n.subckt cell a vss\nN1 a a vss vss nmos_lvt l=20n\n.ends\n")
    with pytest.raises(BenchError):
        mismatch.transistors(path, ["Xa"])


def test_sigma_scales_with_fin_count():
    devices = [("n.a", 1), ("n.b", 4)] * 20000
    sample = mismatch.offsets(devices, seed=3)
    one = np.std([value for (path, _), (_, value) in zip(devices, sample) if path == "n.a"])
    four = np.std([value for (path, _), (_, value) in zip(devices, sample) if path == "n.b"])
    assert one == pytest.approx(0.020, rel=0.03)
    assert four == pytest.approx(0.010, rel=0.03)


def test_seed_fixes_the_sample():
    devices = [("n.a", 1), ("n.b", 2)]
    assert mismatch.offsets(devices, 7) == mismatch.offsets(devices, 7)
    assert mismatch.offsets(devices, 7) != mismatch.offsets(devices, 8)


def test_alter_lines():
    lines = mismatch.alter_lines([("n.x1.nleft", 0.0125), ("n.x1.nright", -0.002)])
    assert lines == ["alter @n.x1.nleft[delvtrand]=1.250000e-02", "alter @n.x1.nright[delvtrand]=-2.000000e-03"]
    assert math.isclose(float(lines[0].split("=")[1]), 0.0125)
