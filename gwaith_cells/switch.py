from . import tech
from .draw import Canvas, Drawn, subckt
from .mos import RING_GAP, VIA_PAD, Row, poly_contact, via_pad
from .rings import draw_tap_ring, min_tap_width

R = tech.RULES
WELL_RING = tech.snap(R["nwell.6"] + R["nwell.5a"])   # nwell ring astride the deep n-well edge


def isolated_nfet_switch(name, w, l, fingers, lvt=False, kit=tech.KIT):
    """nfet switch in its own p-well over deep n-well, body and deep n-well on pins of their own."""
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers {fingers!r} must be an even whole number, two or more")
    canvas = Canvas(name, kit)
    row = Row(canvas, "nfet", bool(lvt), w, l, [0] * (fingers // 2))
    top, bottom = row.y1, row.y0
    li_bottom, li_top = row.li_bottom, row.li_top
    pad = VIA_PAD
    lead = 0.4

    # GATE
    bus = (top + 0.4, top + 0.8)
    for index in range(len(row.elements)):
        row.gate_poly(index, bottom - R["poly.8"], bus[1])
    pad_x = row.x0 - 0.6
    canvas.box("poly", pad_x, bus[0], row.gates[-1][1][1], bus[1])
    poly_contact(canvas, pad_x, (bus[0] + bus[1]) / 2)

    # SOURCE BELOW, DRAIN ABOVE
    source_bus = (bottom - 1.2, bottom - 0.6)
    drain_bus = (bus[1] + 0.5, bus[1] + 1.1)
    end = row.x1 + 0.6
    for region in row.sources:
        x0, x1 = row.strip_x(region)
        canvas.box("met1", x0, source_bus[1], x1, li_top + R["m1.5"])
    for region in row.drains:
        x0, x1 = row.strip_x(region)
        canvas.box("met1", x0, li_bottom - R["m1.5"], x1, drain_bus[0])
    canvas.box("met1", row.strip_x(row.sources[0])[0], source_bus[0], end + pad / 2, source_bus[1])
    canvas.box("met1", row.strip_x(row.drains[0])[0], drain_bus[0], end + pad / 2, drain_bus[1])

    # RINGS
    opening = (pad_x - pad / 2 - RING_GAP, source_bus[0] - RING_GAP, end + pad / 2 + RING_GAP, drain_bus[1] + RING_GAP)
    body = min_tap_width()
    draw_tap_ring(canvas, *opening, body, "psdm")
    hole = [opening[0] - body - R["difftap.11"], opening[1] - body - R["difftap.11"],
            opening[2] + body + R["difftap.11"], opening[3] + body + R["difftap.11"]]
    canvas.ring("nwell", *hole, WELL_RING)
    tap_width = tech.snap(WELL_RING - 2 * R["difftap.10"])
    inset = R["difftap.10"]
    draw_tap_ring(canvas, hole[0] - inset, hole[1] - inset, hole[2] + inset, hole[3] + inset, tap_width, "nsdm")
    edge = R["nwell.6"]
    canvas.box("dnwell", hole[0] - edge, hole[1] - edge, hole[2] + edge, hole[3] + edge)

    # PORTS ON MET2
    # each bus is strapped on met2 with a via row along its length, because a single via and a long
    # met1 bus add more than the channel of a wide switch
    outside = hole[2] + WELL_RING + 0.5
    left = hole[0] - WELL_RING - 0.5
    for net, level, region in (("S", source_bus, row.sources[0]), ("D", drain_bus, row.drains[0])):
        start = row.strip_x(region)[0]
        canvas.box("met2", start, level[0], outside, level[1])
        canvas.cuts("via", start, level[0], end + pad / 2, level[1], R["via.1a"], R["via.2"], R["via.5a"])
        canvas.pin(net, "met2", outside - lead, level[0], outside, level[1],
                   "source, lower terminal" if net == "S" else "drain, upper terminal")
    gate_y = (bus[0] + bus[1]) / 2
    via_pad(canvas, pad_x, gate_y)
    canvas.box("met2", left, gate_y - lead / 2, pad_x + pad / 2, gate_y + lead / 2)
    canvas.pin("G", "met2", left, gate_y - lead / 2, left + lead, gate_y + lead / 2, "gate")
    canvas.pin("BODY", "met1", opening[0] - body, opening[1], opening[0], opening[3], "p-well")
    canvas.pin("DNW", "met1", hole[2] + inset, hole[1], hole[2] + inset + tap_width, hole[3], "deep n-well")

    # NETLIST
    lines, devices = [], []
    for index in range(len(row.elements)):
        for finger in row.fingers(index):
            lines.append(f"XM{len(lines) + 1} D G S BODY {row.model} w={w:g} l={l:g}")
            devices.append({"name": f"XM{len(lines)}", "x": round((finger[0] + finger[1]) / 2, 3)})
    spice = subckt(name, ["D", "G", "S", "BODY", "DNW"], lines)
    return Drawn(canvas.layout, canvas.cell, spice, canvas.pins, devices)
