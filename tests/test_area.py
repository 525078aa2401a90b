"""Known-answer tests of the area sum of the schematics"""

import pytest

from hq import area

NETLIST = """* test cells
.subckt top a b vdd vss
Xone a b vdd vss unit
Xtwo a b vdd vss unit m=3 n=2
Xcap a vss cap_cmim w=10u l=10u m=2
.ends top

.subckt unit a b vdd vss n=1
.param len={n*0.5u}
XMp b a vdd vdd sg13_lv_pmos w=2u l={len}
XMn b a vss vss sg13_lv_nmos w=0.2u l=0.13u m=2
XR a b vss rppd w=1u l=4u
Cw_b b vss 2f $ wire estimate
.ends unit
"""


def cells(tmp_path, text=NETLIST):
    (tmp_path / "top.sp").write_text(text)
    return area.read_cells(tmp_path)


def test_values_with_suffixes_and_parameters():
    assert area.value("0.13u", {}) == pytest.approx(0.13e-6)
    assert area.value("{2*nru*lunit}", {"nru": 2, "lunit": 3.1e-6}) == pytest.approx(12.4e-6)
    assert area.value("1.5E-15", {}) == pytest.approx(1.5e-15)
    assert area.value("2meg", {}) == pytest.approx(2e6)


def test_unknown_parameter_fails():
    with pytest.raises(area.AreaError):
        area.value("{2*missing}", {})


def test_hierarchy_and_multipliers(tmp_path):
    found = area.cell_area(cells(tmp_path), "top")
    print(found)
    # one unit with l = 0.5u and three with l = 1u: 2*0.5 + 2*0.026 and three times 2*1 + 2*0.026
    assert found["gate"] == pytest.approx(1.052 + 3 * 2.052)
    assert found["transistors"] == 12
    assert found["resistor"] == pytest.approx(16.0)
    assert found["plate"] == pytest.approx(200.0)


def test_footprint_takes_the_floor_for_small_devices(tmp_path):
    found = area.cell_area(cells(tmp_path), "top", {"factor": 10.0, "floor": 2.5})
    # PMOS 10 and 20 um^2 from the factor, each NMOS 2.5 from the floor, strips doubled, plates 11.2 um square
    expected = 10.0 + 3 * 20.0 + 8 * 2.5 + 16.0 * 2 + 2 * 11.2 ** 2
    assert found["footprint"] == pytest.approx(expected)


def test_device_without_size_fails(tmp_path):
    text = NETLIST.replace("w=0.2u l=0.13u m=2", "m=2")
    with pytest.raises(area.AreaError, match="no w and l"):
        area.cell_area(cells(tmp_path, text), "top")


def test_unknown_model_fails(tmp_path):
    text = NETLIST.replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(area.AreaError, match="nokit_nmos"):
        area.cell_area(cells(tmp_path, text), "top")


def test_drawn_size_is_read():
    line = "hq_cco: source m=82 drawn as 41 fingers of 4 um, cell 67.94 x 21.20 um, written to build/layout/hq_cco.gds\n"
    assert area.drawn_sizes(line) == {"hq_cco": (67.94, 21.2)}
    assert area.drawn_sizes("hq_cco: written\n") == {}


def test_kit_figures():
    assert area.capacitance_density() == pytest.approx(1.5e-3)
    assert area.inverter_area() == pytest.approx(1.44 * 3.78)


def test_fingers_of_a_transistor_leave_its_gate_area(tmp_path):
    # w is the width of all ng fingers together, so ng = 4 gives the same sum
    text = NETLIST.replace("XMp b a vdd vdd sg13_lv_pmos w=2u l={len}", "XMp b a vdd vdd sg13_lv_pmos w=2u l={len} ng=4")
    assert area.cell_area(cells(tmp_path, text), "top")["gate"] == pytest.approx(1.052 + 3 * 2.052)


def test_fingers_of_a_resistor_fail(tmp_path):
    text = NETLIST.replace("XR a b vss rppd w=1u l=4u", "XR a b vss rppd w=1u l=4u ng=2")
    with pytest.raises(area.AreaError, match="fingers"):
        area.cell_area(cells(tmp_path, text), "top")


def test_kit_cell_counts_at_its_footprint(tmp_path):
    text = NETLIST.replace(".ends top", "Xflop q qn a b vdd vdd vss sg13g2_dfrbp_1 m=2\n.ends top")
    with_flop = area.cell_area(cells(tmp_path, text), "top", {"factor": 10.0, "floor": 2.5})
    without = area.cell_area(cells(tmp_path), "top", {"factor": 10.0, "floor": 2.5})
    flop = area.inverter_area(name="sg13g2_dfrbp_1")
    assert flop > 4 * area.inverter_area()
    assert with_flop["footprint"] == pytest.approx(without["footprint"] + 2 * flop)
    assert with_flop["transistors"] == without["transistors"]


def test_unknown_kit_cell_fails(tmp_path):
    text = NETLIST.replace(".ends top", "Xflop q a vdd vss sg13g2_nokit_1\n.ends top")
    with pytest.raises(area.AreaError, match="sg13g2_nokit_1"):
        area.cell_area(cells(tmp_path, text), "top")
