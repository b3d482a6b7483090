import json
import pathlib
import subprocess
import sys

import klayout.db as kdb
import pytest

from gwaith_cells import pnp, rings, tech
from gwaith_cells.checks import layout as check
from gwaith_cells.draw import Canvas

WIDTH = 0.3    # signal and shield wires
SPACE = 0.3


def run(capsys, *files):
    status = check.main([str(name) for name in files])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# SHIELDED ROUTE

def ground_piece(canvas, box, plates):
    canvas.box("met2", *box)
    x = (box[0] + box[2]) / 2 if box[2] - box[0] < 1 else box[0] + 0.3
    y = (box[1] + box[3]) / 2 if box[3] - box[1] < 1 else box[1] + 0.3
    if "met1" in plates:
        canvas.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    if "met3" in plates:
        canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw_route(path, space=SPACE, outer_gaps=(), inner=True, corner_cut=None, plates=("met1", "met3"),
               joined=("met1", "met3"), plate_top=9.0, other=None):
    """An L-shaped SIG on met2 between two grounded met2 wires, under and over grounded plates."""
    canvas = Canvas("route")
    w, s = WIDTH, space
    canvas.box("met2", 0, 0, 10, w)
    canvas.box("met2", 10 - w, 0, 10, 8)
    canvas.pin("SIG", "met2", 2, 0, 2 + w, w)

    # outer shield, below and right, cut at the gaps
    pieces = []
    x = 0
    for start, length in sorted(outer_gaps):
        pieces.append((x, -s - WIDTH, start, -s))
        x = start + length
    pieces.append((x, -s - WIDTH, 10 + s + WIDTH, -s))
    pieces.append((10 + s, -s, 10 + s + WIDTH, 8))

    # inner shield, above and left, with its corner square taken out and cut back further if asked
    corner = 10 - w - s
    if inner and corner_cut is None:
        pieces.append((0, w + s, corner, w + s + WIDTH))
        pieces.append((corner - WIDTH, w + s + WIDTH, corner, 8))
    elif inner:
        pieces.append((0, w + s, corner - WIDTH - corner_cut, w + s + WIDTH))
        pieces.append((corner - WIDTH, w + s + WIDTH + corner_cut, corner, 8))
    for box in pieces:
        ground_piece(canvas, box, joined)

    if other:
        canvas.box("met2", *other)
        canvas.pin("AUX", "met2", *other)

    for plate in plates:
        canvas.box(plate, -1, -1.5, 11.5, plate_top)
    labelled = [plate for plate in joined if plate in plates]
    if labelled:
        canvas.pin("VSS", labelled[0], -1, -1.5, -0.5, -1)
    else:
        canvas.pin("VSS", "met2", *pieces[0])
    canvas.layout.write(str(path))
    return path


def test_clean_route_passes(cases, tmp_path, capsys):
    status, out, _ = run(capsys, draw_route(tmp_path / "route.gds"), cases / "layout_route.json")
    assert status == 0
    assert out == "PASS shield SIG met2 route: both sides within 0.60 um, longest gap 0.00 um (limit 0.00), " \
                  "plates met1 met3\n"


def test_module_runs_from_the_command_line(cases, tmp_path):
    gds = draw_route(tmp_path / "route.gds")
    done = subprocess.run([sys.executable, "-m", "gwaith_cells.checks.layout", str(gds),
                           str(cases / "layout_route.json")], capture_output=True, text=True,
                          cwd=pathlib.Path(__file__).parents[1])
    assert done.returncode == 0 and done.stdout.startswith("PASS shield SIG met2 route")


@pytest.mark.parametrize("gap, passes", [(0.49, True), (0.51, False)])
def test_gap_against_max_gap(cases, tmp_path, capsys, gap, passes):
    gds = draw_route(tmp_path / "route.gds", outer_gaps=[(3.0, gap)])
    status, out, _ = run(capsys, gds, cases / "layout_route_gap.json")
    assert (status == 0) is passes
    if not passes:
        assert out.startswith("FAIL shield SIG met2 route: 0.51 um without ground (limit 0.50) from (3.00, 0.00)")


@pytest.mark.parametrize("space, passes", [(0.60, True), (0.61, False)])
def test_shield_at_and_past_reach(cases, tmp_path, capsys, space, passes):
    status, out, _ = run(capsys, draw_route(tmp_path / "route.gds", space=space), cases / "layout_route.json")
    assert (status == 0) is passes, out


@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_longest_gap_is_reported_in_either_order(cases, tmp_path, capsys, first, second):
    gds = draw_route(tmp_path / "route.gds", outer_gaps=[(3.0, first), (6.0, second)])
    status, out, _ = run(capsys, gds, cases / "layout_route_gap.json")
    assert status == 1
    start = 3.0 if first > second else 6.0
    assert f"0.80 um without ground (limit 0.50) from ({start:.2f}, 0.00) to ({start + 0.8:.2f}, 0.00)" in out


