import os
import pathlib

import pytest

from gwaith_cells import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "build" / "cells"


@pytest.fixture
def cells(tmp_path):
    """The three library cell netlists that tests/cases/symbol_netlist.sch calls, written by the generators."""
    from gwaith_cells import build
    folder = tmp_path / "cells"
    assert build.main(["--out", str(folder), "pnp_e340", "nsw_w2_f2", "ppair_lvt_w4l1_f8"]) == 0
    return folder


def test_schematic_is_bundled_with_the_cells_it_calls(tmp_path, cells):
    text = netlist.bundle(netlist.xschem(CASES / "symbol_netlist.sch", tmp_path / "out"), cells)
    subckts = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subckts == ["symbol_netlist", "nsw_w2_f2", "pnp_e340", "ppair_lvt_w4l1_f8"]
    assert "XU2 U2_D U2_G U2_S U2_BODY U2_DNW nsw_w2_f2" in text.splitlines()


def test_main_writes_the_bundle(tmp_path, cells):
    assert netlist.main(["--cells", str(cells), "--out", str(tmp_path), str(CASES / "symbol_netlist.sch")]) == 0
    assert ".subckt pnp_e340 E1 E8 B VSS" in (tmp_path / "symbol_netlist.spice").read_text()


def test_unknown_symbol_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="could not find"):
        netlist.xschem(CASES / "netlist_unknown_symbol.sch", tmp_path)


def test_garbled_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="holds no instance"):
        netlist.xschem(CASES / "netlist_garbled.sch", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such schematic"):
        netlist.xschem(CASES / "netlist_absent.sch", tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="xschem is not on PATH"):
        netlist.xschem(CASES / "symbol_netlist.sch", tmp_path)


def test_cell_without_netlist_fails(tmp_path):
    text = ".subckt top A\nXU1 A B nocell\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="nocell: called in the netlist"):
        netlist.bundle(text, tmp_path)


def test_kit_devices_are_not_looked_up(tmp_path):
    text = ".subckt top A\nXM1 A A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert netlist.bundle(text, tmp_path) == text


@pytest.mark.parametrize("text, message", [
    ("XU1 A B cell\n.ends\n", "no .subckt top"),
    (".subckt top A\nXU1 A B cell\n", "no .ends"),
    (".subckt top A\n\n.ends\n", "holds no instance"),
    (".subckt top A\n*  U1 -  cell  IS MISSING !!!!\nXU2 A cell\n.ends\n", "could not find"),
])
def test_check_refuses_broken_netlists(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.check(text, "top")


def test_continuation_lines_are_joined():
    assert netlist.calls(".subckt top A\nXU1 A\n+ B cell w=1\n.ends\n") == {"cell"}


# a switch whose labels missed its pins, as xschem wrote it for a first copy of tcbitf: D, S and DNW on nets of
# their own
OFF_PIN = (".subckt tcbitf C UP LO VDD VSS\n*.PININFO C:I UP:B LO:B VDD:B VSS:B\nXINV C CB VDD VSS inv_n1_p2\n"
           "XSW net1 net2 CB C LO net3 tg_lvt_n50_p200_l20\n.ends\n")


def test_a_pin_on_an_unnamed_net_of_its_own_fails():
    with pytest.raises(netlist.NetlistError, match="net net1 of tcbitf reaches one pin only"):
        netlist.check(OFF_PIN, "tcbitf")


def test_the_same_switch_with_its_labels_on_the_pins_passes():
    netlist.check(OFF_PIN.replace("XSW net1 net2 CB C LO net3", "XSW UP LO CB C LO UP"), "tcbitf")


def test_an_unnamed_net_on_two_pins_and_a_labelled_net_on_one_pass():
    text = ".subckt top A B\nXU1 A net4 inner cell\nXU2 net4 B cell\n.ends\n"
    netlist.check(text, "top")
    assert netlist.dangling_nets(text) == []


def test_each_subcircuit_is_counted_on_its_own():
    # net7 touches one pin in each of two blocks, which is two faults, not one net on two pins
    text = ".subckt one A\nXU1 A net7 cell\n.ends\n.subckt two A\nXU1 A net7 cell\n.ends\n"
    assert netlist.dangling_nets(text) == [("one", "net7"), ("two", "net7")]


def test_a_device_line_counts_its_terminals_only():
    text = ".subckt top A\nM1 A net2 0 0 nch w=1\nR1 A net3 1k\n.ends\n"
    assert netlist.dangling_nets(text) == [("top", "net2"), ("top", "net3")]


def test_an_instance_outside_every_subcircuit_fails():
    text = ".subckt top A\nXU1 A A cell\n.ends\nXU2 net5 A cell\n"
    with pytest.raises(netlist.NetlistError, match="an instance outside every .subckt: XU2 net5 A cell"):
        netlist.dangling_nets(text)
    assert netlist.dangling_nets(".subckt top A\nXU1 A A cell\n.ends\n* XU2 net5 A cell\n.end\n") == []


# SUBCIRCUIT NESTING
# the case of the issue: top is never closed, so the opening of other dropped top's net1, which reaches one pin
UNCLOSED = ".subckt top A\nXU1 A net1 cell\n.subckt other B\nXU1 B B cell\n.ends\n"


def test_a_subcircuit_left_open_before_the_next_fails():
    with pytest.raises(netlist.NetlistError, match="opens before .subckt top is closed"):
        netlist.check(UNCLOSED, "top")
    with pytest.raises(netlist.NetlistError, match="opens before .subckt top is closed"):
        netlist.dangling_nets(UNCLOSED)


def test_the_same_netlist_closed_shows_the_dangling_net():
    closed = UNCLOSED.replace(".subckt other", ".ends\n.subckt other")
    assert netlist.dangling_nets(closed) == [("top", "net1")]
    with pytest.raises(netlist.NetlistError, match="net net1 of top reaches one pin only"):
        netlist.check(closed, "top")


@pytest.mark.parametrize("text, message", [
    (".subckt top A\nXU1 A A cell\n.ends\n.ends\n", r"\.ends closes no open \.subckt"),
    (".ends\n.subckt top A\nXU1 A A cell\n.ends\n", r"\.ends closes no open \.subckt"),
    (".subckt top A\nXU1 A A cell\n.ends\n.subckt other B\nXU1 B B cell\n", "other is never closed"),
    (".subckt other B\nXU1 B B cell\n.ends\n.subckt top A\nXU1 A A cell\n", "top is never closed"),
    (".subckt top A\nXU1 A A cell\n.ends other\n", r"\.ends other closes \.subckt top"),
    (".subckt top A\nXU1 A A cell\n.ends\n.subckt\n.ends\n", "names no subcircuit"),
])
def test_check_refuses_unbalanced_subcircuits(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.check(text, "top")


def test_ends_naming_its_own_subcircuit_passes():
    text = ".subckt top A\nXU1 A A cell\n.ENDS TOP\n.subckt other B\nXU1 B B cell\n.ends other\n"
    netlist.check(text, "top")
    assert netlist.dangling_nets(text) == []
