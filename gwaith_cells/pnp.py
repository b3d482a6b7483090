from . import tech
from .draw import Canvas, Drawn, subckt
from .rings import draw_tap_ring, min_tap_width

R = tech.RULES

# the only emitters that Magic extracts to a pnp_05v5 model
MODELS = {
    0.68: "sky130_fd_pr__pnp_05v5_W0p68L0p68",
    3.40: "sky130_fd_pr__pnp_05v5_W3p40L3p40",
}

CENTRE = (0, 0)
OUTER = [(i, j) for j in (-1, 0, 1) for i in (-1, 0, 1) if (i, j) != CENTRE]


def model_for(emitter):
    return tech.model_by_size(MODELS, emitter, "emitter", "pnp_05v5")


def emitter_space():
    """Emitter edge to base tap edge, with room for both implants."""
    return tech.snap(max(R["difftap.3"], R["psd.5a"] + R["nsd.5a"]) + 0.08)


def pitch(emitter, base_width):
    return tech.snap(emitter + 2 * emitter_space() + base_width)


def emitter_centres(emitter, base_width):
    step = pitch(emitter, base_width)
    return {(i, j): (i * step, j * step) for j in (-1, 0, 1) for i in (-1, 0, 1)}


def pnp_array(name, emitter, base_width=None, collector_width=None, kit=tech.KIT):
    """pnp_05v5 at 1:8, 3x3 common centroid, the unit in the centre."""
    return _draw(name, emitter, base_width, collector_width, kit, 3)


def pnp_unit(name, emitter, base_width=None, collector_width=None, kit=tech.KIT):
    """One pnp_05v5 with its own base and collector rings."""
    return _draw(name, emitter, base_width, collector_width, kit, 1)


def _draw(name, emitter, base_width, collector_width, kit, grid):
    model = model_for(emitter)
    base_width = base_width or min_tap_width()
    collector_width = collector_width or min_tap_width()
    if base_width < min_tap_width() - 1e-9:
        raise ValueError(f"base ring width {base_width} um is below {min_tap_width()} um")

    canvas = Canvas(name, kit)
    step = pitch(emitter, base_width)
    half = emitter / 2
    centres = emitter_centres(emitter, base_width)
    if grid == 1:
        centres = {CENTRE: centres[CENTRE]}
    reach = grid / 2

    # EMITTERS
    for (i, j), (x, y) in centres.items():
        box = (x - half, y - half, x + half, y + half)
        canvas.box("diff", *box)
        canvas.box("psdm", x - half - R["psd.5a"], y - half - R["psd.5a"],
                   x + half + R["psd.5a"], y + half + R["psd.5a"])
        canvas.cuts("licon1", *box, R["licon.1"], R["licon.2"], R["licon.5c"])
        canvas.box("li1", *box)
        canvas.cuts("mcon", *box, R["ct.1"], R["ct.2"], R["m1.5"])
        canvas.box("met1", *box)
        # each unit is a device of its own, so its PNPID stops at the base taps
        inside = step / 2 - base_width / 2
        canvas.box("pnp", x - inside, y - inside, x + inside, y + inside)

    # BASE MESH
    # inner lines on li1 only, so that the emitter straps cross them on met1
    edge = reach * step + base_width / 2
    for k in ((-0.5, 0.5) if grid == 3 else ()):
        line = k * step
        for horizontal in (True, False):
            box = (-edge, line - base_width / 2, edge, line + base_width / 2)
            if not horizontal:
                box = (box[1], box[0], box[3], box[2])
            canvas.box("tap", *box)
            canvas.box("li1", *box)
            grow = R["nsd.5a"]
            canvas.box("nsdm", box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
        for a in (-1, 0, 1):
            centre = a * step
            span = step / 2 - base_width / 2 - R["licon.2"]
            canvas.cuts("licon1", centre - span, line - base_width / 2, centre + span, line + base_width / 2,
                        R["licon.1"], R["licon.2"], R["licon.7"])
            canvas.cuts("licon1", line - base_width / 2, centre - span, line + base_width / 2, centre + span,
                        R["licon.1"], R["licon.2"], R["licon.7"])
    opening = reach * step - base_width / 2
    draw_tap_ring(canvas, -opening, -opening, opening, opening, base_width, "nsdm")

    well = edge + R["difftap.10"]
    canvas.box("nwell", -well, -well, well, well)

    # COLLECTOR RING
    ring = well + R["difftap.11"]
    draw_tap_ring(canvas, -ring, -ring, ring, ring, collector_width, "psdm")

    # EMITTER ROUTING
    lead = tech.snap(max(2 * R["m2.5"] + R["via.1a"], 0.4))
    top = ring + collector_width + 0.5
    _via_column(canvas, 0, 0, half, lead)
    canvas.box("met2", -lead / 2, -half, lead / 2, top)
    canvas.pin("E1" if grid == 3 else "E", "met2", -lead / 2, top - lead, lead / 2, top, "centre emitter")
    if grid == 3:
        strap = tech.snap(max(R["m1.1"], min(emitter, 0.4)))
        for y in (-step, step):
            canvas.box("met1", -step, y - strap / 2, step, y + strap / 2)
        for x in (-step, step):
            canvas.box("met1", x - strap / 2, -step, x + strap / 2, step)
        _via_column(canvas, 0, -step, half, lead)
        canvas.box("met2", -lead / 2, -top, lead / 2, -step + half)
        canvas.pin("E8", "met2", -lead / 2, -top, lead / 2, -top + lead, "eight outer emitters")

    canvas.pin("B", "met1", -opening - base_width, -opening - base_width, -opening, opening + base_width, "base")
    canvas.pin("VSS", "met1", ring, -ring - collector_width, ring + collector_width, ring + collector_width,
               "collector, substrate")

    units = [CENTRE] + (OUTER if grid == 3 else [])
    emitters = {unit: ("E" if grid == 1 else "E1" if unit == CENTRE else "E8") for unit in units}
    lines = [f"X{index + 1} VSS B {emitters[unit]} {model}" for index, unit in enumerate(units)]
    ports = ["E1", "E8", "B", "VSS"] if grid == 3 else ["E", "B", "VSS"]
    spice = subckt(name, ports, lines)
    devices = [{"name": f"X{index + 1}", "model": model, "unit": list(unit), "emitter": emitters[unit],
                "centre": [round(v, 3) for v in centres[unit]]}
               for index, unit in enumerate(units)]
    check = {"cell": name, "ground": "VSS", "guarded": True}
    return Drawn(canvas.layout, canvas.cell, spice, canvas.pins, devices, check)


def _via_column(canvas, x, y, half, lead):
    box = (x - lead / 2, y - half, x + lead / 2, y + half)
    canvas.cuts("via", *box, R["via.1a"], R["via.2"], R["via.5a"])
