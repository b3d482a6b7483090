import klayout.db as kdb
import pytest

from gwaith_cells import shield, tech
from conftest import region

ROUTES = [
    dict(name="shield_test_m1", layer="met1", path=[[0, 0], [20, 0], [20, 15]]),
    dict(name="shield_test_m2", layer="met2", path=[[0, 0], [0, 20], [12, 20], [12, 0]]),
    dict(name="shield_test_m3", layer="met3", path=[[0, 0], [45, 0], [45, 40], [10, 40]], width=3.2),
]


@pytest.fixture(scope="module", params=ROUTES, ids=[route["layer"] for route in ROUTES])
def route(request):
    drawn = shield.shielded_route(**request.param)
    drawn.params = request.param
    return drawn


def dbu(value):
    return int(round(value / tech.DBU))


def sizes(route):
    layer = route.params["layer"]
    width = route.params.get("width", tech.METALS[layer]["width"])
    wide = shield.is_wide(width)
    return width, shield.spacing(layer, wide), shield.min_shield_width(layer)


def pin_boxes(route, net):
    return [kdb.Box(*(dbu(value) for value in pin["box"])) for pin in route.pins if pin["name"] == net]


def signal_and_ground(route):
    metal = region(route, route.params["layer"])
    signal = metal.interacting(kdb.Region(pin_boxes(route, "SIG")))
    return signal, metal - signal


def path_ends(route):
    """Each end of the path as its tip in database units and the outward direction."""
    points = [[dbu(value) for value in point] for point in route.params["path"]]
    ends = []
    for tip, inner in ((points[0], points[1]), (points[-1], points[-2])):
        outward = ((tip[0] > inner[0]) - (tip[0] < inner[0]), (tip[1] > inner[1]) - (tip[1] < inner[1]))
        ends.append((tip, outward))
    return ends


def beyond_end(tip, outward, lateral, depth):
    """The box from the end line of the signal outward by depth, lateral wide each side."""
    x, y = tip
    dx, dy = outward
    if dy == 0:
        return kdb.Box(x, y - lateral, x + dx * depth, y + lateral)
    return kdb.Box(x - lateral, y, x + lateral, y + dy * depth)


def end_edges(route):
    half = dbu(sizes(route)[0] / 2)
    edges = []
    for (x, y), (dx, dy) in path_ends(route):
        edges.append(kdb.Edge(x, y - half, x, y + half) if dy == 0 else kdb.Edge(x - half, y, x + half, y))
    return edges


def test_ports_and_pins(route):
    name = route.params["name"]
    lines = route.spice.splitlines()
    assert lines[0] == f".subckt {name} SIG VSS"
    assert lines[-1] == f".ends {name}"
    assert all(line.startswith("*") for line in lines[1:-1])
    assert sorted(pin["name"] for pin in route.pins) == ["SIG", "SIG", "VSS"]
    assert {pin["layer"] for pin in route.pins} == {route.params["layer"]}
    labels = route.layout.find_layer(*tech.LABEL_LAYERS[route.params["layer"]])
    texts = sorted(shape.text.string for shape in route.cell.shapes(labels).each())
    assert texts == ["SIG", "SIG", "VSS"]


def test_signal_is_one_polygon_reaching_both_ends(route):
    signal, ground = signal_and_ground(route)
    assert signal.count() == 1
    for box in pin_boxes(route, "SIG"):
        assert (kdb.Region(box) - signal).is_empty()
    assert (ground & kdb.Region(pin_boxes(route, "SIG"))).is_empty()
    assert not (ground & kdb.Region(pin_boxes(route, "VSS"))).is_empty()


def test_side_wires_on_both_sides(route):
    width, space, shield_width = sizes(route)
    signal, ground = signal_and_ground(route)
    band = signal.sized(dbu(space + shield_width)) - signal.sized(dbu(space))

    # the grown signal wraps round its two ends, which the side wires leave open
    reach = dbu(width / 2 + space + shield_width)
    for tip, outward in path_ends(route):
        band -= kdb.Region(beyond_end(tip, outward, reach, reach))
    assert ground.count() == 2
    assert (band ^ ground).is_empty()


