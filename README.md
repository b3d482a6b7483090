# gwaith-cells

gwaith-cells is a library of SKY130 layout primitives drawn in Python on klayout.db, and a trimmed low-noise bandgap reference with four PTAT bias outputs built from them. Each generator takes its parameters and returns the layout, a SPICE subcircuit written from the same parameters and a pin table. The library is checked by `signoff run signoff/primitives.toml` on the kit's DRC, Magic extraction and netgen LVS, and its rows are measured on the extracted netlists at every corner of the specification. The bandgap has no layout yet, so `signoff run signoff/bandgap.toml` measures its rows on the xschem netlist of its schematic, and every row that it must still meet after extraction stands in `signoff/pending`.

Neither run ends SIGNOFF PASS today. The library's run ends SIGNOFF OPEN because signoff's LVS refuses a cell that holds no device, so the rings and routes have open 'tool:' rows in `signoff/pending`, and the port match of `signoff extract` (`make wires`) with the project's own tests stands in for their LVS. The bandgap's run ends SIGNOFF OPEN with every row that is missed or not built listed there.

## Set-up and test

On a fresh machine two commands do all the work:

```
make        # virtual environment, the package, every layout, netlist and pin table into build/cells,
            # and the xschem netlists of the schematics into build/bandgap
make test   # pytest, then signoff run on every configuration in signoff/
```

`make test` needs `signoff`, the project's sign-off command, on PATH, together with Magic, netgen, KLayout, ngspice, xschem and the sky130A PDK under PDK_ROOT. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints at the end.

The limits in `signoff/*.limits.toml` are copies of the locked specification, made with `rsync -rl --exclude pending ../shared/lock/ .` and compared by `signoff lock`. They are never edited here.

Every Python package that the project imports (klayout, numpy, scipy and, for the tests, pytest) is served by PyPI and is installed into `.venv` by `make`. No other package is asked for: a reader of ngspice's raw files or a netlist editor such as spicelib joins the dependencies only with the first file that imports it.

## Cells

Every cell below and the bandgap's own sets in `gwaith_cells/cellsets.toml` are listed in `signoff/primitives.toml`. The cells with devices are clean in DRC, LVS and PEX there and meet the library's rows. The rings and routes are clean in DRC and PEX, and their LVS items stay open as 'tool:' rows with the port match of `make wires` standing in.

| generator | cells | ports |
|---|---|---|
| PNP array, pnp_05v5 at 1:8 in 3x3 common centroid | pnp_e340, pnp_e340_wide, pnp_e340_b100 | E1 (centre emitter), E8 (eight outer emitters), B, VSS |
| p-tap ring | ptap_5x5_w041, ptap_20x10_w060, ptap_40x40_w100 | VSS |
| n-well ring | nwell_5x5_w084, nwell_10x20_w120, nwell_30x30_w200 | NW |
| shielded route, met1 to met3, side wires and plates on VSS | shield_m1_l, shield_m2_u, shield_m3_w320 | SIG (both ends), VSS |
| resistor array, res_xhigh_po with a grounded dummy at each end | res_w069_l5_u8, res_w141_l4_g3x4, res_w069_l055_s31 | A*n* and B*n* (ends of series group *n*), T*k* (taps), VSS |
| nfet mirror, nfet_01v8 or nfet_01v8_lvt in one interdigitated row, shorted dummies at both ends | nmir_w2l1_1x1, nmir_w2l2_1x4, nmir_lvt_w1l05_1x2 | IN, OUT1 to OUT*n*, VSS |
| pfet mirror, pfet_01v8 or pfet_01v8_lvt, the same row in an n-well | pmir_w2l2_1x1x1x1x1, pmir_w4l1_1x1, pmir_w2l1_1x2, pmir_lvt_w20l20s2_1x1 | IN, OUT1 to OUT*n*, VDD; with stack = 2 (two devices in series a finger) MIN, MOUT1 to MOUT*n* before the rail |
| ABBA pair, nfet_01v8, pfet_01v8 or their lvt forms in rows A B / B A, dummies at every row end | npair_w10l5_f60, ppair_lvt_w4l1_f8, npair_w1l05_f4 | DA, DB, GA, GB, S, VSS (nfet) or NW (pfet) |
| isolated nfet switch, nfet_01v8 or nfet_01v8_lvt in a p-well over deep n-well | nsw_w2_f2, nsw_lvt_w5_f4, nsw_lvt_w20_f100 | D, G, S, BODY (p-well), DNW (deep n-well) |
| transmission gate, the isolated nfet switch with a pfet_01v8 or pfet_01v8_lvt row in the deep n-well's n-well | tg_lvt_n50_p200, tg_lvt_n50_p240, tg_lvt_n2_p6 | D, S, G, GB (pfet gate), BODY (p-well), DNW (deep n-well, n-well and pfet body) |
| MIM capacitor array, cap_mim_m3_1 units on one met3 bottom plate, top plates joined on met4 | mim_w29_2x1, mim_w10_1x1, mim_w20_2x2 | TOP (met4, top plates), BOT (met3, bottom plate) |
| inverter, an nfet_01v8 row in a p-tap ring below a pfet_01v8 row in an n-well with its n-tap ring, or their lvt forms | inv_n1_p2, inv_n2_p4, inv_n1l1_p1l1 | A (input), Y (output), VDD (pfet sources, n-well), VSS (nfet sources, substrate) |

`make check-layout` runs the library's own layout check, which proves that every shielded net has grounded metal on both sides and every PNP lies inside a closed p-tap ring on ground. It exits 0 when every item passes, 1 when one fails and 2 on an input it cannot read.

`make sizing` writes `doc/sizing.rst`, the first-cut sizing sheet of the bandgap, from the hand analysis in `gwaith_cells/analysis.py`.

`make symbols` writes an xschem symbol of every cell into `views/`, and xschem finds them by bare name (`C {pnp_e340.sym}`) through the project's `xschemrc`, which reads the kit's settings from PDK_ROOT and appends `views/` to XSCHEM_LIBRARY_PATH: xschem reads it when started in the repository root, and from elsewhere with `--rcfile PATH/xschemrc`.

The parameter sets are in `gwaith_cells/cellsets.toml`. The design notes are in `doc/design_notes.rst` and the table of the design review is in `doc/design_review.rst`.

## Folders

| folder | contents |
|---|---|
| gwaith_cells/ | rule values, generators, netlist and pin writers, the schematic netlister |
| bandgap/ | xschem schematics of the bandgap and its blocks (A1, the TC stacks, the tap tree and the curvature compensation, which is not placed in the bandgap yet), netlisted by `make schematics` with the library cells they call |
| benches/ | ngspice decks for signoff and characterisation |
| signoff/ | configurations, the locked limits, pending |
| doc/ | design notes and the design review table |
| views/ | xschem symbols of the library cells, written by `views/symbols.py` (`make symbols`) |
| tests/ | pytest, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (patches) |
