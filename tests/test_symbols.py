import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys
import types

import pytest

from gwaith_cells import build

ROOT = pathlib.Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
SCRIPT = VIEWS / "symbols.py"
SETS = pathlib.Path(build.__file__).with_name("cellsets.toml")

_spec = importlib.util.spec_from_file_location("symbols", SCRIPT)
symbols = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(symbols)

# instance, cell of tests/cases/symbol_netlist.sch; each pin there is on the net INSTANCE_PIN
PLACED = {"U1": "pnp_e340", "U2": "nsw_w2_f2", "U3": "ppair_lvt_w4l1_f8"}


def ports(name):
    kit, entries = build.read_sets(SETS)
    entry = next(entry for entry in entries if entry["name"] == name)
    first = build.generate(entry, kit).spice.splitlines()[0].split()
    assert first[:2] == [".subckt", name]
    return first[2:]


def test_committed_symbols_are_the_script_output(tmp_path):
    assert symbols.main(["--out", str(tmp_path / "one")]) == 0
    assert symbols.main(["--out", str(tmp_path / "two")]) == 0
    written = sorted(path.name for path in (tmp_path / "one").iterdir())
    _, entries = build.read_sets(SETS)
    assert written == sorted(entry["name"] + ".sym" for entry in entries)
    assert sorted(path.name for path in VIEWS.glob("*.sym")) == written
    for name in written:
        text = (tmp_path / "one" / name).read_bytes()
        assert (tmp_path / "two" / name).read_bytes() == text, f"{name} differs between two runs"
        assert (VIEWS / name).read_bytes() == text, f"views/{name} is not the output of views/symbols.py"


def test_symbol_pins_are_the_subckt_ports_in_order():
    for path in sorted(VIEWS.glob("*.sym")):
        name = path.stem
        text = path.read_text()
        pins = re.findall(r"^B 5 [^{]*\{name=(\S+) dir=\S+ sim_pinnumber=(\d+)\}$", text, re.M)
        assert [pin for pin, _ in pins] == ports(name), name
        assert [int(number) for _, number in pins] == list(range(1, len(pins) + 1)), name
        assert "K {type=primitive\n" in text
        assert f'format="X@name @pinlist {name}"' in text


def test_xschem_netlists_the_symbols_as_library_cell_calls(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH, so the symbols cannot be netlisted")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so xschemrc cannot read the kit's xschem settings")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / "out"
    out.mkdir()
    subprocess.run([xschem, "--rcfile", str(ROOT / "xschemrc"), "--tcl", "set lvs_netlist 1; set undo_type memory",
                    "-n", "-s", "-q", "--no_x", "-o", str(out), str(ROOT / "tests/cases/symbol_netlist.sch")],
                   cwd=tmp_path, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                   capture_output=True, timeout=120)
    netlist = out / "symbol_netlist.spice"
    if not netlist.exists():
        pytest.fail(f"xschem wrote no netlist into {out}")
    lines = netlist.read_text().splitlines()
    assert ".subckt symbol_netlist" in lines
    calls = {line.split()[0]: line for line in lines if line.startswith("X")}
    assert sorted(calls) == ["X" + instance for instance in PLACED], "\n".join(lines)
    for instance, cell in PLACED.items():
        nets = [f"{instance}_{port}" for port in ports(cell)]
        assert calls["X" + instance] == f"X{instance} {' '.join(nets)} {cell}"
    # no subcircuit of its own for a symbol: the cell's subcircuit is the library netlist
    assert not [line for line in lines if line.lower().startswith(".subckt") and line.split()[1] in PLACED.values()]
    assert not [line for line in lines if "MISSING" in line]


