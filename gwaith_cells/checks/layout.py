import argparse
import json
import math
import sys

import klayout.db as kdb

from .. import tech

ROUTING = list(tech.LABEL_LAYERS)
STACK = ["licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
KEYS = {"cell": str, "ground": str, "shielded": list, "guarded": bool}
REQUIRED = {"cell", "ground", "guarded"}
SHIELD_KEYS = {"net": str, "layer": str, "reach": float, "max_gap": float, "plates": list}
KIND_NAMES = {str: "a string", list: "a list", bool: "true or false", float: "a number"}
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(ValueError):
    pass


# CHECK FILE

def read_check(path):
    try:
        with open(path) as source:
            data = json.load(source)
    except FileNotFoundError:
        raise InputError(f"{path}: no such check file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not readable as JSON: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: the check must be a JSON object")
    _keys(path, "check", data, KEYS, REQUIRED)
    for key in ("cell", "ground"):
        if not data[key]:
            raise InputError(f"{path}: '{key}' is empty")

    entries = data.setdefault("shielded", [])
    for index, entry in enumerate(entries):
        where = f"shielded[{index}]"
        if not isinstance(entry, dict):
            raise InputError(f"{path}: {where} must be a JSON object")
        _keys(path, where, entry, SHIELD_KEYS, set(SHIELD_KEYS))
        if not all(isinstance(plate, str) for plate in entry["plates"]):
            raise InputError(f"{path}: {where}: plates must list layer names")
        for layer in [entry["layer"]] + entry["plates"]:
            if layer not in ROUTING:
                raise InputError(f"{path}: {where}: layer {layer!r} is not one of {', '.join(ROUTING)}")
        if entry["layer"] in entry["plates"]:
            raise InputError(f"{path}: {where}: {entry['layer']} is both the signal layer and a plate")
        if not entry["net"]:
            raise InputError(f"{path}: {where}: 'net' is empty")
        for key in ("reach", "max_gap"):
            if not math.isfinite(entry[key]):
                raise InputError(f"{path}: {where}: {key} {entry[key]} must be a finite number")
        if entry["reach"] <= 0:
            raise InputError(f"{path}: {where}: reach {entry['reach']} must be positive")
        if entry["max_gap"] < 0:
            raise InputError(f"{path}: {where}: max_gap {entry['max_gap']} must not be negative")

    if not entries and not data["guarded"]:
        raise InputError(f"{path}: no item to check ('shielded' is empty and 'guarded' is false)")
    return data


def _keys(path, where, data, kinds, required):
    unknown = set(data) - set(kinds)
    if unknown:
        raise InputError(f"{path}: {where}: unknown keys {sorted(unknown)}")
    missing = required - set(data)
    if missing:
        raise InputError(f"{path}: {where}: missing keys {sorted(missing)}")
    for key, kind in kinds.items():
        if key in data and not _is(data[key], kind):
            raise InputError(f"{path}: {where}: {key} = {data[key]!r} is not {KIND_NAMES[kind]}")


def _is(value, kind):
    # a JSON true is a Python int too, so keep it out of numbers
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    return isinstance(value, kind)


# LAYOUT AND NETS

def read_layout(path, name):
    try:
        with open(path, "rb") as source:
            header = source.read(4)
    except FileNotFoundError:
        raise InputError(f"{path}: no such layout file") from None
    if header != GDS_HEADER:
        raise InputError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not readable as GDS: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")
    layout.flatten(cell, -1, True)
    return layout, cell


class Nets:
    """Nets of one flat cell through diff/tap up to met4, named by their labels."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        layers = {key: self._layer(key) for key in ("diff", "tap", "poly") + tuple(STACK)}
        # source and drain stop at the gate, so a transistor does not join them
        layers["diff"] = layers["diff"] - layers["poly"]
        self.l2n.register(layers["diff"], "sd")
        self.layers = layers

        for key in ("diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4"):
            self.l2n.connect(layers[key])
        for key in ("diff", "tap", "poly"):
            self.l2n.connect(layers[key], layers["licon1"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(layers[lower], layers[upper])

        self.texts = []
        for metal, spec in tech.LABEL_LAYERS.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            text = self.l2n.make_text_layer(index, metal + "_label")
            self.l2n.connect(layers[metal], text)
            self.texts.append(text)

        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.names = {}
        for net in circuit.each_net():
            labels = set()
            for text in self.texts:
                labels.update(item.string for item in self.l2n.shapes_of_net(net, text, True).each())
            self.names[net] = labels

    def _layer(self, key):
        index = self.layout.find_layer(*tech.LAYERS[key])
        if index is None:
            return self.l2n.make_layer(key)
        return self.l2n.make_layer(index, key)

    def named(self, name):
        return [net for net, labels in self.names.items() if name in labels]

    def region(self, nets, key):
        shapes = kdb.Region()
        for net in nets:
            shapes += self.l2n.shapes_of_net(net, self.layers[key], True)
        return shapes.merged()

    def drawn(self, key):
        return drawn(self.layout, self.cell, key)

    def label_of(self, nets):
        labels = sorted(set().union(*(self.names[net] for net in nets)))
        return ",".join(labels) if labels else "an unlabelled net"


def drawn(layout, cell, key):
    index = layout.find_layer(*tech.LAYERS[key])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _need_layer(path, layout, cell, key):
    if drawn(layout, cell, key).is_empty():
        spec = "/".join(str(value) for value in tech.LAYERS[key])
        raise InputError(f"{path}: layer {key} ({spec}) has no shapes")


def _need_net(path, nets, name):
    if not nets.named(name):
        raise InputError(f"{path}: no net is labelled {name} (unknown net)")


# SHIELD

def check_shield(nets, entry, ground, cell):
    net, layer = entry["net"], entry["layer"]
    title = f"shield {net} {layer} {cell}"
    dbu = nets.layout.dbu
    signal_nets = nets.named(net)
    ground_nets = nets.named(ground)
    if set(signal_nets) & set(ground_nets):
        return False, f"{title}: {net} is joined to {ground}"
    signal = nets.region(signal_nets, layer)
    if signal.is_empty():
        return False, f"{title}: {net} has no shapes on {layer}"

    grounded = nets.region(ground_nets, layer)
    foreign = nets.drawn(layer) - grounded - signal
    reach = int(round(entry["reach"] / dbu))
    limit = int(round(entry["max_gap"] / dbu))
    gaps = []
    for polygon in signal.each():
        gaps += _polygon_gaps(polygon, grounded, foreign, reach)

    problems = []
    worst = max((gap for gap in gaps if gap[0] > limit), key=lambda gap: (gap[0], [-v for v in gap[1]]),
                default=None)
    if worst:
        length, start, end, cause = worst
        problems.append(f"{_um(length * dbu)} um {cause} (limit {_um(entry['max_gap'])}) from "
                        f"{_at(start, dbu)} to {_at(end, dbu)}")
    for plate in entry["plates"]:
        bare = signal - nets.region(ground_nets, plate)
        if not bare.is_empty():
            corner = min((p.bbox().left, p.bbox().bottom) for p in bare.each())
            problems.append(f"plate {plate} leaves {bare.area() * dbu * dbu:.3f} um2 of {net} uncovered, "
                            f"first at {_at(corner, dbu)}")
    if problems:
        return False, f"{title}: " + "; ".join(problems)

    longest = max((gap[0] for gap in gaps), default=0)
    plates = "plates " + " ".join(entry["plates"]) if entry["plates"] else "no plates"
    return True, (f"{title}: both sides within {_um(entry['reach'])} um, longest gap {_um(longest * dbu)} um "
                  f"(limit {_um(entry['max_gap'])}), {plates}")


def _polygon_gaps(polygon, grounded, foreign, reach):
    """Stretches of the polygon's long edges with no ground in front, as (length, start, end, cause)."""
    width = _width(polygon)
    edges = []
    for contour in _contours(polygon):
        count = len(contour)
        for i in range(count):
            start, end = contour[i], contour[(i + 1) % count]
            before, after = contour[i - 1], contour[(i + 2) % count]
            edges.append({
                "start": start, "end": end,
                # ends where the net leaves are no longer than the width, so they need no shield
                "long": _length(start, end) > width,
                "concave_start": _cross(before, start, end) > 0,
                "concave_end": _cross(start, end, after) > 0,
            })
        first = len(edges) - count
        for i in range(first, len(edges)):
            edges[i]["previous"] = edges[first + (i - first - 1) % count]
            edges[i]["next"] = edges[first + (i - first + 1) % count]

    for edge in edges:
        if edge["long"]:
            edge["spans"], edge["frame"], edge["length"] = _edge_spans(edge, grounded, foreign, reach)

    gaps = []
    for edge in edges:
        if not edge["long"]:
            continue
        spans, frame, length = edge["spans"], edge["frame"], edge["length"]
        back = frame.inverted()
        for a, b, cause in _stretches(spans):
            # A stretch at a concave corner looks along the neighbouring edge into the channel
            # between that edge and its shield, so it counts as covered when it is no wider
            # than that channel.
            if cause == "without ground" and a == 0 and edge["concave_start"]:
                if b - a <= _corner_depth(edge["previous"], at_end=True) + 1:
                    continue
            if cause == "without ground" and b == length and edge["concave_end"]:
                if b - a <= _corner_depth(edge["next"], at_end=False) + 1:
                    continue
            start, end = sorted((_xy(back * kdb.Point(a, 0)), _xy(back * kdb.Point(b, 0))))
            gaps.append((b - a, start, end, cause))
    return gaps


def _edge_spans(edge, grounded, foreign, reach):
    """Cut the edge into spans, each with the nearest metal in front: ground depth, other metal, or none."""
    start, end = edge["start"], edge["end"]
    angle = math.degrees(math.atan2(end.y - start.y, end.x - start.x))
    turn = kdb.ICplxTrans(1, -angle, False, 0, 0)
    origin = turn * start
    frame = kdb.ICplxTrans(1, -angle, False, -origin.x, -origin.y)
    length = (frame * end).x

    # outward is +y in the frame, because the material lies right of every edge
    window = kdb.Region(kdb.Box(0, 0, length, reach + 1))
    strip = window.transformed(frame.inverted())
    pieces = []
    for region, kind in ((grounded, "ground"), (foreign, "other")):
        near = (region & strip).transformed(frame) & window
        for trapezoid in near.decompose_trapezoids_to_region(kdb.Polygon.TD_vtrapezoids).each():
            box = trapezoid.bbox()
            bottoms = [min(p.y for p in trapezoid.each_point_hull() if p.x == x) for x in (box.left, box.right)]
            # slanted bottoms: ground counts at its far end, other metal at its near end
            depth = max(bottoms) if kind == "ground" else min(bottoms)
            pieces.append((box.left, box.right, depth, kind))

    cuts = sorted({0, length} | {u for left, right, _, _ in pieces for u in (left, right) if 0 < u < length})
    spans = []
    for a, b in zip(cuts, cuts[1:]):
        nearest = {}
        for left, right, depth, kind in pieces:
            if left <= a and right >= b:
                nearest[kind] = min(nearest.get(kind, depth), depth)
        if "ground" in nearest and nearest["ground"] < nearest.get("other", reach + 2):
            spans.append((a, b, "ground", nearest["ground"]))
        elif "other" in nearest:
            spans.append((a, b, "behind other metal", None))
        else:
            spans.append((a, b, "without ground", None))
    return spans, frame, length


def _stretches(spans):
    runs = []
    for a, b, cause, _ in spans:
        if cause == "ground":
            continue
        if runs and runs[-1][1] == a:
            previous = runs[-1]
            mixed = previous[2] if previous[2] == cause else "behind other metal"
            runs[-1] = (previous[0], b, mixed)
        else:
            runs.append((a, b, cause))
    return runs


def _corner_depth(neighbour, at_end):
    """Depth of the ground that faces the neighbouring edge nearest the shared corner."""
    if not neighbour["long"]:
        return -2
    spans = neighbour["spans"] if not at_end else list(reversed(neighbour["spans"]))
    for _, _, cause, depth in spans:
        if cause == "ground":
            return depth
        if cause != "without ground":
            return -2
    return -2


def _width(polygon):
    box = polygon.bbox()
    pairs = kdb.Region(polygon).width_check(max(box.width(), box.height()) + 1, False, kdb.Metrics.Projection)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else min(box.width(), box.height())


def _contours(polygon):
    """Hull and holes, each turned so that the material lies right of every edge."""
    hull = list(polygon.each_point_hull())
    yield hull if _area(hull) < 0 else hull[::-1]
    for hole in range(polygon.holes()):
        points = list(polygon.each_point_hole(hole))
        yield points if _area(points) > 0 else points[::-1]


def _area(points):
    return sum(p.x * q.y - q.x * p.y for p, q in zip(points, points[1:] + points[:1]))


def _cross(a, b, c):
    return (b.x - a.x) * (c.y - b.y) - (b.y - a.y) * (c.x - b.x)


def _length(a, b):
    return math.hypot(b.x - a.x, b.y - a.y)


def _xy(point):
    return (point.x, point.y)


def _at(point, dbu):
    return f"({_um(point[0] * dbu)}, {_um(point[1] * dbu)})"


def _um(value):
    # two decimals, or three where the database unit needs them
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


# GUARD RING

def check_guard(nets, ground, cell):
    title = f"guard {cell}"
    dbu = nets.layout.dbu
    devices = sorted(nets.drawn("pnp").each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))
    if not devices:
        return False, f"{title}: no PNP (PNPID 82/44) in the layout, so there is nothing to prove"

    ground_tap = nets.region(nets.named(ground), "tap")
    rings = []
    for ring in (nets.drawn("tap") & nets.drawn("psdm")).each():
        if ring.holes() == 0:
            continue
        holes = [kdb.Region(kdb.Polygon(list(ring.each_point_hole(h)))) for h in range(ring.holes())]
        on_ground = (kdb.Region(ring) - ground_tap).is_empty()
        owners = [net for net in nets.names if not nets.l2n.shapes_of_net(net, nets.layers["tap"], True)
                  .interacting(kdb.Region(ring)).is_empty()]
        rings.append((holes, on_ground, nets.label_of(owners)))

    faults = []
    for device in devices:
        inside = [(on_ground, owner) for holes, on_ground, owner in rings
                  if any((kdb.Region(device) - hole).is_empty() for hole in holes)]
        if any(on_ground for on_ground, _ in inside):
            continue
        centre = device.bbox().center()
        where = _at((centre.x, centre.y), dbu)
        if inside:
            owners = sorted({owner for _, owner in inside})
            faults.append(f"PNP at {where} is inside a closed p-tap ring on {' and '.join(owners)}, not on {ground}")
        else:
            faults.append(f"PNP at {where} is not inside a closed p-tap ring on {ground}")
    if faults:
        extra = f" ({len(faults)} of {len(devices)} PNPs fail)" if len(devices) > 1 else ""
        return False, f"{title}: {faults[0]}{extra}"
    noun = "PNP" if len(devices) == 1 else "PNPs"
    return True, f"{title}: {len(devices)} {noun} inside a closed p-tap ring on {ground}"


