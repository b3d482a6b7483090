import pytest

from gwaith_cells import resistor, tech
from conftest import region


def units(drawn):
    return [line.split() for line in drawn.spice.splitlines() if line.startswith("X")]


def test_string_with_taps():
    drawn = resistor.resistor_array("res_test", 0.69, 0.55, 5, taps=[1, 2, 3, 4])
    assert drawn.spice.splitlines()[0] == ".subckt res_test A0 T1 T2 T3 T4 B0 VSS"
    lines = units(drawn)
    assert [line[1:3] for line in lines[1:-1]] == [["A0", "T1"], ["T1", "T2"], ["T2", "T3"], ["T3", "T4"], ["T4", "B0"]]
    assert sorted(pin["name"] for pin in drawn.pins) == ["A0", "B0", "T1", "T2", "T3", "T4", "VSS"]


def test_dummies_at_both_ends_tied_to_ground():
    drawn = resistor.resistor_array("res_test", 1.41, 2.0, 4, groups=[2, 2])
    lines = units(drawn)
    assert lines[0][:4] == ["XD1", "VSS", "VSS", "VSS"] and lines[-1][:4] == ["XD2", "VSS", "VSS", "VSS"]
    positions = [device["x"] for device in drawn.devices]
    dummies = [device["x"] for device in drawn.devices if device.get("dummy")]
    assert sorted(dummies) == [min(positions), max(positions)]


def test_every_segment_is_the_same_unit():
    drawn = resistor.resistor_array("res_test", 0.69, 5.0, 6)
    bodies = list(region(drawn, "poly_res").each())
    assert len(bodies) == 8
    sizes = {(round(p.bbox().width() * tech.DBU, 3), round(p.bbox().height() * tech.DBU, 3)) for p in bodies}
    assert sizes == {(0.69, 5.0)}
    assert all(line[-2:] == ["sky130_fd_pr__res_xhigh_po_0p69", "l=5"] for line in units(drawn))


def test_separate_groups_share_no_node():
    drawn = resistor.resistor_array("res_test", 0.69, 5.0, 4, groups=[1, 1, 1, 1])
    lines = units(drawn)[1:-1]
    nodes = [node for line in lines for node in line[1:3]]
    assert len(set(nodes)) == 8


def test_guard_ring_is_on_ground():
    drawn = resistor.resistor_array("res_test", 0.69, 5.0, 2)
    ring = region(drawn, "tap") & region(drawn, "psdm")
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    assert (region(drawn, "poly") - ring.holes()).is_empty()


@pytest.mark.parametrize("width", [0.5, 0.7, 1.4, 0.0])
def test_refused_widths(width):
    with pytest.raises(ValueError, match="no res_xhigh_po model that Magic extracts"):
        resistor.resistor_array("res_bad", width, 5.0, 2)


def test_length_just_below_minimum():
    assert resistor.min_length() == pytest.approx(0.51)
    resistor.resistor_array("res_short", 0.69, 0.51, 1)
    with pytest.raises(ValueError, match="segment length"):
        resistor.resistor_array("res_short", 0.69, 0.505, 1)


@pytest.mark.parametrize("groups, taps, message", [
    ([2, 2], None, "add up to 4, not 5"),
    ([2, 3.0], None, "whole numbers"),
    ([5], [5], "not inner nodes"),
    ([2, 3], [2], "not inner nodes"),
    ([2, 3], [0], "not inner nodes"),
])
def test_bad_groups_and_taps(groups, taps, message):
    with pytest.raises(ValueError, match=message):
        resistor.resistor_array("res_bad", 0.69, 5.0, 5, groups=groups, taps=taps)


def test_segment_count_must_be_whole():
    with pytest.raises(ValueError, match="segment count"):
        resistor.resistor_array("res_bad", 0.69, 5.0, 2.0)
