import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
XSCHEMRC = ROOT / "xschemrc"
TIMEOUT = 300          # s for one xschem run


class NetlistError(RuntimeError):
    pass


def xschem(schematic, folder, rcfile=XSCHEMRC):
    """Netlist one schematic with xschem in batch mode and return the text it wrote."""
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem is not on PATH")
    schematic = pathlib.Path(schematic).resolve()
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: no such schematic")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (schematic.stem + ".spice")
    target.unlink(missing_ok=True)

    # xschem wants a HOME with its own folder, and its exit status says nothing, so the netlist is read back
    with tempfile.TemporaryDirectory() as home:
        os.mkdir(os.path.join(home, ".xschem"))
        try:
            subprocess.run(["xschem", "--rcfile", str(rcfile), "--tcl", "set lvs_netlist 1; set undo_type memory",
                            "-n", "-s", "-q", "--no_x", "-o", str(folder.resolve()), str(schematic)],
                           cwd=ROOT, env=dict(os.environ, HOME=home), stdin=subprocess.DEVNULL,
                           capture_output=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{schematic.name}: xschem did not finish in {TIMEOUT} s") from None
    if not target.is_file():
        raise NetlistError(f"{schematic.name}: xschem wrote no netlist")
    text = target.read_text()
    check(text, schematic.stem)
    return text


def check(text, name):
    """Refuse a netlist that lacks its top subcircuit, holds nothing or names a symbol xschem could not find."""
    lines = text.splitlines()
    if not any(re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line) for line in lines):
        raise NetlistError(f"{name}: the netlist has no .subckt {name}")
    if not any(re.match(rf"\.ends(\s|$)", line) for line in lines):
        raise NetlistError(f"{name}: the netlist has no .ends")
    missing = [line for line in lines if "IS MISSING" in line.upper()]
    if missing:
        raise NetlistError(f"{name}: xschem could not find {missing[0].strip()}")
    if not calls(text) and not any(line[:1] in ("m", "M", "r", "R", "c", "C", "q", "Q") for line in lines):
        raise NetlistError(f"{name}: the netlist holds no instance")
    dangling = dangling_nets(text)
    if dangling:
        block, net = dangling[0]
        raise NetlistError(f"{name}: net {net} of {block} reaches one pin only (a label off its pin?)")


def dangling_nets(text):
    """(subcircuit, net) for every net that xschem named itself (netN) and that touches a single instance
    pin. In these schematics every connection is a label on a pin, so a label placed off its pin leaves the
    pin on an unnamed net of its own; a labelled net on one pin, such as an inner node that a cell brings
    out, is meant. Every .subckt must be closed by its own .ends before the next one opens."""
    found = []
    block, ports, count = None, set(), {}
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line names no subcircuit: {line.strip()}")
            if block is not None:
                raise NetlistError(f".subckt {words[1]} opens before .subckt {block} is closed by its .ends")
            block, ports, count = words[1], set(words[2:]), {}
        elif head == ".ends":
            if block is None:
                raise NetlistError(f"{line.strip()} closes no open .subckt")
            if len(words) > 1 and words[1].lower() != block.lower():
                raise NetlistError(f"{line.strip()} closes .subckt {block}")
            found += [(block, net) for net, n in sorted(count.items())
                      if n == 1 and net not in ports and re.fullmatch(r"net\d+", net)]
            block = None
        elif block is None and head[:1] in ("x", "m", "r", "c", "q", "d"):
            # the schematics are netlisted as subcircuits only, so an instance here would escape the count
            raise NetlistError(f"an instance outside every .subckt: {line.strip()}")
        elif head[:1] in ("x", "m", "r", "c", "q", "d"):
            nodes = [word for word in words[1:] if "=" not in word]
            # a subcircuit, MOS or bipolar line ends in its cell or model; R, C and D have two terminals
            nodes = nodes[:-1] if head[:1] in ("x", "m", "q") else nodes[:2]
            for net in nodes:
                count[net] = count.get(net, 0) + 1
    if block is not None:
        raise NetlistError(f".subckt {block} is never closed by an .ends")
    return found


def logical_lines(text):
    """The lines of a SPICE text with every continuation line joined to the one before."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def calls(text):
    """Cell names called by the X lines of a netlist."""
    names = set()
    for line in logical_lines(text):
        if line[:1] in ("x", "X"):
            words = [word for word in line.split() if "=" not in word]
            names.add(words[-1])
    return names


def defined(text):
    return {line.split()[1] for line in text.splitlines() if re.match(r"\.subckt\s", line, re.I)}


def bundle(text, cells):
    """The netlist with the subcircuit of every library cell it calls appended from `cells`."""
    cells = pathlib.Path(cells)
    parts = [text.rstrip("\n")]
    for name in sorted(calls(text) - defined(text)):
        if name.startswith("sky130_fd_pr__"):
            continue
        path = cells / f"{name}.spice"
        if not path.is_file():
            raise NetlistError(f"{name}: called in the netlist, but {path} does not exist")
        parts.append(path.read_text().rstrip("\n"))
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="netlist xschem schematics with the library cells they call")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--out", default="build/bandgap")
    parser.add_argument("schematics", nargs="+")
    options = parser.parse_args(argv)
    try:
        for schematic in options.schematics:
            name = pathlib.Path(schematic).stem
            with tempfile.TemporaryDirectory() as scratch:
                text = bundle(xschem(schematic, scratch), options.cells)
            os.makedirs(options.out, exist_ok=True)
            path = os.path.join(options.out, name + ".spice")
            with open(path, "w") as out:
                out.write(text)
            print(path)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