def test_side_wires_follow_every_segment(route):
    width, space, shield_width = sizes(route)
    _, ground = signal_and_ground(route)
    points = route.params["path"]
    offset = width / 2 + space + shield_width / 2
    for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        probes = [(x, y + offset), (x, y - offset)] if y0 == y1 else [(x + offset, y), (x - offset, y)]
        sides = [ground.interacting(kdb.Region(kdb.Box(dbu(px) - 1, dbu(py) - 1, dbu(px) + 1, dbu(py) + 1)))
                 for px, py in probes]
        assert all(side.count() == 1 for side in sides)
        assert (sides[0] & sides[1]).is_empty()


def test_plates_cover_signal_and_side_wires(route):
    below, above = shield.PLATES[route.params["layer"]]
    metal = region(route, route.params["layer"])
    for plate in (below, above):
        cover = region(route, plate)
        assert cover.count() == 1
        assert (metal - cover).is_empty()


def test_ground_is_one_net_through_the_cuts(route):
    layer = route.params["layer"]
    signal, ground = signal_and_ground(route)
    for pair in shield.cut_pairs(layer):
        cuts = region(route, tech.CUTS[pair][0])
        plate = region(route, pair[0] if pair[1] == layer else pair[1])
        assert not cuts.is_empty()
        assert (cuts & signal).is_empty()
        assert (cuts - ground).is_empty() and (cuts - plate).is_empty()
        for wire in ground.each():
            assert not cuts.interacting(kdb.Region(wire)).is_empty()


def test_signal_edges_within_reach_of_ground(route):
    signal, ground = signal_and_ground(route)
    check = route.check
    assert check["cell"] == route.params["name"] and check["ground"] == "VSS" and check["guarded"] is False
    entry = check["shielded"][0]
    assert entry["net"] == "SIG" and entry["layer"] == route.params["layer"] and entry["max_gap"] == 0.0
    assert entry["plates"] == list(shield.PLATES[route.params["layer"]])
    assert entry["reach"] > sizes(route)[1]

    # a polygon inside the circle of radius reach keeps the test on the safe side
    radius = dbu(entry["reach"])
    circle = kdb.Polygon.ellipse(kdb.Box(-radius, -radius, radius, radius), 64)
    near = ground.minkowski_sum(circle)
    edges = signal.edges()
    ends = kdb.Edges(end_edges(route))
    assert (ends - edges).is_empty()
    assert (edges - ends).outside_part(near).is_empty()

    # the margin is for the inner corners of the bends, which a reach of space alone misses
    radius = dbu(sizes(route)[1] + tech.GRID)
    circle = kdb.Polygon.ellipse(kdb.Box(-radius, -radius, radius, radius), 64)
    assert not (edges - ends).outside_part(ground.minkowski_sum(circle)).is_empty()


def test_signal_ends_open_on_every_layer(route):
    below, above = shield.PLATES[route.params["layer"]]
    width, space, shield_width = sizes(route)
    reach = dbu(width / 2 + space + shield_width)
    for tip, outward in path_ends(route):
        probe = kdb.Region(beyond_end(tip, outward, reach + dbu(1), dbu(1)))
        for key in (route.params["layer"], below, above):
            assert (region(route, key) & probe).is_empty()


def test_wide_signal_refuses_narrow_spacing():
    with pytest.raises(ValueError, match="below the met3 wide-metal spacing of 0.4 um"):
        shield.shielded_route("shield_bad", "met3", ROUTES[2]["path"], width=3.2, space=0.3)


LSHAPE = [[0, 0], [20, 0], [20, 15]]


