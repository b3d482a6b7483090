"""Writes the bandgap's block schematics below A1 and their symbols.

Every instance is a symbol with a net label on each pin, so the connections are the label names and the
drawing is only a placement. Run from the project's root with the library symbols already in views/
(make symbols):

    .venv/bin/python bandgap/draft.py

It writes tcbit, tcbit_top, stack, mux2 to mux32, tree, comp and bandgap (.sch, and .sym beside each). a1.sch is
not written here. Change a block here, not in its .sch.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "views"))
sys.path.insert(0, ROOT)

import symbols  # noqa: E402

SYMBOL_FOLDERS = [os.path.join(ROOT, "views"), HERE]
NOTE = "Written by bandgap/draft.py"


def pins(symbol):
    """(name, x, y) of every pin of `symbol`, from its .sym in views/ or bandgap/."""
    for folder in SYMBOL_FOLDERS:
        path = os.path.join(folder, symbol + ".sym")
        if os.path.exists(path):
            with open(path) as handle:
                text = handle.read()
            return [(m.group(5), (float(m.group(1)) + float(m.group(3))) / 2,
                     (float(m.group(2)) + float(m.group(4))) / 2)
                    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text, re.M)]
    raise SystemExit(f"no symbol {symbol}")


def instance(name, symbol, x, y, nets):
    """The symbol at (x, y) and a label at every pin; every pin must get a net, and no other name."""
    out = [f"C {{{symbol}.sym}} {x:g} {y:g} 0 0 {{name={name}}}"]
    found = pins(symbol)
    names = {pin for pin, _, _ in found}
    if names != set(nets):
        raise SystemExit(f"{name}: pins without a net {names - set(nets)}, nets without a pin {set(nets) - names}")
    middle = (min(px for _, px, _ in found) + max(px for _, px, _ in found)) / 2
    for pin, px, py in found:
        flip = 1 if px > middle else 0
        out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l_{name}_{pin} lab={nets[pin]}}}")
    return out


def header(title):
    return ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{title}}} 0 -300 0 0 0.3 0.3 {{}}",
            f"T {{{NOTE}}} 0 -340 0 0 0.2 0.2 {{}}"]


def ports(spec, x=-400, y=-200):
    out = []
    for k, (kind, label) in enumerate(spec):
        out.append(f"C {{{kind}.sym}} {x + 200 * (k // 12):g} {y + 30 * (k % 12):g} 0 0 {{name=p{k + 1} lab={label}}}")
    return out


def save(name, lines):
    """The schematic, then its symbol, which the next block's instances read."""
    path = os.path.join(HERE, name + ".sch")
    with open(path, "w", newline="\n") as out:
        out.write("\n".join(lines) + "\n")
    symbols.write_blocks([path])


def tcbit(name, switch, title):
    out = header(title)
    out += ports([("ipin", "C"), ("iopin", "UP"), ("iopin", "LO"), ("iopin", "VDD"), ("iopin", "VSS")])
    out += instance("INV", "inv_n1_p2", 0, 0, {"A": "C", "Y": "CB", "VDD": "VDD", "VSS": "VSS"})
    out += instance("SW", switch, 400, 0, {"D": "UP", "S": "LO", "G": "CB", "GB": "C", "BODY": "LO", "DNW": "UP"})
    save(name, out)


def stack():
    out = header("One TC stack: seven binary groups of 373.5 ohm units, each bypassed by a transmission gate "
                 "while its bit is low")
    out += ports([("iopin", "TOP"), ("iopin", "BOT")] + [("ipin", f"C{k}") for k in range(7)]
                 + [("iopin", "VDD"), ("iopin", "VSS")])
    node = ["BOT", "n1", "n2", "n3", "n4", "n5", "n6", "TOP"]
    nets = {"VSS": "VSS"}
    for k in range(7):
        nets[f"A{k}"] = node[k]
        nets[f"B{k}"] = node[k + 1]
    out += instance("R", "res_w573_rtemp_4u", 0, 0, nets)
    for k in range(7):
        bit = 6 - k
        symbol = "tcbit_top" if bit == 0 else "tcbit"
        out += instance(f"BIT{bit}", symbol, 800, 200 * k,
                        {"C": f"C{bit}", "UP": node[k + 1], "LO": node[k], "VDD": "VDD", "VSS": "VSS"})
    save("stack", out)


