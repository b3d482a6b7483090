from . import tech
from .draw import Canvas, Drawn, subckt

R = tech.RULES


def min_tap_width():
    return tech.snap(R["licon.1"] + 2 * R["licon.7"])


def min_well_width():
    return tech.snap(max(R["nwell.1"], min_tap_width() + 2 * R["difftap.10"]))


def _sides(x0, y0, x1, y1, width, inset):
    """Boxes of a ring's four sides, the vertical ones kept `inset` off the corners."""
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0 + inset, x0, y1 - inset),
        (x1, y0 + inset, x1 + width, y1 - inset),
    ]


def draw_tap_ring(canvas, x0, y0, x1, y1, width, implant):
    """A contacted tap ring up to met1 around the opening x0..x1, y0..y1."""
    if width < min_tap_width() - 1e-9:
        raise ValueError(f"tap ring width {width} um is below {min_tap_width()} um")
    canvas.ring("tap", x0, y0, x1, y1, width)
    grow = R["psd.5a"] if implant == "psdm" else R["nsd.5a"]
    canvas.ring(implant, x0 + grow, y0 + grow, x1 - grow, y1 - grow, width + 2 * grow)
    canvas.ring("li1", x0, y0, x1, y1, width)
    canvas.ring("met1", x0, y0, x1, y1, width)

    licons = mcons = 0
    for side in _sides(x0, y0, x1, y1, width, R["licon.2"]):
        licons += canvas.cuts("licon1", *side, R["licon.1"], R["licon.2"], R["licon.7"])
    for side in _sides(x0, y0, x1, y1, width, R["ct.2"]):
        mcons += canvas.cuts("mcon", *side, R["ct.1"], R["ct.2"], R["m1.5"])
    return licons, mcons


def ptap_ring(name, inner_width, inner_height, width, kit=tech.KIT):
    """p-tap ring joined to ground on met1."""
    _check_size(inner_width, inner_height)
    canvas = Canvas(name, kit)
    x1, y1 = inner_width / 2, inner_height / 2
    draw_tap_ring(canvas, -x1, -y1, x1, y1, width, "psdm")
    canvas.pin("VSS", "met1", -x1 - width, -y1 - width, x1 + width, -y1, "ground")
    spice = subckt(name, ["VSS"], ["* contacted p-tap ring, no devices"])
    return Drawn(canvas.layout, canvas.cell, spice, canvas.pins, [])


def nwell_ring(name, inner_width, inner_height, width, kit=tech.KIT):
    """n-well ring with its n-tap ring contacted on met1."""
    _check_size(inner_width, inner_height)
    if width < min_well_width() - 1e-9:
        raise ValueError(f"n-well ring width {width} um is below {min_well_width()} um")
    canvas = Canvas(name, kit)
    x1, y1 = inner_width / 2, inner_height / 2
    canvas.ring("nwell", -x1, -y1, x1, y1, width)
    enclose = R["difftap.10"]
    tap = tech.snap(width - 2 * enclose)
    draw_tap_ring(canvas, -x1 - enclose, -y1 - enclose, x1 + enclose, y1 + enclose, tap, "nsdm")
    canvas.pin("NW", "met1", -x1 - enclose - tap, -y1 - enclose - tap, x1 + enclose + tap, -y1 - enclose,
               "well bias")
    spice = subckt(name, ["NW"], ["* n-well ring with contacted n-tap, no devices"])
    return Drawn(canvas.layout, canvas.cell, spice, canvas.pins, [])


def _check_size(inner_width, inner_height):
    for value in (inner_width, inner_height):
        if value <= 0:
            raise ValueError(f"ring opening {value} um must be positive")
        if abs(value / 2 / tech.GRID - round(value / 2 / tech.GRID)) > 1e-6:
            raise ValueError(f"ring opening {value} um is not an even number of {tech.GRID} um grid steps")