def test_one_side_removed_fails(cases, tmp_path, capsys):
    status, out, _ = run(capsys, draw_route(tmp_path / "route.gds", inner=False), cases / "layout_route.json")
    assert status == 1
    assert out.startswith("FAIL shield SIG met2 route: 9.70 um without ground")


@pytest.mark.parametrize("cut, passes", [(0.0, True), (0.01, False)])
def test_inner_corner_cut_back(cases, tmp_path, capsys, cut, passes):
    # with the corner square gone the nearest ground is exactly one reach away
    gds = draw_route(tmp_path / "route.gds", corner_cut=cut)
    status, out, _ = run(capsys, gds, cases / "layout_route.json")
    assert (status == 0) is passes, out
    if not passes:
        assert "0.61 um without ground" in out


def test_other_net_between_signal_and_shield_fails(cases, tmp_path, capsys):
    gds = draw_route(tmp_path / "route.gds", space=0.58, other=(2, -0.38, 5, -0.2))
    status, out, _ = run(capsys, gds, cases / "layout_route.json")
    assert status == 1
    assert "3.00 um behind other metal" in out


def test_same_spacing_without_the_other_net_passes(cases, tmp_path, capsys):
    status, _, _ = run(capsys, draw_route(tmp_path / "route.gds", space=0.58), cases / "layout_route.json")
    assert status == 0


def test_plate_cut_short_fails(cases, tmp_path, capsys):
    status, out, _ = run(capsys, draw_route(tmp_path / "route.gds", plate_top=5.0), cases / "layout_route.json")
    assert status == 1
    assert "plate met1 leaves 0.900 um2 of SIG uncovered" in out
    assert "plate met3 leaves 0.900 um2" in out


def test_floating_plate_fails(cases, tmp_path, capsys):
    gds = draw_route(tmp_path / "route.gds", joined=("met3",))
    status, out, _ = run(capsys, gds, cases / "layout_route.json")
    assert status == 1
    assert "plate met1 leaves" in out and "plate met3" not in out


def test_plate_removed_fails(cases, tmp_path, capsys):
    gds = draw_route(tmp_path / "route.gds", plates=("met3",), joined=("met3",))
    status, out, err = run(capsys, gds, cases / "layout_route.json")
    assert status == 2 and not out
    assert err == f"error: {gds}: layer met1 (68/20) has no shapes\n"


def test_signal_joined_to_ground_fails(cases, tmp_path, capsys):
    gds = draw_route(tmp_path / "route.gds")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*tech.LAYERS["met2"])).insert(kdb.DBox(4, -0.4, 4.2, 0.1))
    layout.write(str(gds))
    status, out, _ = run(capsys, gds, cases / "layout_route.json")
    assert status == 1 and "SIG is joined to VSS" in out


# GUARD RING

def write(drawn, path):
    drawn.layout.write(str(path))
    return path


def collector(layout, cell):
    ring = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["tap"]))) & \
        kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["psdm"])))
    return next(polygon for polygon in ring.each() if polygon.holes()).bbox()


def test_pnp_array_passes(cases, tmp_path, capsys):
    gds = write(pnp.pnp_array("pnp_test", 3.40), tmp_path / "pnp.gds")
    status, out, _ = run(capsys, gds, cases / "layout_guard.json")
    assert status == 0
    assert out == "PASS guard pnp_test: 9 PNPs inside a closed p-tap ring on VSS\n"


def test_cut_collector_ring_fails(cases, tmp_path, capsys):
    drawn = pnp.pnp_array("pnp_test", 3.40)
    layout, cell = drawn.layout, drawn.cell
    box = collector(layout, cell)
    index = layout.find_layer(*tech.LAYERS["tap"])
    middle = box.center().y
    # left side only, away from the VSS label on the right
    cut = kdb.Box(box.left - 100, middle - 500, box.left + 500, middle + 500)
    tap = kdb.Region(cell.shapes(index)) - kdb.Region(cut)
    cell.shapes(index).clear()
    cell.shapes(index).insert(tap)
    status, out, _ = run(capsys, write(drawn, tmp_path / "pnp.gds"), cases / "layout_guard.json")
    assert status == 1
    assert out.startswith("FAIL guard pnp_test: PNP at (")
    assert "is not inside a closed p-tap ring on VSS (9 of 9 PNPs fail)" in out


