"""Known-answer tests of the tap load reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import tap_loads  # noqa: E402

NETLIST = """* two taps and a supply
.subckt hq_cco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd vss
X0 p2 p1 vr vr sg13_lv_pmos ad=0.5p pd=3u as=0.8p ps=5u w=5u l=0.15u pre_layout=0
X1 vr vss cap_cmim w=20u l=20u
Cw0 n1 p2 2e-15
Cw1 p1 n1 1e-15
Cw2 p2 vss 3f
.ends hq_cco
"""


def netlist(tmp_path):
    path = tmp_path / "hq_cco.spice"
    path.write_text(NETLIST)
    return path


def test_phase_distance():
    assert tap_loads.distance("p1", "n1") == pytest.approx(-180.0)
    assert tap_loads.distance("p2", "n1") == pytest.approx(135.0)
    assert tap_loads.distance("n1", "p2") == pytest.approx(-135.0)
    assert tap_loads.distance("n4", "p1") == pytest.approx(45.0)


def test_switched_and_quadrature_loads(tmp_path):
    couplings, drains, perimeters, gates = tap_loads.read(netlist(tmp_path))
    rows = tap_loads.loads(couplings)
    print(rows["p2"])

    # p2 sees n1 135 degrees later and vss
    assert rows["p2"]["switched"] == pytest.approx(3.0 + 2.0 * (1 + 0.5 ** 0.5))
    assert rows["p2"]["quadrature"] == pytest.approx(2.0 * 0.5 ** 0.5)
    assert rows["n1"]["quadrature"] == pytest.approx(-2.0 * 0.5 ** 0.5)
    assert rows["p1"]["switched"] == pytest.approx(2.0)
    assert rows["p1"]["d180"] == pytest.approx(1.0)
    assert drains["p2"] == pytest.approx(0.5e-12)
    assert perimeters["p2"] == pytest.approx(3e-6)
    assert gates["p1"] == pytest.approx(0.75e-12)


def test_grounded_copy_moves_couplings_and_adds_loads(tmp_path):
    moved = tap_loads.changed_copy(netlist(tmp_path), tmp_path / "copy", {135}, {"p1": 1.5})
    assert moved == 1
    couplings, _, _, _ = tap_loads.read(tmp_path / "copy" / "hq_cco.spice")
    rows = tap_loads.loads(couplings)
    assert rows["n1"]["d135"] == 0.0
    assert rows["n1"]["supplies"] == pytest.approx(2.0)
    assert rows["p1"]["supplies"] == pytest.approx(1.5)


def test_unknown_device_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(NETLIST.replace("cap_cmim", "ideal_cap"))
    with pytest.raises(tap_loads.NetlistError):
        tap_loads.read(path)
