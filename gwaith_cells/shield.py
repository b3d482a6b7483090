import math

import klayout.db as kdb

from . import tech
from .draw import Canvas, Drawn, subckt

R = tech.RULES

# plate layers below and above each route layer
PLATES = {
    "met1": ("li1", "met2"),
    "met2": ("met1", "met3"),
    "met3": ("met2", "met4"),
}

# spacing beside metal over R["wide"] um wide; li1 has no such rule
WIDE_SPACE = {
    "li1": R["li.3"],
    "met1": R["m1.3b"],
    "met2": R["m2.3b"],
    "met3": R["m3.3d"],
    "met4": R["m4.5b"],
}


def is_wide(width):
    return width >= R["wide"] - 1e-9


def spacing(layer, wide):
    return WIDE_SPACE[layer] if wide else tech.METALS[layer]["space"]


def cut_pairs(layer):
    below, above = PLATES[layer]
    return [(below, layer), (layer, above)]


def cut_room(layer):
    """Length of side wire that one cut needs, with the two-side enclosure all round."""
    room = 0.0
    for pair in cut_pairs(layer):
        _, size, _, _, below, _, above = tech.CUTS[pair]
        room = max(room, size + 2 * max(below, above))
    return tech.snap(room)


def min_shield_width(layer):
    return tech.snap(max(tech.METALS[layer]["width"], cut_room(layer)))


def shielded_route(name, layer, path, width=None, space=None, shield_width=None, kit=tech.KIT):
    """Signal SIG along a Manhattan path, with grounded side wires and plates below and above."""
    tech.check_kit(kit)
    if layer not in PLATES:
        raise ValueError(f"no shielded route on layer {layer!r}; use one of {', '.join(PLATES)}")
    below, above = PLATES[layer]

    # SIZES
    width = tech.METALS[layer]["width"] if width is None else width
    shield_width = min_shield_width(layer) if shield_width is None else shield_width
    # the signal is centred on the path, so its width goes in steps of two grid units
    _on_grid("signal width", width, 2 * tech.GRID)
    _on_grid("shield width", shield_width, tech.GRID)
    if width < tech.METALS[layer]["width"] - 1e-9:
        raise ValueError(f"signal width {width} um is below the {layer} minimum of {tech.METALS[layer]['width']} um")
    if shield_width < min_shield_width(layer) - 1e-9:
        raise ValueError(f"shield width {shield_width} um is below {min_shield_width(layer)} um, "
                         f"the narrowest {layer} wire that holds its cuts to {below} and {above}")
    wide = is_wide(width) or is_wide(shield_width)
    least = spacing(layer, wide)
    space = least if space is None else space
    _on_grid("shield spacing", space, tech.GRID)
    if space < least - 1e-9:
        kind = "wide-metal spacing" if wide else "minimum spacing"
        raise ValueError(f"shield spacing {space} um is below the {layer} {kind} of {least} um")

    half = _dbu(width / 2)
    inner = _dbu(width / 2 + space)
    outer = _dbu(width / 2 + space + shield_width)
    room = _dbu(cut_room(layer))
    points = _path(path)
    segments = list(zip(points[:-1], points[1:]))
    last = len(segments) - 1

    # END SEGMENTS
    # the bend's shield corner must stay behind the signal end, with room for cuts in between
    for index in (0, last):
        start, end = segments[index]
        length = _length(start, end)
        if length < outer + room:
            raise ValueError(f"end segment {_um(start)} to {_um(end)} is {length * tech.DBU:.3f} um long, "
                             f"shorter than the {(outer + room) * tech.DBU:.3f} um that its shield needs")

    # CLEARANCE BETWEEN SEGMENTS
    plate_wide = is_wide(2 * outer * tech.DBU)
    clearance = _dbu(max(spacing(layer, is_wide(shield_width)), spacing(below, plate_wide),
                         spacing(above, plate_wide)))
    boxes = [_segment_box(segments, index, outer) for index in range(len(segments))]
    for first in range(len(boxes)):
        for second in range(first + 2, len(boxes)):
            if _separation(boxes[first], boxes[second]) < clearance:
                raise ValueError(f"path segments {first + 1} and {second + 1} come closer than their shields allow; "
                                 f"their shields need {clearance * tech.DBU:.3f} um between them")

    # OPEN ENDS
    # a signal end needs one shield width of free room ahead, to be reachable on its own layer
    for index, (tip, behind) in ((0, segments[0]), (last, segments[-1][::-1])):
        ahead = _segment_box([(tip, _toward(tip, behind, -outer))], 0, outer)
        for other in range(len(boxes)):
            if other != index and _separation(ahead, boxes[other]) < clearance:
                raise ValueError(f"signal end at {_um(tip)} faces the shield of path segment {other + 1}")

    canvas = Canvas(name, kit)

    # SIGNAL
    signal = _grown(segments, half)
    keepout = _grown(segments, inner)
    footprint = _grown(segments, outer)
    canvas.cell.shapes(canvas.layer(layer)).insert(signal)

    # SIDE WIRES AND PLATES
    ground = (footprint - keepout).merged()
    if ground.count() != 2:
        raise ValueError(f"path {path} gives {ground.count()} side wires instead of two")
    canvas.cell.shapes(canvas.layer(layer)).insert(ground)
    for plate in (below, above):
        canvas.cell.shapes(canvas.layer(plate)).insert(footprint)

    # CUTS
    for index, (start, end) in enumerate(segments):
        for band in _side_bands(start, end, inner, outer, index > 0, index < last):
            x0, y0, x1, y1 = (value * tech.DBU for value in band)
            for pair in cut_pairs(layer):
                key, size, gap, _, enclose_below, _, enclose_above = tech.CUTS[pair]
                enclosure = max(enclose_below, enclose_above)
                if min(x1 - x0, y1 - y0) >= size + 2 * enclosure - 1e-9:
                    canvas.cuts(key, x0, y0, x1, y1, size, gap, enclosure)

    # PINS
    for start, end in (segments[0], segments[-1][::-1]):
        tip = min(_dbu(width), _length(start, end))
        box = _segment_box([(start, _toward(start, end, tip))], 0, half)
        canvas.pin("SIG", layer, *(value * tech.DBU for value in box), "signal")
    start, end = segments[0]
    band = _side_bands(start, _toward(start, end, _dbu(shield_width)), inner, outer, False, False)[0]
    canvas.pin("VSS", layer, *(value * tech.DBU for value in band), "shield")

    spice = subckt(name, ["SIG", "VSS"], [f"* SIG on {layer} between VSS side wires and {below}, {above} plates, "
                                          "no devices"])
    drawn = Drawn(canvas.layout, canvas.cell, spice, canvas.pins, [])
    # the inner corner of a bend lies space * sqrt(2) from the side wire; one grid step more for rounding
    reach = round(tech.snap(space * math.sqrt(2)) + tech.GRID, 3)
    drawn.check = {
        "cell": name,
        "ground": "VSS",
        "shielded": [{"net": "SIG", "layer": layer, "reach": reach, "max_gap": 0.0, "plates": [below, above]}],
        "guarded": False,
    }
    return drawn