def test_relabelled_collector_ring_fails(cases, tmp_path, capsys):
    drawn = pnp.pnp_array("pnp_test", 3.40)
    layout, cell = drawn.layout, drawn.cell
    labels = cell.shapes(layout.find_layer(*tech.LABEL_LAYERS["met1"]))
    for shape in labels.each():
        if shape.text_string == "VSS":
            shape.text_string = "VCOLL"
    cell.shapes(layout.find_layer(*tech.LAYERS["met1"])).insert(kdb.DBox(30, 30, 31, 31))
    labels.insert(kdb.DText("VSS", kdb.DTrans(30.5, 30.5)))
    status, out, _ = run(capsys, write(drawn, tmp_path / "pnp.gds"), cases / "layout_guard.json")
    assert status == 1
    assert "is inside a closed p-tap ring on VCOLL, not on VSS" in out


def draw_pair(path, order, joined=True):
    """PNPID squares bare or in a p-tap ring, and empty rings, drawn in the given order."""
    canvas = Canvas("pair")
    for place, kind in enumerate(order):
        x = place * 10
        if kind != "ring":
            canvas.box("pnp", x, 0, x + 2, 2)
        if kind != "bare":
            rings.draw_tap_ring(canvas, x - 0.5, -0.5, x + 2.5, 2.5, 0.41, "psdm")
            if joined:
                canvas.pin("VSS", "met1", x + 2.5, -0.91, x + 2.91, 2.91)
    if not joined:
        canvas.box("met1", 30, 0, 31, 1)
        canvas.pin("VSS", "met1", 30, 0, 31, 1)
    canvas.layout.write(str(path))
    return path


def test_floating_ring_fails(cases, tmp_path, capsys):
    gds = draw_pair(tmp_path / "pair.gds", ["guarded"], joined=False)
    status, out, _ = run(capsys, gds, cases / "layout_pair.json")
    assert status == 1
    assert out == "FAIL guard pair: PNP at (1.00, 1.00) is inside a closed p-tap ring on an unlabelled net, " \
                  "not on VSS\n"


def test_joined_ring_passes(cases, tmp_path, capsys):
    status, out, _ = run(capsys, draw_pair(tmp_path / "pair.gds", ["guarded"]), cases / "layout_pair.json")
    assert status == 0 and out == "PASS guard pair: 1 PNP inside a closed p-tap ring on VSS\n"


@pytest.mark.parametrize("order, bare", [(["guarded", "bare"], "(11.00, 1.00)"), (["bare", "guarded"], "(1.00, 1.00)")])
def test_bare_pnp_fails_in_either_order(cases, tmp_path, capsys, order, bare):
    status, out, _ = run(capsys, draw_pair(tmp_path / "pair.gds", order), cases / "layout_pair.json")
    assert status == 1
    assert out == f"FAIL guard pair: PNP at {bare} is not inside a closed p-tap ring on VSS (1 of 2 PNPs fail)\n"


def test_pairs_in_either_order_on_the_command_line(cases, tmp_path, capsys):
    good = draw_pair(tmp_path / "good.gds", ["guarded"])
    bare = draw_pair(tmp_path / "bare.gds", ["bare", "ring"])
    pair = cases / "layout_pair.json"
    forward = run(capsys, good, pair, bare, pair)
    backward = run(capsys, bare, pair, good, pair)
    assert forward[0] == backward[0] == 1
    assert sorted(forward[1].splitlines()) == sorted(backward[1].splitlines()) == [
        "FAIL guard pair: PNP at (1.00, 1.00) is not inside a closed p-tap ring on VSS",
        "PASS guard pair: 1 PNP inside a closed p-tap ring on VSS"]


def test_no_pnp_is_no_pass(cases, tmp_path, capsys):
    gds = write(rings.ptap_ring("ring", 5.0, 5.0, 0.41), tmp_path / "ring.gds")
    status, out, _ = run(capsys, gds, cases / "layout_ring_only.json")
    assert status == 1 and out.startswith("FAIL guard ring: no PNP")


# BAD INPUTS

@pytest.mark.parametrize("case, message", [
    ("layout_absent.json", "no such check file"),
    ("layout_garbled.json", "not readable as JSON"),
    ("layout_unknown_net.json", "no net is labelled NOSUCH"),
    ("layout_unknown_ground.json", "no net is labelled GND"),
    ("layout_empty_layer.json", "layer met4 (71/20) has no shapes"),
    ("layout_route_guarded.json", "layer psdm (94/20) has no shapes"),
    ("layout_unknown_key.json", "unknown keys ['density']"),
    ("layout_unknown_shield_key.json", "shielded[0]: unknown keys ['width']"),
    ("layout_missing_key.json", "missing keys ['ground']"),
    ("layout_wrong_type.json", "reach = '0.6' is not a number"),
    ("layout_empty.json", "no item to check"),
    ("layout_wrong_cell.json", "no cell nocell"),
])
def test_bad_check_file(cases, tmp_path, capsys, case, message):
    status, out, err = run(capsys, draw_route(tmp_path / "route.gds"), cases / case)
    assert status == 2 and not out
    assert err.startswith("error: ") and message in err and len(err.splitlines()) == 1
    if "labelled" in message or "shapes" in message or "no cell" in message:
        assert str(tmp_path / "route.gds") in err
    else:
        assert str(cases / case) in err


