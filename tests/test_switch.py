import pytest

from gwaith_cells import build, switch, tech
from conftest import region


def devices(drawn):
    return [line.split() for line in drawn.spice.splitlines() if line.startswith("XM")]


def test_netlist_and_pins():
    drawn = switch.isolated_nfet_switch("sw_test", 5.0, 0.15, 4, lvt=True)
    assert drawn.spice.splitlines()[0] == ".subckt sw_test D G S BODY DNW"
    lines = devices(drawn)
    assert len(lines) == 4
    assert all(line[1:] == ["D", "G", "S", "BODY", "sky130_fd_pr__nfet_01v8_lvt", "w=5", "l=0.15"] for line in lines)
    assert sorted(pin["name"] for pin in drawn.pins) == ["BODY", "D", "DNW", "G", "S"]


def test_the_switch_sits_in_a_p_well_over_deep_n_well():
    drawn = switch.isolated_nfet_switch("sw_well", 2.0, 0.15, 2)
    dnwell, nwell = region(drawn, "dnwell"), region(drawn, "nwell")
    diff, tap = region(drawn, "diff"), region(drawn, "tap")
    # the p-well is the deep n-well less its nwell ring, and holds the device and the body ring
    pwell = dnwell - nwell
    assert (diff - pwell).is_empty()
    assert nwell.count() == 1 and next(iter(nwell.each())).holes() == 1
    # nwell ring astride the deep n-well edge: 1.03 um inside it, 0.4 um beyond it
    hole = nwell.holes().bbox()
    outer = nwell.bbox()
    edge = dnwell.bbox()
    assert (hole.left - edge.left) * tech.DBU == pytest.approx(tech.RULES["nwell.6"])
    assert (edge.left - outer.left) * tech.DBU == pytest.approx(tech.RULES["nwell.5a"])
    assert edge.width() * tech.DBU >= tech.RULES["dnwell.1"]
    # two tap rings: p-tap inside the p-well, n-tap inside the nwell ring
    assert tap.count() == 2
    assert not (tap & pwell).is_empty() and not (tap & nwell).is_empty()


def test_width_scales_with_fingers():
    narrow = switch.isolated_nfet_switch("sw_narrow", 10.0, 0.15, 2)
    wide = switch.isolated_nfet_switch("sw_wide", 10.0, 0.15, 16)
    gates = lambda drawn: (region(drawn, "poly") & region(drawn, "diff")).area() * tech.DBU ** 2
    assert gates(narrow) == pytest.approx(2 * 10.0 * 0.15)
    assert gates(wide) == pytest.approx(16 * 10.0 * 0.15)


@pytest.mark.parametrize("fingers", [1, 3, 0, 2.0])
def test_odd_or_bad_fingers_are_refused(fingers):
    with pytest.raises(ValueError, match="even whole number"):
        switch.isolated_nfet_switch("sw_bad", 2.0, 0.15, fingers)


@pytest.mark.parametrize("w, l, message", [(0.41, 0.15, "W = 0.41 um is below 0.42"), (2.0, 0.14, "L = 0.14 um is below 0.15")])
def test_refused_sizes(w, l, message):
    with pytest.raises(ValueError, match=message):
        switch.isolated_nfet_switch("sw_bad", w, l, 2)


def test_sizes_just_inside_the_limits():
    switch.isolated_nfet_switch("sw_min", 0.42, 0.15, 2)


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        switch.isolated_nfet_switch("sw_nokit", 2.0, 0.15, 2, kit="nokit")


@pytest.mark.parametrize("case, message", [
    ("sets_switch_missing_w.toml", "missing parameters \\['w'\\]"),
    ("sets_switch_lvt_text.toml", "true or false"),
])
def test_bad_switch_parameter_files(cases, case, message):
    with pytest.raises(build.ParameterError, match=message):
        build.read_sets(cases / case)
