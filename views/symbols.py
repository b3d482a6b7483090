import argparse
import os
import re
import sys

# the cell sets of the tree this script sits in, not those of an installed copy elsewhere (a fault's
# patched copy of the project shares the virtual environment of the tree it was copied from)
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gwaith_cells import build  # noqa: E402
from gwaith_cells.netlist import logical_lines  # noqa: E402

VIEWS = os.path.dirname(os.path.abspath(__file__))
SETS = os.path.join(os.path.dirname(os.path.abspath(build.__file__)), "cellsets.toml")

# pin side by name: VDD, NW, DNW top; VSS, BODY, S bottom; IN, SIG, G*, A* left; every other pin right
TOP = {"VDD", "NW", "DNW"}
BOTTOM = {"VSS", "BODY", "S"}
LEFT = {"IN", "SIG"}
LEFT_PREFIXES = ("G", "A")

PITCH = 20        # between pins, and the length of a pin line
SPREAD = 40       # between pins on the top or bottom side
CHAR = 8          # width of one character of 0.2 text, rounded up
SIZE = 0.2
INSTANCE = "U1"   # first instance name; xschem numbers the next ones U2, U3, ...


class SymbolError(ValueError):
    pass


def side(port):
    if port in TOP:
        return "top"
    if port in BOTTOM:
        return "bottom"
    if port in LEFT or port.startswith(LEFT_PREFIXES):
        return "left"
    return "right"