def mux(n):
    bits = n.bit_length() - 1
    spec = [("ipin", f"I{k}") for k in range(n)]
    for b in range(bits):
        spec += [("ipin", f"S{b}"), ("ipin", f"S{b}B")]
    spec += [("opin", "O"), ("iopin", "WELL"), ("iopin", "VSS")]
    out = header(f"{n} to 1 transmission-gate selector: S{bits - 1} picks the half, the gates carry no DC current")
    out += ports(spec)
    if n == 2:
        out += instance("G0", "tg_lvt_n2_p6", 0, 0,
                        {"D": "O", "S": "I0", "G": "S0B", "GB": "S0", "BODY": "VSS", "DNW": "WELL"})
        out += instance("G1", "tg_lvt_n2_p6", 0, 300,
                        {"D": "O", "S": "I1", "G": "S0", "GB": "S0B", "BODY": "VSS", "DNW": "WELL"})
    else:
        half = n // 2
        for h in range(2):
            nets = {f"I{k}": f"I{k + h * half}" for k in range(half)}
            for b in range(bits - 1):
                nets[f"S{b}"] = f"S{b}"
                nets[f"S{b}B"] = f"S{b}B"
            nets.update({"O": f"h{h}", "WELL": "WELL", "VSS": "VSS"})
            out += instance(f"H{h}", f"mux{half}", 0, h * (40 * n + 200), nets)
        top = bits - 1
        out += instance("SEL", "mux2", 800, 0, {"I0": "h0", "I1": "h1", "S0": f"S{top}", "S0B": f"S{top}B",
                                                "O": "O", "WELL": "WELL", "VSS": "VSS"})
    save(f"mux{n}", out)


def tree():
    spec = [("ipin", f"I{k}") for k in range(32)] + [("ipin", f"S{b}") for b in range(5)] + \
           [("opin", "O"), ("iopin", "WELL"), ("iopin", "VDD"), ("iopin", "VSS")]
    out = header("Tap tree: one of the 32 string taps to O, picked by S4..S0 (TRIM_AMP), with the complements made here")
    out += ports(spec)
    nets = {f"I{k}": f"I{k}" for k in range(32)}
    for b in range(5):
        nets[f"S{b}"] = f"S{b}"
        nets[f"S{b}B"] = f"S{b}B"
        out += instance(f"INV{b}", "inv_n1_p2", -800, 200 * b, {"A": f"S{b}", "Y": f"S{b}B", "VDD": "VDD", "VSS": "VSS"})
    nets.update({"O": "O", "WELL": "WELL", "VSS": "VSS"})
    out += instance("MUX", "mux32", 0, 0, nets)
    save("tree", out)


def pfet_pair(name, x, y, drains, gates, source="VDD", well=None, symbol="ppair_lvt_w4l4_f4"):
    return instance(name, symbol, x, y, {"DA": drains[0], "DB": drains[1], "GA": gates[0], "GB": gates[1],
                                         "S": source, "NW": source if well is None else well})


def comp():
    spec = [("ipin", "VREF1"), ("ipin", "EN"), ("opin", "I1"), ("opin", "I2"), ("opin", "G7F"),
            ("iopin", "VDD"), ("iopin", "VSS")]
    out = header("Curvature compensation: Q3 and R5 carry Is, A2 holds R5's top at VREF1 through MP7, and "
                 "the steering pairs deliver I1 (hot) and I2 (cold) from tails of a tenth of Is")
    out += ports(spec)
    out += instance("Q3", "pnp_e340", 0, 0, {"E1": "E3", "E8": "VSS", "B": "VSS", "VSS": "VSS"})
    out += instance("R5", "res_w035_r5", 300, 0, {"A0": "S5", "B0": "E3", "VSS": "VSS"})
    out += instance("DIV", "res_w035_div", 600, 0,
                    {"A0": "VREF1", "B0": "VE", "A1": "VE", "B1": "VC", "A2": "VC", "B2": "VSS", "VSS": "VSS"})

    # A2 with Miller compensation around MP7
    out += instance("RA2", "res_w035_rf", 0, 300, {"A0": "EN", "B0": "N2", "VSS": "VSS"})
    out += instance("A2TAIL", "nmir_w2l1_1x1", 300, 300, {"IN": "N2", "OUT1": "T2", "VSS": "VSS"})
    out += instance("A2PAIR", "npair_w1l05_f4", 600, 300,
                    {"DA": "L2", "DB": "G7", "GA": "S5", "GB": "VREF1", "S": "T2", "VSS": "VSS"})
    out += instance("A2LOAD", "pmir_lvt_w4l1_1x1", 900, 300, {"IN": "L2", "OUT1": "G7", "VDD": "VDD"})
    out += instance("CA2", "mim_w20_2x2", 1200, 300, {"TOP": "G7", "BOT": "S5"})
    # R5's top never rises a threshold above VREF1, where A2's inputs would both leave their range
    out += instance("CLAMP", "nsw_w2_f2", 1500, 300, {"D": "S5", "G": "S5", "S": "VREF1", "BODY": "VREF1", "DNW": "VDD"})

    # MP7 is ten units; MP5 and MP6 are one unit each behind the low-pass that G7F also carries out
    for k in range(5):
        out += pfet_pair(f"MP7{k + 1}", 300 * k, 600, ("S5", "S5"), ("G7", "G7"))
    out += instance("RLP", "res_w035_rb", 0, 900, {"A0": "G7", "B0": "G7F", "VSS": "VSS"})
    out += pfet_pair("MP56", 300, 900, ("TS1", "TS2"), ("G7F", "G7F"))
    out += pfet_pair("PAIR1", 600, 900, ("I1", "VSS"), ("E3", "VC"), source="TS1", symbol="ppair_lvt_w4l1_f8")
    out += pfet_pair("PAIR2", 900, 900, ("I2", "VSS"), ("VE", "E3"), source="TS2", symbol="ppair_lvt_w4l1_f8")
    save("comp", out)


