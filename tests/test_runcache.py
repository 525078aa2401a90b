"""Keys and stored results of hq.runcache, on small decks that are never simulated"""

import pytest

from hq import runcache

NETLIST = """* two cells and a leaf
.subckt used a b
X1 a b leaf
R1 a b 1k
.ends
.subckt unused a b
R1 a b 2k
.ends
.subckt leaf a b
C1 a b 1p
.ends
"""

DECK = """* deck
.include {netlist}
.include params.spice
X0 in 0 used
V1 in 0 1
.control
tran 1n 10n
wrdata out.txt v(in)
.endc
.end
"""


def folder_with(tmp_path, name, netlist=NETLIST, parameters=".param a=1\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.sp").write_text(netlist)
    (folder / "params.spice").write_text(parameters)
    (folder / ".spiceinit").write_text("* start-up\n")
    return folder


def key(folder, deck=DECK):
    return runcache.run_key("deck.sp", deck.format(netlist=folder / "cells.sp"), folder)


def test_same_runs_in_two_folders_share_a_key(tmp_path):
    assert key(folder_with(tmp_path, "one")) == key(folder_with(tmp_path, "two"))


def test_a_cell_the_deck_does_not_reach_leaves_the_key(tmp_path):
    changed = NETLIST.replace("R1 a b 2k", "R1 a b 5k")
    assert key(folder_with(tmp_path, "one")) == key(folder_with(tmp_path, "two", changed))


def test_a_cell_reached_through_another_changes_the_key(tmp_path):
    changed = NETLIST.replace("C1 a b 1p", "C1 a b 2p")
    assert key(folder_with(tmp_path, "one")) != key(folder_with(tmp_path, "two", changed))


def test_an_included_parameter_changes_the_key(tmp_path):
    assert key(folder_with(tmp_path, "one")) != key(folder_with(tmp_path, "two", parameters=".param a=2\n"))


def test_comments_leave_the_key(tmp_path):
    commented = NETLIST.replace("* two cells and a leaf", "* another comment")
    assert key(folder_with(tmp_path, "one")) == key(folder_with(tmp_path, "two", commented))


def test_a_data_file_that_the_deck_names_counts_by_content(tmp_path):
    deck = DECK.replace("V1 in 0 1", "V1 in 0 PWL file=wave.txt")
    one, two = folder_with(tmp_path, "one"), folder_with(tmp_path, "two")
    (one / "wave.txt").write_text("0 0\n1n 1\n")
    (two / "wave.txt").write_text("0 0\n1n 1.1\n")
    assert key(one, deck) != key(two, deck)


def test_the_run_folder_path_in_the_deck_leaves_the_key(tmp_path):
    deck = DECK.replace("wrdata out.txt", "wrdata {folder}/out.txt")
    one, two = folder_with(tmp_path, "one"), folder_with(tmp_path, "two")
    keys = [runcache.run_key("deck.sp", deck.format(netlist=folder / "cells.sp", folder=folder), folder)
            for folder in (one, two)]
    assert keys[0] == keys[1]


def test_an_unclosed_subcircuit_fails(tmp_path):
    folder = folder_with(tmp_path, "one", NETLIST.replace(".ends\n.subckt leaf", ".subckt leaf"))
    with pytest.raises(runcache.CacheError, match="no .ends"):
        key(folder)


def test_a_stored_run_comes_back_with_its_folder(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, str(tmp_path / "store"))
    one, two = folder_with(tmp_path, "one"), folder_with(tmp_path, "two")
    before = runcache.snapshot(one)
    (one / "out.txt").write_text(f"written in {one}\n")
    with runcache.entry_lock("k") as entry:
        assert runcache.load(entry, one, "deck.log") is None
        runcache.save(entry, one, before, f"log of {one}", 12.5)
    with runcache.entry_lock("k") as entry:
        assert runcache.load(entry, two, "deck.log") == f"log of {two}"
    assert (two / "out.txt").read_text() == f"written in {two}\n"
    assert (two / "deck.log").read_text() == f"log of {two}"


def test_a_damaged_entry_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.ENVIRONMENT, str(tmp_path / "store"))
    (tmp_path / "store" / "k").mkdir(parents=True)
    (tmp_path / "store" / "k" / "record.json").write_text("{not json")
    with runcache.entry_lock("k") as entry, pytest.raises(runcache.CacheError, match="damaged"):
        runcache.load(entry, folder_with(tmp_path, "one"), "deck.log")


def test_control_variables_after_a_dollar_count(tmp_path):
    one, two = folder_with(tmp_path, "one"), folder_with(tmp_path, "two")
    first = DECK.replace("wrdata out.txt v(in)", "echo supply=$&name")
    second = DECK.replace("wrdata out.txt v(in)", "echo supply=$&other")
    assert key(one, first) != key(two, second)