@pytest.mark.parametrize("case, message", [
    ("layout_plates_not_strings.json", "plates must list layer names"),
    ("layout_unknown_layer.json", "layer 'met5' is not one of li1, met1, met2, met3, met4"),
    ("layout_unknown_plate.json", "layer 'poly' is not one of li1, met1, met2, met3, met4"),
    ("layout_plate_is_signal.json", "met2 is both the signal layer and a plate"),
    ("layout_empty_net.json", "'net' is empty"),
    ("layout_reach_zero.json", "reach 0 must be positive"),
    ("layout_reach_negative.json", "reach -0.6 must be positive"),
    ("layout_max_gap_negative.json", "max_gap -0.001 must not be negative"),
    ("layout_reach_nan.json", "reach nan must be a finite number"),
    ("layout_max_gap_infinite.json", "max_gap inf must be a finite number"),
    ("layout_reach_below_grid.json", "reach 0.0004 um is below the layout's grid of 0.001 um"),
])
def test_refused_shield_entry(cases, tmp_path, capsys, case, message):
    status, out, err = run(capsys, draw_route(tmp_path / "route.gds"), cases / case)
    assert status == 2 and not out
    assert err == f"error: {cases / case}: shielded[0]: {message}\n"


@pytest.mark.parametrize("space, passes", [(0.001, True), (0.002, False)])
def test_least_reach_is_read(cases, tmp_path, capsys, space, passes):
    gds = draw_route(tmp_path / "route.gds", space=space)
    status, out, err = run(capsys, gds, cases / "layout_reach_least.json")
    assert not err and (status == 0) is passes, out
    if passes:
        assert out.startswith("PASS shield SIG met2 route: both sides within 0.001 um")


@pytest.mark.parametrize("gap, passes", [(None, True), (0.01, False)])
def test_zero_max_gap_is_read(cases, tmp_path, capsys, gap, passes):
    gds = draw_route(tmp_path / "route.gds", outer_gaps=[(3.0, gap)] if gap else [])
    status, out, err = run(capsys, gds, cases / "layout_max_gap_zero.json")
    assert not err and (status == 0) is passes, out
    if not passes:
        assert out.startswith("FAIL shield SIG met2 route: 0.01 um without ground (limit 0.00) from (3.00, 0.00)")


def test_missing_layout(cases, tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "absent.gds", cases / "layout_route.json")
    assert status == 2 and not out
    assert err == f"error: {tmp_path / 'absent.gds'}: no such layout file\n"


@pytest.mark.parametrize("content, message", [
    (b"route\n", "not a GDS file"),
    (b"", "not a GDS file"),
    ("truncated", "not readable as GDS"),
])
def test_garbled_layout(cases, tmp_path, capsys, content, message):
    gds = tmp_path / "bad.gds"
    if content == "truncated":
        whole = draw_route(tmp_path / "route.gds").read_bytes()
        content = whole[:len(whole) // 2]
    gds.write_bytes(content)
    status, out, err = run(capsys, gds, cases / "layout_route.json")
    assert status == 2 and not out
    assert err.startswith(f"error: {gds}: {message}")


def test_layout_without_its_check_file(tmp_path, capsys):
    status, _, err = run(capsys, draw_route(tmp_path / "route.gds"))
    assert status == 2 and "GDS JSON pairs" in err


def test_bad_pair_does_not_hide_a_good_one(cases, tmp_path, capsys):
    gds = draw_route(tmp_path / "route.gds")
    status, out, err = run(capsys, gds, cases / "layout_garbled.json", gds, cases / "layout_route.json")
    assert status == 2
    assert out.startswith("PASS shield") and "not readable as JSON" in err


def test_check_written_from_a_dict(tmp_path, capsys):
    gds = draw_route(tmp_path / "route.gds")
    path = tmp_path / "route.check.json"
    path.write_text(json.dumps({"cell": "route", "ground": "VSS", "guarded": False, "shielded": [
        {"net": "SIG", "layer": "met2", "reach": 0.6, "max_gap": 0.0, "plates": []}]}))
    status, out, _ = run(capsys, gds, path)
    assert status == 0 and out.rstrip().endswith("no plates")