@pytest.mark.parametrize("layer, path, options, message", [
    ("met1", [[0, 0], [20.002, 0], [20.002, 15]], {}, "off the 0.005 um grid"),
    ("met1", [[0, 0], [20, 0], [25, 15]], {}, "is diagonal"),
    ("met1", [[0, 0], [10, 0], [20, 0]], {}, "has no bend"),
    ("met1", [[0, 0], [20, 0]], {}, "has no bend"),
    ("met1", [[0, 0], [20, 0], [10, 0], [10, 15]], {}, "turns back on itself"),
    ("met1", [[0, 0], [10, 0], [10, 10], [2, 10], [2, 1.225], [6, 1.225]], {}, "segments 1 and 4 come closer"),
    ("met2", [[0, 0], [0, 20], [1.45, 20], [1.45, 0]], {}, "segments 1 and 3 come closer"),
    ("met1", [[0, 0], [20, 0], [20, 20], [0, 20], [0, 0.8]], {}, "faces the shield of path segment 1"),
    ("met1", [[0, 0], [0.845, 0], [0.845, 15]], {}, "end segment"),
    ("met1", [[0, 0], [20, 0], [20, 0.845]], {}, "end segment"),
    ("met1", "diagonal", {}, "not an \\[x, y\\] pair"),
    ("met1", None, {}, "not a list"),
    ("met1", [[0, 0], [20, "0"], [20, 15]], {}, "not an \\[x, y\\] pair"),
    ("met1", LSHAPE, {"width": "0.5"}, "is not a number"),
    ("met5", LSHAPE, {}, "no shielded route on layer 'met5'"),
    ("poly", LSHAPE, {}, "no shielded route on layer 'poly'"),
    ("met1", LSHAPE, {"width": 0.13}, "below the met1 minimum of 0.14 um"),
    ("met3", LSHAPE, {"width": 0.28}, "below the met3 minimum of 0.3 um"),
    ("met1", LSHAPE, {"space": 0.1425}, "off the 0.005 um grid"),
    ("met1", LSHAPE, {"space": 0.135}, "below the met1 minimum spacing of 0.14 um"),
    ("met1", LSHAPE, {"shield_width": 0.315}, "holds its cuts"),
    ("met1", LSHAPE, {"width": 0.145}, "off the 0.01 um grid"),
])
def test_refused_inputs(layer, path, options, message):
    with pytest.raises(ValueError, match=message):
        shield.shielded_route("shield_bad", layer, path, **options)


@pytest.mark.parametrize("layer, path", [
    ("met1", [[0, 0], [0.85, 0], [0.85, 15]]),
    ("met1", [[0, 0], [10, 0], [10, 10], [2, 10], [2, 1.23], [6, 1.23]]),
])
def test_limits_accepted(layer, path):
    drawn = shield.shielded_route("shield_limit", layer, path)
    assert region(drawn, layer).count() == 3


@pytest.mark.parametrize("layer, options, space", [
    ("met3", {"width": 2.99}, tech.RULES["m3.2"]),
    ("met3", {"width": 3.0}, tech.RULES["m3.3d"]),
    ("met2", {"shield_width": 2.995}, tech.RULES["m2.2"]),
    ("met2", {"shield_width": 3.0}, tech.RULES["m2.3b"]),
])
def test_wide_spacing_follows_the_wider_wire(layer, options, space):
    drawn = shield.shielded_route("shield_space", layer, [[0, 0], [30, 0], [30, 30]], **options)
    assert drawn.check["shielded"][0]["reach"] > space
    metal = region(drawn, layer)
    assert metal.space_check(dbu(space)).is_empty()
    assert not metal.space_check(dbu(space) + 5).is_empty()


def test_shield_wider_than_three_refuses_narrow_spacing():
    with pytest.raises(ValueError, match="below the met2 wide-metal spacing of 0.28 um"):
        shield.shielded_route("shield_bad", "met2", LSHAPE, shield_width=3.0, space=0.275)


def test_closest_arms_accepted():
    # met2 arms 1.46 um apart leave exactly the met3 spacing between the plates
    drawn = shield.shielded_route("shield_close", "met2", [[0, 0], [0, 20], [1.46, 20], [1.46, 0]])
    plate = region(drawn, "met3")
    assert plate.count() == 1
    assert plate.space_check(dbu(tech.RULES["m3.2"])).is_empty()
    assert not plate.space_check(dbu(tech.RULES["m3.2"]) + 5).is_empty()


def test_wrong_kit_refused():
    with pytest.raises(ValueError, match="unknown process kit 'nokit'"):
        shield.shielded_route("shield_bad", "met1", LSHAPE, kit="nokit")
