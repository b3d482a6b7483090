"""A copy of a bundled netlist with one pin of one instance moved onto a net of its own, for loop benches.

The loop bench measures the loop gain of the bandgap with Tian's method, which needs a voltage source in
series and a current source at one point of the loop. The signed-off netlist has no such point, so this
writes a second netlist whose top subcircuit, bandgap_loop, has A1's output pin off VREF1 on a new port;
the loop bench joins the two nets through its injection sources. Nothing else of the netlist changes:

    python -m gwaith_cells.loopcut build/bandgap/bandgap.spice bandgap XA1 OUT A1OUT bandgap_loop
"""
import argparse
import re
import sys

from gwaith_cells.netlist import logical_lines


class CutError(ValueError):
    pass


def ports(text, name):
    """The port names of subcircuit `name` in `text`."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise CutError(f"no .subckt {name}")


def cut(text, top, instance, pin, net, name):
    """`text` with its subcircuit `top` renamed `name` and pin `pin` of `instance` on `net`, a new last port.
    Every other subcircuit is kept, so the result is a netlist of its own, as signoff's cells need."""
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(top)}(\s|$)", line, re.I)), None)
    if start is None:
        raise CutError(f"no .subckt {top}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.(ends|subckt)(\s|$)", lines[k], re.I)),
               None)
    if end is None:
        raise CutError(f"{top}: no .ends")
    if re.match(r"\.subckt", lines[end], re.I):
        raise CutError(f"{top}: {lines[end].split()[1] if len(lines[end].split()) > 1 else 'a .subckt'} opens "
                       "before its .ends")
    if net in ports(text, top) or any(net in line.split() for line in lines[start:end]):
        raise CutError(f"{top}: the net {net} is already taken")
    body = []
    found = False
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0] == instance:
            nodes = [word for word in words[1:] if "=" not in word]
            cell = nodes[-1]
            order = ports(text, cell)
            if pin not in order:
                raise CutError(f"{instance}: its cell {cell} has no pin {pin}")
            if len(order) != len(nodes) - 1:
                raise CutError(f"{instance}: {len(nodes) - 1} nodes for the {len(order)} pins of {cell}")
            words[1 + order.index(pin)] = net
            line = " ".join(words)
            found = True
        body.append(line)
    if not found:
        raise CutError(f"{top}: no instance {instance}")
    head = lines[start].split()
    head[1] = name
    rest = lines[:start] + lines[end + 1:]
    return "\n".join([" ".join(head + [net])] + body + [lines[end]] + rest) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a netlist with one instance pin cut onto a new port")
    parser.add_argument("netlist")
    parser.add_argument("top")
    parser.add_argument("instance")
    parser.add_argument("pin")
    parser.add_argument("net")
    parser.add_argument("name")
    options = parser.parse_args(argv)
    try:
        with open(options.netlist) as handle:
            text = handle.read()
        sys.stdout.write(cut(text, options.top, options.instance, options.pin, options.net, options.name))
    except (CutError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