def subckt_ports(name, spice):
    """The ports of `.subckt name ...` in `spice`, continuation lines joined."""
    lines = logical_lines(spice)
    found = [line.split()[2:] for line in lines
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(found) != 1:
        raise SymbolError(f"{name}: {len(found)} '.subckt {name}' lines in the netlist, not one")
    ports = found[0]
    if not ports:
        raise SymbolError(f"{name}: the .subckt line has no ports")
    if any("=" in port for port in ports):
        raise SymbolError(f"{name}: the .subckt line has parameters, which a symbol without parameters cannot pass")
    if len(set(ports)) != len(ports):
        raise SymbolError(f"{name}: a port is named twice on the .subckt line {ports}")
    return ports


def pin_roles(drawn):
    """Role text of each pin name of the pin table; a net drawn twice (both ends of a route) is one pin."""
    roles = {}
    for pin in drawn.pins:
        if not isinstance(pin, dict) or not isinstance(pin.get("name"), str) or not pin["name"]:
            raise SymbolError(f"{drawn.name}: pin table entry {pin!r} has no name")
        roles.setdefault(pin["name"], pin.get("role") or "")
    return roles


def direction(role):
    if "input" in role:
        return "in"
    if "output" in role:
        return "out"
    return "inout"


def number(value):
    return f"{value:g}"


def symbol(drawn):
    """The text of the xschem symbol of a generated cell."""
    name = drawn.name
    ports = subckt_ports(name, drawn.spice)
    roles = pin_roles(drawn)
    if set(ports) != set(roles):
        raise SymbolError(f"{name}: the .subckt ports {sorted(ports)} are not the pins of the pin table "
                          f"{sorted(roles)}")
    directions = {port: direction(roles[port]) for port in ports}
    header = [f"* {name}: written by views/symbols.py from the cell's parameter set. The subcircuit is",
              "* the library cell netlist, so this symbol has no schematic of its own."]
    # type=primitive makes xschem write only the instance line and never look for a NAME.sch
    kind = ["K {type=primitive", f'format="X@name @pinlist {name}"', f'template="name={INSTANCE}"', "}"]
    return draw(name, ports, directions, {port: side(port) for port in ports}, header, kind)


def schematic_pins(path):
    """Ports of an xschem schematic in file order, from its ipin, opin and iopin symbols."""
    pins = []
    with open(path) as source:
        for number, line in enumerate(source, start=1):
            placed = re.match(r"C \{(?:[^{}]*/)?(ipin|opin|iopin)\.sym\}", line)
            if not placed:
                continue
            # refuse a pin without a label rather than leave it out of the symbol
            match = re.match(r"[^{]*\{[^}]*(?<=[{\s])lab=([^\s}]+)[^}]*\}", line[placed.end():])
            if not match:
                raise SymbolError(f"{path}:{number}: the {placed.group(1)} has no lab= on its line")
            pins.append((match.group(1), {"ipin": "in", "opin": "out", "iopin": "inout"}[placed.group(1)]))
    names = [pin for pin, _ in pins]
    if not pins:
        raise SymbolError(f"{path}: the schematic has no ipin, opin or iopin")
    if len(set(names)) != len(names):
        raise SymbolError(f"{path}: a pin is placed twice in {names}")
    return pins


def block_symbol(path):
    """The text of the xschem symbol of one of the bandgap's schematics, which it netlists into."""
    name = os.path.splitext(os.path.basename(path))[0]
    pins = schematic_pins(path)
    ports = [pin for pin, _ in pins]
    directions = dict(pins)
    sides = {}
    for port, way in pins:
        if way == "in":
            sides[port] = "left"
        elif way == "out":
            sides[port] = "right"
        else:
            sides[port] = "top" if port in TOP or port.startswith("VDD") else "bottom"
    header = [f"* {name}: written by views/symbols.py from the pins of {name}.sch, which it netlists into."]
    kind = ["K {type=subcircuit", 'format="X@name @pinlist @symname"', f'template="name={INSTANCE}"', "}"]
    return draw(name, ports, directions, sides, header, kind)


def draw(name, ports, directions, placed, header, kind):
    sides = {key: [port for port in ports if placed[port] == key] for key in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    top = -2 * PITCH if sides["top"] else -PITCH
    bottom = PITCH * rows + (PITCH if sides["bottom"] else 0)
    longest = {key: max((len(port) for port in sides[key]), default=0) for key in sides}
    width = max(CHAR * (longest["left"] + longest["right"]) + 3 * PITCH // 2,
                CHAR * len(INSTANCE) + SPREAD * len(sides["top"]) + PITCH,
                CHAR * len(name) + SPREAD * len(sides["bottom"]) + PITCH,
                2 * SPREAD)
    width = -(-width // SPREAD) * SPREAD

    lines, pins, texts = [], [], []
    for x0, y0, x1, y1 in ((0, top, width, top), (width, top, width, bottom),
                           (width, bottom, 0, bottom), (0, bottom, 0, top)):
        lines.append((x0, y0, x1, y1))
    ends = {}
    for row, port in enumerate(sides["left"]):
        y = PITCH * row
        lines.append((-PITCH, y, 0, y))
        ends[port] = (-PITCH, y)
        texts.append((port, 5, y, 0, {"vcenter": "true"}))
    for row, port in enumerate(sides["right"]):
        y = PITCH * row
        lines.append((width, y, width + PITCH, y))
        ends[port] = (width + PITCH, y)
        texts.append((port, width - 5, y, 1, {"vcenter": "true"}))
    # top and bottom pins from the right-hand corner, so that the names on the left keep clear of them
    for column, port in enumerate(sides["top"]):
        x = width - PITCH - SPREAD * column
        lines.append((x, top - PITCH, x, top))
        ends[port] = (x, top - PITCH)
        texts.append((port, x, top + PITCH // 2, 0, {"hcenter": "true", "vcenter": "true"}))
    for column, port in enumerate(sides["bottom"]):
        x = width - PITCH - SPREAD * column
        lines.append((x, bottom, x, bottom + PITCH))
        ends[port] = (x, bottom + PITCH)
        texts.append((port, x, bottom - PITCH // 2, 0, {"hcenter": "true", "vcenter": "true"}))
    texts.append(("@name", 0, top - PITCH // 2, 0, {"vcenter": "true"}))
    texts.append((name, 0, bottom + PITCH // 2, 0, {"vcenter": "true"}))
    for index, port in enumerate(ports, start=1):
        x, y = ends[port]
        pins.append((x - 2.5, y - 2.5, x + 2.5, y + 2.5,
                     f"name={port} dir={directions[port]} sim_pinnumber={index}"))

    out = ["v {xschem version=3.4.7 file_version=1.2"] + header + ["}", "G {}"] + kind + [
           "V {}",
           "S {}",
           "E {}"]
    out += [f"L 4 {' '.join(number(v) for v in line)} {{}}" for line in lines]
    out += [f"B 5 {' '.join(number(v) for v in pin[:4])} {{{pin[4]}}}" for pin in pins]
    for text, x, y, flip, props in texts:
        attributes = " ".join(f"{key}={value}" for key, value in props.items())
        out.append(f"T {{{text}}} {number(x)} {number(y)} 0 {flip} {SIZE} {SIZE} {{{attributes}}}")
    return "\n".join(out) + "\n"


def write(sets, folder):
    """Every symbol of the parameter file `sets` into `folder`; returns the paths written."""
    kit, entries = build.read_sets(sets)
    texts = {entry["name"]: symbol(build.generate(entry, kit)) for entry in entries}
    os.makedirs(folder, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = os.path.join(folder, name + ".sym")
        with open(path, "w", newline="\n") as out:
            out.write(text)
        written.append(path)
    return written


def write_blocks(schematics):
    """A symbol beside every schematic, all read before any is written; returns the paths written."""
    texts = {os.path.splitext(path)[0] + ".sym": block_symbol(path) for path in schematics}
    for path, text in texts.items():
        with open(path, "w", newline="\n") as out:
            out.write(text)
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write an xschem symbol for every cell of a parameter file "
                                                 "and beside every schematic given")
    parser.add_argument("--sets", default=SETS)
    parser.add_argument("--out", default=VIEWS)
    parser.add_argument("schematics", nargs="*", help="block schematics that get a symbol beside them")
    options = parser.parse_args(argv)
    try:
        for path in write(options.sets, options.out) + write_blocks(options.schematics):
            print(path)
    except (ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