def _path(path):
    """Path points in database units, collinear runs merged."""
    try:
        raw = [list(point) for point in path]
    except TypeError:
        raise ValueError(f"path {path!r} is not a list of [x, y] points") from None
    points = []
    for point in raw:
        if len(point) != 2 or not all(isinstance(value, (int, float)) for value in point):
            raise ValueError(f"path point {point!r} is not an [x, y] pair of numbers")
        if not all(_is_on(value, tech.GRID) for value in point):
            raise ValueError(f"path point {point} is off the {tech.GRID:g} um grid")
        points.append((_dbu(point[0]), _dbu(point[1])))

    merged = points[:1]
    for point in points[1:]:
        previous = merged[-1]
        if point == previous:
            raise ValueError(f"path repeats the point {_um(point)}")
        if point[0] != previous[0] and point[1] != previous[1]:
            raise ValueError(f"path segment {_um(previous)} to {_um(point)} is diagonal; the route must be Manhattan")
        if len(merged) >= 2:
            direction = _direction(merged[-2], previous)
            if _direction(previous, point) == direction:
                merged[-1] = point
                continue
            if _direction(previous, point) == (-direction[0], -direction[1]):
                raise ValueError(f"path turns back on itself at {_um(previous)}")
        merged.append(point)
    if len(merged) < 3:
        raise ValueError("path has no bend; a shielded route needs at least one")
    return merged


def _grown(segments, grow):
    """Segments widened by `grow` each side, bends filled square, the two path ends left flush."""
    region = kdb.Region()
    for index in range(len(segments)):
        region.insert(kdb.Box(*_segment_box(segments, index, grow)))
    return region.merged()


def _segment_box(segments, index, grow):
    (x0, y0), (x1, y1) = segments[index]
    before = grow if index > 0 else 0
    after = grow if index < len(segments) - 1 else 0
    dx, dy = _direction((x0, y0), (x1, y1))
    if dy == 0:
        left, right = sorted((x0 - dx * before, x1 + dx * after))
        return (left, y0 - grow, right, y0 + grow)
    bottom, top = sorted((y0 - dy * before, y1 + dy * after))
    return (x0 - grow, bottom, x0 + grow, top)


def _side_bands(start, end, inner, outer, trim_start, trim_end):
    """The straight parts of the two side wires of one segment, clear of the bend corners."""
    dx, dy = _direction(start, end)
    first = _toward(start, end, outer) if trim_start else start
    last = _toward(end, start, outer) if trim_end else end
    if _length(start, first) + _length(last, end) >= _length(start, end):
        return []
    bands = []
    for side in (1, -1):
        if dy == 0:
            bands.append((min(first[0], last[0]), start[1] + side * inner,
                          max(first[0], last[0]), start[1] + side * outer))
        else:
            bands.append((start[0] + side * inner, min(first[1], last[1]),
                          start[0] + side * outer, max(first[1], last[1])))
    return [(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)) for x0, y0, x1, y1 in bands]


def _separation(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


def _direction(start, end):
    return ((end[0] > start[0]) - (end[0] < start[0]), (end[1] > start[1]) - (end[1] < start[1]))


def _toward(start, end, distance):
    dx, dy = _direction(start, end)
    return (start[0] + dx * distance, start[1] + dy * distance)


def _length(start, end):
    return abs(end[0] - start[0]) + abs(end[1] - start[1])


def _on_grid(what, value, step):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{what} {value!r} is not a number")
    if not _is_on(value, step):
        raise ValueError(f"{what} {value} um is off the {step:g} um grid")


def _is_on(value, step):
    return abs(value / step - round(value / step)) <= 1e-6


def _dbu(value):
    return int(round(value / tech.DBU))


def _um(point):
    return [round(value * tech.DBU, 3) for value in point]