def bandgap():
    spec = [("iopin", "VDD"), ("iopin", "VSS"), ("opin", "VREF"), ("opin", "VREF1")] + \
           [("ipin", f"TRIM_TC{k}") for k in range(7)] + [("ipin", f"TRIM_AMP{k}") for k in range(5)] + [("ipin", "IB")]
    out = header("Bandgap: Brokaw core sensed in the emitter legs, TC stacks, A1, tap string and tree, "
                 "R_F with its bypass")
    out += ["T {IB biases A1 from the bench until the start-up bias exists; the bypass is held open until the "
            "start-up controller drives it} 0 -260 0 0 0.25 0.25 {}"]
    out += ports(spec)
    code = {f"C{k}": f"TRIM_TC{k}" for k in range(7)}
    out += instance("R4", "res_w573_r4_4u", 400, 0, {"A0": "VREF1", "B0": "X", "VSS": "VSS"})
    out += instance("RAB", "res_w573_rab_4u", 400, 300, {"A0": "X", "B0": "A", "A1": "X", "B1": "B", "VSS": "VSS"})
    out += instance("STACKA", "stack", 900, 0, dict(code, TOP="A", BOT="SA", VDD="VDD", VSS="VSS"))
    out += instance("STACKB", "stack", 900, 500, dict(code, TOP="B", BOT="EB", VDD="VDD", VSS="VSS"))
    out += instance("R3", "res_w573_r3_4u", 1400, 0, {"A0": "SA", "B0": "EA", "VSS": "VSS"})
    # nine arrays placed 3 x 3: Q2 is their nine centre units, Q1 the 72 outer units
    for k in range(9):
        out += instance(f"Q{k + 1}", "pnp_e340", 1400 + 300 * (k % 3), 400 + 300 * (k // 3),
                        {"E1": "EB", "E8": "EA", "B": "VSS", "VSS": "VSS"})
    out += instance("ENDS", "res_w069_ends_4u", 0, 1200, {"A0": "VREF1", "B0": "T31", "A1": "T0", "B1": "VSS", "VSS": "VSS"})
    string = {"A0": "T0", "B0": "T31", "VSS": "VSS"}
    string.update({f"T{k}": f"T{k}" for k in range(1, 31)})
    out += instance("STRING", "res_w285_l074_s31", 400, 1200, string)
    taps = {f"I{k}": f"T{k}" for k in range(32)}
    taps.update({f"S{b}": f"TRIM_AMP{b}" for b in range(5)})
    taps.update({"O": "TAP", "WELL": "VREF1", "VDD": "VDD", "VSS": "VSS"})
    out += instance("TREE", "tree", 1000, 1200, taps)
    out += instance("RF", "res_w035_rf40", 1600, 1200, {"A0": "TAP", "B0": "VREF", "VSS": "VSS"})
    out += instance("BYPASS", "tg_lvt_n2_p6", 1600, 1600,
                    {"D": "VREF", "S": "TAP", "G": "VSS", "GB": "VDD", "BODY": "VSS", "DNW": "VREF1"})
    # A1 last, so that a change inside it leaves the core's mismatch draws where they were
    out += instance("A1", "a1", 0, 0, {"INP": "B", "INM": "A", "OUT": "VREF1", "IB": "IB", "VDD": "VDD", "VSS": "VSS"})
    save("bandgap", out)


def main():
    tcbit("tcbit", "tg_lvt_n100_p400", "One bit of a TC stack: the segment between UP and LO is bypassed while C is low")
    tcbit("tcbit_top", "tg_lvt_n100_p480", "Bit 0 of a TC stack, at its top, with the larger pfet")
    stack()
    for n in (2, 4, 8, 16, 32):
        mux(n)
    tree()
    comp()
    bandgap()


if __name__ == "__main__":
    main()
