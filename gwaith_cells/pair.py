from . import tech
from .draw import Canvas, Drawn, subckt
from .mos import RING_GAP, VIA_PAD, Row, guard, poly_contact, via_pad
from .rings import min_tap_width

R = tech.RULES
HEAD = 0.25            # diffusion edge to a gate head
GAP = 2.16             # between the two rows of a row pair, both gate heads and the A bus
LEAD = 0.4             # met2 track width
PITCH = 0.8            # met2 track pitch
TRACK_GAP = 0.8        # row edge to its nearest track


def order(rows, per_row):
    """Device of every element, row by row: A B A B over B A B A, so both centroids meet."""
    if not isinstance(rows, int) or rows < 2 or rows % 2:
        raise ValueError(f"rows {rows!r} must be an even whole number, two or more")
    if not isinstance(per_row, int) or per_row < 1:
        raise ValueError(f"elements per device and row {per_row!r} must be a positive whole number")
    return [[(index + row) % 2 for index in range(2 * per_row)] for row in range(rows)]


def centroid(pattern, device):
    places = [(x, y) for y, row in enumerate(pattern) for x, unit in enumerate(row) if unit == device]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def pair(name, kind, w, l, fingers, rows=2, dummies=1, lvt=False, kit=tech.KIT):
    """Matched pair in rows of two-finger elements, common centroid, dummies at every row end."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"device {kind!r} is not one of nfet, pfet")
    if not isinstance(rows, int) or rows < 2 or rows % 2:
        raise ValueError(f"rows {rows!r} must be an even whole number, two or more")
    if not isinstance(fingers, int) or fingers < 2 * rows or fingers % (2 * rows):
        raise ValueError(f"fingers per device {fingers!r} must be a whole multiple of twice the rows ({2 * rows})")
    if not isinstance(dummies, int) or dummies < 1:
        raise ValueError(f"dummies per row end {dummies!r} must be a whole number, one or more")
    pattern = order(rows, fingers // (2 * rows))
    rail = "VSS" if kind == "nfet" else "NW"
    canvas = Canvas(name, kit)
    pad = VIA_PAD
    head = tech.snap(R["licon.1"] + 2 * R["licon.8a"])
    tracks = ["S", "DA", "DB"]
    nets = {0: "DA", 1: "DB", None: "S"}

    # ROWS, EACH PAIR OF ROWS AROUND ITS GATE GAP
    drawn_rows, y = [], 0.0
    for index, units in enumerate(pattern):
        sequence = [None] * dummies + units + [None] * dummies
        if index % 2 == 0 and index:
            y += 2 * (TRACK_GAP + (len(tracks) - 1) * PITCH) + PITCH
        row = Row(canvas, kind, bool(lvt), w, l, sequence, 0.0, y)
        row.sequence, row.down = sequence, index % 2 == 0
        drawn_rows.append(row)
        y += w + (GAP if index % 2 == 0 else 0.0)
    first = drawn_rows[0]
    pad_x = first.x0 - 0.6
    gate_b = first.x1 + 0.6
    verticals = {net: gate_b + 0.8 * (k + 1) for k, net in enumerate(tracks)}
    end = verticals[tracks[-1]] + pad / 2

    li_half = R["licon.1"] / 2
    gate_a_points, gate_b_points, track_levels = [], [], {net: [] for net in tracks}
    for row in drawn_rows:
        top, bottom = row.y1, row.y0
        li_top, li_bottom = row.li_top, row.li_bottom
        # the gap side of the row holds the gate heads, the other side the tracks
        sign = 1 if row.down else -1
        edge = top if row.down else bottom
        head_near = edge + sign * HEAD
        head_far = edge + sign * (HEAD + head)
        head_y = (head_near + head_far) / 2
        bus_near = edge + sign * (HEAD + head + 0.3)
        bus_far = edge + sign * (HEAD + head + 0.7)

        # GATES: A to the bus in the gap, B and dummies to heads
        for position, unit in enumerate(row.sequence):
            left, right = row.fingers(position)[0][0], row.fingers(position)[1][1]
            far = bus_far if unit == 0 else head_far
            for finger in row.fingers(position):
                low, high = sorted((edge - sign * (w + R["poly.8"]), far))
                canvas.box("poly", finger[0], low, finger[1], high)
            if unit == 0:
                continue
            canvas.box("poly", left, min(head_near, head_far), right, max(head_near, head_far))
            middle = row.centre(position)
            canvas.box("licon1", middle - li_half, head_y - li_half, middle + li_half, head_y + li_half)
            grow = li_half + R["npc.licon"]
            canvas.box("npc", middle - grow, head_y - grow, middle + grow, head_y + grow)
            li = li_half + R["li.5"]
            canvas.box("li1", middle - li, head_y - li, middle + li, head_y + li)
            if unit is None:
                # a dummy's gate joins its own drain in li1, which its met1 strip takes to S
                low, high = sorted((li_top if row.down else li_bottom, head_y))
                canvas.box("li1", middle - li_half, low, middle + li_half, high)
            else:
                canvas.box("mcon", middle - li_half, head_y - li_half, middle + li_half, head_y + li_half)
                gate_b_points.append((middle, head_y))
        if row.down:
            canvas.box("poly", pad_x, bus_near, row.gates[-1][1][1], bus_far)
            gate_a_points.append((pad_x, (bus_near + bus_far) / 2))
        metal = li_half + R["m1.5"]
        heads = [x for x, yy in gate_b_points if abs(yy - head_y) < 1e-6]
        canvas.box("met1", min(heads) - metal, head_y - metal, gate_b + pad / 2, head_y + metal)

        # SOURCES AND DRAINS OUT TO THEIR TRACKS
        levels = {net: bottom - TRACK_GAP - k * PITCH if row.down else top + TRACK_GAP + k * PITCH
                  for k, net in enumerate(tracks)}
        for net, level in levels.items():
            track_levels[net].append(level)
        reach = {net: [] for net in tracks}
        strips = [(region, "S") for region in row.sources]
        strips += [(row.drains[position], nets[unit]) for position, unit in enumerate(row.sequence)]
        for region, net in strips:
            x0, x1 = row.strip_x(region)
            middle = (x0 + x1) / 2
            level = levels[net]
            inner = li_top + R["m1.5"] if row.down else li_bottom - R["m1.5"]
            canvas.box("met1", x0, inner, x1, level)
            via_pad(canvas, middle, level)
            reach[net].append(middle)
        for net, level in levels.items():
            canvas.box("met2", min(reach[net]) - pad / 2, level - LEAD / 2, verticals[net] + pad / 2, level + LEAD / 2)

    # GATE A ON THE LEFT, GATE B AND THE TRACKS JOINED ON THE RIGHT
    for x, gate_y in gate_a_points:
        poly_contact(canvas, x, gate_y)
    lowest, highest = min(yy for _, yy in gate_a_points), max(yy for _, yy in gate_a_points)
    canvas.box("met1", pad_x - pad / 2, lowest - pad / 2, pad_x + pad / 2, highest + pad / 2)
    heads_y = [yy for _, yy in gate_b_points]
    canvas.box("met1", gate_b - pad / 2, min(heads_y) - pad / 2, gate_b + pad / 2, max(heads_y) + pad / 2)
    for net in tracks:
        x = verticals[net]
        canvas.box("met1", x - pad / 2, min(track_levels[net]) - pad / 2, x + pad / 2, max(track_levels[net]) + pad / 2)
        for level in track_levels[net]:
            via_pad(canvas, x, level)

    # BODY TAPS BETWEEN ROW PAIRS
    # a contacted tap strip runs across the cell between the track groups of two row pairs, so that
    # no diffusion lies further than LU.2 from a tap, and meets the guard ring at both ends
    implant, grow = ("psdm", R["psd.5a"]) if kind == "nfet" else ("nsdm", R["nsd.5a"])
    tap_width = min_tap_width()
    for lower, upper in zip(drawn_rows[1:-1:2], drawn_rows[2::2]):
        middle = (lower.y1 + upper.y0) / 2
        strip = (pad_x - pad / 2 - RING_GAP, middle - tap_width / 2, end + RING_GAP, middle + tap_width / 2)
        canvas.box("tap", *strip)
        canvas.box(implant, strip[0], strip[1] - grow, strip[2], strip[3] + grow)
        canvas.box("li1", *strip)
        canvas.cuts("licon1", *strip, R["licon.1"], R["licon.2"], (R["licon.2"], R["licon.7"]))

    # GUARD RING
    all_levels = [level for levels in track_levels.values() for level in levels]
    opening = (pad_x - pad / 2 - RING_GAP, min(all_levels) - LEAD / 2 - RING_GAP,
               end + RING_GAP, max(all_levels) + LEAD / 2 + RING_GAP)
    width = guard(canvas, kind, *opening)

    # PORTS ON MET2
    outside = opening[2] + width + 0.5
    top_track = {net: max(track_levels[net]) for net in tracks}
    for net in tracks:
        level = top_track[net]
        canvas.box("met2", verticals[net] - pad / 2, level - LEAD / 2, outside, level + LEAD / 2)
        canvas.pin(net, "met2", outside - LEAD, level - LEAD / 2, outside, level + LEAD / 2,
                   "common source" if net == "S" else f"drain {net[1]}")
    gate_b_y = (min(heads_y) + max(heads_y)) / 2
    gate_a_y = (lowest + highest) / 2
    for net, x, gate_y, reach in (("GB", gate_b, gate_b_y, outside), ("GA", pad_x, gate_a_y, opening[0] - width - 0.5)):
        via_pad(canvas, x, gate_y)
        canvas.box("met2", x - pad / 2 if reach > x else x + pad / 2, gate_y - LEAD / 2, reach, gate_y + LEAD / 2)
        stub = (reach - LEAD, reach) if reach > x else (reach, reach + LEAD)
        canvas.pin(net, "met2", stub[0], gate_y - LEAD / 2, stub[1], gate_y + LEAD / 2, f"gate {net[1]}")
    canvas.pin(rail, "met1", opening[0] - width, opening[1], opening[0], opening[3], "body")

    # NETLIST
    lines, devices = [], []
    gates = {0: "GA", 1: "GB", None: "S"}
    for number, row in enumerate(drawn_rows):
        for position, unit in enumerate(row.sequence):
            for finger in row.fingers(position):
                lines.append(f"XM{len(lines) + 1} {nets[unit]} {gates[unit]} S {rail} {row.model} w={w:g} l={l:g}")
                devices.append({"name": f"XM{len(lines)}", "device": {0: "A", 1: "B", None: "dummy"}[unit],
                                "row": number, "x": round((finger[0] + finger[1]) / 2, 3)})
    spice = subckt(name, ["DA", "DB", "GA", "GB", "S", rail], lines)
    drawn = Drawn(canvas.layout, canvas.cell, spice, canvas.pins, devices)
    drawn.pattern = [" ".join("d" if unit is None else "AB"[unit] for unit in row.sequence) for row in drawn_rows]
    return drawn

