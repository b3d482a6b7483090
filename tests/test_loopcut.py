import pytest

from gwaith_cells import loopcut

NETLIST = """* bundle
.subckt top VDD VSS OUT
XA1 B A OUT IB VDD VSS amp
XR OUT A VSS res
+ 
.ends
.subckt amp INP INM OUT IB VDD VSS
M1 OUT INP VSS VSS nch
.ends
.subckt res A0 B0 VSS
R1 A0 B0 1k
.ends
"""


def test_the_pin_moves_to_a_new_last_port_and_the_rest_stays():
    text = loopcut.cut(NETLIST, "top", "XA1", "OUT", "A1OUT", "top_loop")
    lines = text.splitlines()
    assert lines[0] == ".subckt top_loop VDD VSS OUT A1OUT"
    assert "XA1 B A A1OUT IB VDD VSS amp" in lines
    assert "XR OUT A VSS res" in [line.strip() for line in lines]
    assert ".subckt amp INP INM OUT IB VDD VSS" in lines and ".subckt res A0 B0 VSS" in lines
    assert ".subckt top " not in text


def test_other_pins_of_the_instance_are_kept():
    text = loopcut.cut(NETLIST, "top", "XA1", "INM", "CUT", "top_loop")
    assert "XA1 B CUT OUT IB VDD VSS amp" in text.splitlines()


@pytest.mark.parametrize("top, instance, pin, net, message", [
    ("nokit", "XA1", "OUT", "A1OUT", "no .subckt nokit"),
    ("top", "XA9", "OUT", "A1OUT", "no instance XA9"),
    ("top", "XA1", "NOPIN", "A1OUT", "has no pin NOPIN"),
    ("top", "XA1", "OUT", "A", "already taken"),
    ("top", "XA1", "OUT", "VDD", "already taken"),
])
def test_refusals(top, instance, pin, net, message):
    with pytest.raises(loopcut.CutError, match=message):
        loopcut.cut(NETLIST, top, instance, pin, net, "top_loop")


def test_an_instance_with_the_wrong_node_count_is_refused():
    garbled = NETLIST.replace("XA1 B A OUT IB VDD VSS amp", "XA1 B A OUT IB VDD amp")
    with pytest.raises(loopcut.CutError, match="5 nodes for the 6 pins"):
        loopcut.cut(garbled, "top", "XA1", "OUT", "A1OUT", "top_loop")


def test_a_top_without_ends_is_refused():
    with pytest.raises(loopcut.CutError, match="no .ends"):
        loopcut.cut(".subckt top A\nXA1 A amp\n", "top", "XA1", "OUT", "N", "x")


def test_a_top_left_open_before_the_next_subcircuit_is_refused():
    # top's .ends is missing, so the next subcircuit's .ends must not close it
    unclosed = NETLIST.replace("+ \n.ends\n.subckt amp", "+ \n.subckt amp", 1)
    assert unclosed != NETLIST
    with pytest.raises(loopcut.CutError, match="top: amp opens before its .ends"):
        loopcut.cut(unclosed, "top", "XA1", "OUT", "A1OUT", "top_loop")


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    assert loopcut.main([str(tmp_path / "none.spice"), "top", "XA1", "OUT", "N", "x"]) == 1
    assert "error" in capsys.readouterr().err


def test_the_command_writes_the_cut_netlist(tmp_path, capsys):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    assert loopcut.main([str(path), "top", "XA1", "OUT", "A1OUT", "top_loop"]) == 0
    assert capsys.readouterr().out.startswith(".subckt top_loop VDD VSS OUT A1OUT")
