import pytest

from gwaith_cells import build, pair, tech
from conftest import region


def devices(drawn):
    return [line.split() for line in drawn.spice.splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("rows, per_row", [(2, 1), (2, 2), (2, 5), (4, 1), (6, 5), (4, 3)])
def test_both_devices_share_one_centroid(rows, per_row):
    pattern = pair.order(rows, per_row)
    assert all(row.count(0) == row.count(1) == per_row for row in pattern)
    assert pair.centroid(pattern, 0) == pair.centroid(pattern, 1)


def test_rows_alternate_a_b_over_b_a():
    assert pair.order(2, 1) == [[0, 1], [1, 0]]
    assert pair.order(2, 2) == [[0, 1, 0, 1], [1, 0, 1, 0]]


def test_drawn_centroids_meet():
    # from the finger positions that the generator records, row by row
    drawn = pair.pair("pair_centre", "nfet", 1.0, 0.5, 8, rows=4)
    for unit in ("A", "B"):
        places = [(device["x"], device["row"]) for device in drawn.devices if device["device"] == unit]
        assert len(places) == 8
    a = [(d["x"], d["row"]) for d in drawn.devices if d["device"] == "A"]
    b = [(d["x"], d["row"]) for d in drawn.devices if d["device"] == "B"]
    assert sum(x for x, _ in a) / 8 == pytest.approx(sum(x for x, _ in b) / 8, abs=1e-9)
    assert sum(y for _, y in a) / 8 == sum(y for _, y in b) / 8


def test_netlist_of_the_small_pair():
    drawn = pair.pair("pair_small", "nfet", 1.0, 0.5, 4)
    assert drawn.spice.splitlines()[0] == ".subckt pair_small DA DB GA GB S VSS"
    lines = devices(drawn)
    assert len(lines) == 2 * 2 * (2 + 2)
    assert sum(line[1:4] == ["DA", "GA", "S"] for line in lines) == 4
    assert sum(line[1:4] == ["DB", "GB", "S"] for line in lines) == 4
    # dummies: gate, drain and source on the common source
    assert sum(line[1:4] == ["S", "S", "S"] for line in lines) == 8
    assert all(line[4] == "VSS" and line[5] == "sky130_fd_pr__nfet_01v8" for line in lines)
    assert drawn.pattern == ["d A B d", "d B A d"]


def test_pfet_lvt_pair_sits_in_its_well():
    drawn = pair.pair("pair_p", "pfet", 4.0, 1.0, 8, lvt=True)
    assert drawn.spice.splitlines()[0] == ".subckt pair_p DA DB GA GB S NW"
    assert {line[5] for line in devices(drawn)} == {"sky130_fd_pr__pfet_01v8_lvt"}
    assert (region(drawn, "diff") - region(drawn, "nwell")).is_empty()
    assert (region(drawn, "diff") - region(drawn, "lvtn")).is_empty()
    assert sorted(pin["name"] for pin in drawn.pins) == ["DA", "DB", "GA", "GB", "NW", "S"]


def test_gates_are_the_drawn_size():
    drawn = pair.pair("pair_size", "nfet", 2.0, 1.0, 8, rows=2)
    gates = region(drawn, "poly") & region(drawn, "diff")
    sizes = {(round(p.bbox().width() * tech.DBU, 3), round(p.bbox().height() * tech.DBU, 3)) for p in gates.each()}
    assert sizes == {(1.0, 2.0)}
    assert gates.count() == len(devices(drawn)) == 2 * (8 + 4)


def test_row_pairs_get_a_tap_strip_between_them():
    two = pair.pair("pair_two", "nfet", 1.0, 0.5, 4, rows=2)
    four = pair.pair("pair_four", "nfet", 1.0, 0.5, 8, rows=4)
    six = pair.pair("pair_six", "nfet", 1.0, 0.5, 12, rows=6)
    # every strip joins the guard ring, so the tap stays one polygon with one hole a row pair
    for drawn, pairs in ((two, 1), (four, 2), (six, 3)):
        tap = region(drawn, "tap")
        assert tap.count() == 1
        assert next(iter(tap.each())).holes() == pairs


@pytest.mark.parametrize("fingers, rows, message", [
    (6, 2, "whole multiple of twice the rows \\(4\\)"),
    (4, 4, "whole multiple of twice the rows \\(8\\)"),
    (2, 2, "whole multiple of twice the rows"),
    (8, 3, "even whole number"),
    (8, 0, "even whole number"),
    (8.0, 2, "whole multiple"),
])
def test_refused_fingers_and_rows(fingers, rows, message):
    with pytest.raises(ValueError, match=message):
        pair.pair("pair_bad", "nfet", 1.0, 0.5, fingers, rows=rows)


@pytest.mark.parametrize("w, l, kind, lvt, message", [
    (0.41, 0.5, "nfet", False, "W = 0.41 um is below 0.42"),
    (1.0, 0.14, "nfet", False, "L = 0.14 um is below 0.15"),
    (1.0, 0.34, "pfet", True, "below 0.35 um, the shortest pfet_01v8_lvt"),
])
def test_refused_sizes(w, l, kind, lvt, message):
    with pytest.raises(ValueError, match=message):
        pair.pair("pair_bad", kind, w, l, 4, lvt=lvt)


def test_unknown_kind_and_missing_dummies_are_refused():
    with pytest.raises(ValueError, match="not one of nfet, pfet"):
        pair.pair("pair_bad", "pnp", 1.0, 0.5, 4)
    with pytest.raises(ValueError, match="dummies per row end"):
        pair.pair("pair_bad", "nfet", 1.0, 0.5, 4, dummies=0)


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        pair.pair("pair_nokit", "nfet", 1.0, 0.5, 4, kit="nokit")


@pytest.mark.parametrize("case, message", [
    ("sets_pair_missing_fingers.toml", "missing parameters \\['fingers'\\]"),
    ("sets_pair_garbled_rows.toml", "rows = 'two' is not a number"),
    ("sets_pair_kind_number.toml", "kind = 1 is not a text"),
])
def test_bad_pair_parameter_files(cases, case, message):
    with pytest.raises(build.ParameterError, match=message):
        build.read_sets(cases / case)
