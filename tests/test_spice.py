"""Known-answer tests of the netlist reader"""

import pytest

from hq import loop, spice

NETLIST = """* leaf cells
.subckt hq_vi a b
M1 a b $ one device
.ends hq_vi
* hq_cco, extracted by Magic
.SUBCKT hq_cco pbias p1
+ n1 vdd=1
XMsrc vr pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=82 $ source
XMn vr p1 0 0 sg13_lv_nmos w=1.5u
+ l=0.13u
.ends
"""


def test_subcircuits_with_ports_bodies_and_headings():
    found = spice.read_subcircuits(NETLIST)
    print("subcircuits:", {name: cell.ports for name, cell in found.items()})
    assert list(found) == ["hq_vi", "hq_cco"]
    assert found["hq_cco"].ports == ["pbias", "p1", "n1"]
    assert found["hq_cco"].body == ["xmsrc vr pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=82",
                                    "xmn vr p1 0 0 sg13_lv_nmos w=1.5u l=0.13u"]
    assert "extracted" in found["hq_cco"].heading
    assert "extracted" not in found["hq_vi"].heading
    assert spice.subcircuit_names(NETLIST) == {"hq_vi", "hq_cco"}


def test_nested_subcircuit_is_read_on_its_own():
    found = spice.read_subcircuits(".subckt outer a\n.subckt inner b\nM2 b\n.ends\nM1 a\n.ends\n")
    assert found["outer"].body == ["m1 a"]
    assert found["inner"].body == ["m2 b"]


@pytest.mark.parametrize("text", [".subckt hq_cco a\nM1 a\n", ".ends\n", ".subckt\n.ends\n"])
def test_unbalanced_subcircuits_fail(text):
    with pytest.raises(spice.SimulationError):
        spice.read_subcircuits(text)


def test_device_sizes_in_microns(tmp_path):
    path = tmp_path / "ring.sp"
    path.write_text(NETLIST)
    sizes = spice.device_sizes(path)
    print("sizes:", sizes)
    assert sizes == {("hq_cco", "xmsrc"): (2.0, 0.5, 82), ("hq_cco", "xmn"): (1.5, 0.13, 1)}
    path.write_text(NETLIST.replace("w=1.5u", "w=1.5e-6"))
    with pytest.raises(spice.SimulationError):
        spice.device_sizes(path)


def test_device_fingers_default_to_one(tmp_path):
    path = tmp_path / "ring.sp"
    path.write_text(NETLIST.replace("w=1.5u", "w=1.5u ng=2"))
    assert spice.device_fingers(path) == {("hq_cco", "xmsrc"): 1, ("hq_cco", "xmn"): 2}
    path.write_text(NETLIST.replace("w=1.5u", "w=1.5u ng=two"))
    with pytest.raises(spice.SimulationError):
        spice.device_fingers(path)


def test_ring_source_size_comes_from_the_schematic():
    width, length, units = spice.device_sizes(spice.CIRCUITS / "hq_cco.sp")[("hq_cco", "xmsrc")]
    assert loop.ring_source() == (f"{width:g}u", f"{length:g}u", units)
    assert units > 1


def test_ring_netlist_names_its_source(tmp_path, monkeypatch):
    monkeypatch.delenv("HQ_EXTRACTED", raising=False)
    header = tmp_path / "header.spice"

    # by hand: the schematic, or an extracted netlist where HQ_EXTRACTED holds one
    by_hand = spice.Corner("tt", 1.2, 27, header, None)
    assert spice.ring_netlist(by_hand) == (spice.CIRCUITS / "hq_cco.sp", "schematic circuits/hq_cco.sp")
    (tmp_path / "hq_cco.spice").write_text(NETLIST)
    monkeypatch.setenv("HQ_EXTRACTED", str(tmp_path))
    path, words = spice.ring_netlist(by_hand)
    assert path == tmp_path / "hq_cco.spice" and words.startswith("extracted layout ")

    # under sign-off: its netlist where it defines hq_cco, read as extracted from the line above
    netlist = tmp_path / "signoff.spice"
    netlist.write_text(NETLIST)
    signed = spice.Corner("tt", 1.2, 27, header, netlist)
    assert spice.ring_netlist(signed) == (netlist, f"extracted layout in the sign-off netlist {netlist}")
    netlist.write_text(NETLIST.replace("extracted by Magic", "schematic"))
    assert spice.ring_netlist(signed)[1] == f"schematic in the sign-off netlist {netlist}"
    netlist.write_text(NETLIST.split("* hq_cco")[0])
    assert spice.ring_netlist(signed) == (spice.CIRCUITS / "hq_cco.sp", "schematic circuits/hq_cco.sp")
    assert loop.ring_origin(signed) == "schematic circuits/hq_cco.sp"


def test_cell_includes_leave_out_the_cells_of_the_signoff_netlist(tmp_path):
    netlist = tmp_path / "signoff.spice"
    netlist.write_text(NETLIST)
    corner = spice.Corner("tt", 1.2, 27, tmp_path / "header.spice", netlist)
    included = [line.split("/")[-1] for line in spice.cell_includes(corner)]
    print("included:", included)
    assert "signoff.spice" in included
    assert "hq_vi.sp" not in included and "hq_cco.sp" not in included
    assert "hq_cp.sp" in included


def test_each_run_reports_its_own_cpu_while_another_runs_beside_it(tmp_path):
    """A short run that ends while a long one runs beside it is not booked the long one's time, nor the reverse."""
    from concurrent.futures import ThreadPoolExecutor

    def deck(stop):
        return ("* cpu\nR1 a 0 1k\nC1 a 0 1p\nV1 a b PULSE(0 1 0 1n 1n 5n 10n)\nR2 b 0 1\n"
                f".control\nset num_threads=1\ntran 1p {stop}\n.endc\n.end\n")

    with ThreadPoolExecutor(max_workers=2) as pool:
        long = pool.submit(spice.run, ("long.sp", deck("300n")), tmp_path / "long")
        short = pool.submit(spice.run, ("short.sp", deck("20n")), tmp_path / "short")
        (_, short_cpu), (_, long_cpu) = short.result(), long.result()
    print(f"short run {short_cpu:.3f} s CPU, long run {long_cpu:.3f} s CPU")
    assert short_cpu < 0.25 * long_cpu
    assert long_cpu > 0.5