@pytest.mark.parametrize("case, message", [
    ("sets_unknown_generator.toml", "unknown generator"),
    ("sets_garbled.toml", "not readable as TOML"),
    ("sets_absent.toml", "no such parameter file"),
])
def test_bad_parameter_file_fails_the_script(cases, tmp_path, case, message):
    result = subprocess.run([sys.executable, str(SCRIPT), "--sets", str(cases / case), "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert message in result.stderr
    assert not list(tmp_path.iterdir())


def drawn(spice, names):
    return types.SimpleNamespace(name="cell", spice=spice, pins=[{"name": name, "role": ""} for name in names])


@pytest.mark.parametrize("spice, names, message", [
    ("* no subcircuit\n", ["A", "B"], "0 '.subckt cell' lines"),
    (".subckt other A B\n.ends other\n", ["A", "B"], "0 '.subckt cell' lines"),
    (".subckt cell A B\n.ends cell\n.subckt cell A B\n.ends cell\n", ["A", "B"], "2 '.subckt cell' lines"),
    (".subckt cell A C\n.ends cell\n", ["A", "B"], "are not the pins of the pin table"),
    (".subckt cell A\n.ends cell\n", ["A", "B"], "are not the pins of the pin table"),
    (".subckt cell A B VSS\n.ends cell\n", ["A", "B"], "are not the pins of the pin table"),
    (".subckt cell A A\n.ends cell\n", ["A"], "named twice"),
    (".subckt cell A B w=1\n.ends cell\n", ["A", "B"], "parameters"),
    (".subckt cell\n.ends cell\n", ["A"], "no ports"),
])
def test_netlist_that_does_not_match_the_pin_table_is_refused(spice, names, message):
    with pytest.raises(symbols.SymbolError, match=message):
        symbols.symbol(drawn(spice, names))


def test_continued_subckt_line_and_a_net_drawn_twice():
    text = symbols.symbol(drawn(".subckt cell SIG\n+ VSS\n.ends cell\n", ["SIG", "SIG", "VSS"]))
    assert re.findall(r"\{name=(\S+) ", text) == ["SIG", "VSS"]


# BLOCK SYMBOLS
def test_committed_block_symbols_are_the_script_output(tmp_path):
    for schematic in sorted((ROOT / "bandgap").glob("*.sch")):
        copy = tmp_path / schematic.name
        copy.write_text(schematic.read_text())
        symbols.write_blocks([str(copy)])
        committed = schematic.with_suffix(".sym")
        assert committed.exists(), f"{committed} is missing"
        assert committed.read_bytes() == copy.with_suffix(".sym").read_bytes(), f"{committed} is not the script's"
    assert sorted(path.stem for path in (ROOT / "bandgap").glob("*.sym")) == \
        sorted(path.stem for path in (ROOT / "bandgap").glob("*.sch"))


def test_block_symbol_keeps_the_schematic_pin_order():
    pins = symbols.schematic_pins(ROOT / "bandgap" / "a1.sch")
    assert pins == [("INP", "in"), ("INM", "in"), ("OUT", "out"), ("IB", "in"), ("VDD", "inout"), ("VSS", "inout")]
    text = symbols.block_symbol(str(ROOT / "bandgap" / "a1.sch"))
    assert re.findall(r"name=(\S+) dir=\S+ sim_pinnumber=(\d+)", text) == [
        (name, str(number)) for number, (name, _) in enumerate(pins, start=1)]
    assert "K {type=subcircuit\n" in text


@pytest.mark.parametrize("case, message", [
    ("netlist_garbled.sch", "no ipin, opin or iopin"),
    ("symbol_block_twice.sch", "placed twice"),
    ("symbol_block_unlabelled.sch", r"symbol_block_unlabelled.sch:9: the iopin has no lab="),
    ("symbol_block_empty_label.sch", r"symbol_block_empty_label.sch:9: the iopin has no lab="),
])
def test_bad_block_schematics_fail(case, message):
    with pytest.raises(symbols.SymbolError, match=message):
        symbols.schematic_pins(ROOT / "tests" / "cases" / case)


def test_pins_named_with_a_library_path_are_read(tmp_path):
    # xschem also places its pins as devices/ipin.sym; such a pin must not drop out of the symbol
    case = ROOT / "tests" / "cases" / "symbol_block_path_pins.sch"
    with pytest.raises(symbols.SymbolError, match=r"symbol_block_path_pins.sch:10: the iopin has no lab="):
        symbols.schematic_pins(case)
    labelled = tmp_path / "labelled.sch"
    labelled.write_text(case.read_text().replace("{name=p4}", "{name=p4 lab=VDD}"))
    assert symbols.schematic_pins(labelled) == [("IN", "in"), ("OUT", "out"), ("VSS", "inout"), ("VDD", "inout")]


def test_block_symbol_and_script_fail_on_an_unlabelled_pin(tmp_path, capsys):
    case = ROOT / "tests" / "cases" / "symbol_block_unlabelled.sch"
    with pytest.raises(symbols.SymbolError, match="has no lab="):
        symbols.block_symbol(str(case))
    copy = tmp_path / case.name
    copy.write_text(case.read_text())
    assert symbols.main(["--out", str(tmp_path / "cells"), str(copy)]) == 1
    assert "has no lab=" in capsys.readouterr().err
    assert not copy.with_suffix(".sym").exists()


def test_main_fails_on_a_missing_schematic(tmp_path, capsys):
    assert symbols.main(["--out", str(tmp_path), str(tmp_path / "absent.sch")]) == 1
    assert "error:" in capsys.readouterr().err