# COMMAND

def check_pair(gds, path):
    """Verdict lines for one layout and its check file, as (passed, line) pairs."""
    check = read_check(path)
    layout, cell = read_layout(gds, check["cell"])
    for index, entry in enumerate(check["shielded"]):
        if round(entry["reach"] / layout.dbu) < 1:
            raise InputError(f"{path}: shielded[{index}]: reach {entry['reach']} um is below the layout's grid "
                             f"of {layout.dbu:g} um")
    needed = {entry["layer"] for entry in check["shielded"]}
    needed |= {plate for entry in check["shielded"] for plate in entry["plates"]}
    if check["guarded"]:
        needed |= {"tap", "psdm"}
    for key in sorted(needed):
        _need_layer(gds, layout, cell, key)

    nets = Nets(layout, cell)
    for name in [check["ground"]] + [entry["net"] for entry in check["shielded"]]:
        _need_net(gds, nets, name)

    results = [check_shield(nets, entry, check["ground"], check["cell"]) for entry in check["shielded"]]
    if check["guarded"]:
        results.append(check_guard(nets, check["ground"], check["cell"]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gwaith_cells.checks.layout",
                                     description="shield and guard-ring check of drawn layouts")
    parser.add_argument("files", nargs="+", metavar="GDS JSON", help="pairs of layout and check file")
    options = parser.parse_args(argv)
    if len(options.files) % 2:
        print(f"error: {options.files[-1]}: a layout needs its check file (give GDS JSON pairs)", file=sys.stderr)
        return 2

    status = 0
    for gds, path in zip(options.files[::2], options.files[1::2]):
        try:
            results = check_pair(gds, path)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:  # a crash is never a pass
            print(f"error: {gds}: check stopped: {type(error).__name__}: {error}", file=sys.stderr)
            status = 2
            continue
        for passed, line in results:
            print(("PASS " if passed else "FAIL ") + line)
            if not passed:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
