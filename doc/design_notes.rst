Design notes
============

PNP array
---------

The PNP array places nine pnp_05v5 units in a 3x3 grid. The centre unit is the single device (E1) and the eight outer units are joined on met1 into E8, so the centroid of E8 falls exactly on E1. All bases share one n-well. The base contact is an n-tap mesh: lines between the units on li1, and an outer base ring carried up to met1. The emitter straps of E8 cross the inner mesh lines on met1, and both emitters leave the array on met2. A p-tap collector ring on met1 encloses the well and is the VSS port.

The geometry is drawn from the rule values in ``gwaith_cells/tech.py``.

.. list-table::
   :header-rows: 1

   * - item
     - value (µm)
     - from
   * - emitter to base tap
     - 0.35
     - difftap.3 and both implant enclosures (psd.5a, nsd.5a), rounded up
   * - base line and ring width
     - 0.41 (parameter, minimum)
     - licon.1 + 2 licon.7
   * - n-well beyond the base ring
     - 0.18
     - difftap.10
   * - collector ring from the n-well
     - 0.13
     - difftap.11
   * - pitch (3.40 emitter, 0.41 base)
     - 4.51
     - emitter + 2 x 0.35 + base width

Probe
~~~~~

Before the array was drawn, one device of each emitter size (``pnp_unit``, its own base and collector rings) went through ``signoff extract``. Both extracted to the kit's subcircuits, ``sky130_fd_pr__pnp_05v5_W0p68L0p68`` and ``sky130_fd_pr__pnp_05v5_W3p40L3p40``, with the terminal order c b e, which the generator's netlist uses.

Magic forms a pnp device from each connected region of n-well under the PNPID mark (82/44), with the emitter area as a1. Two versions of the 0.68 µm array were then extracted:

- one PNPID mark over the whole well gave a single device, and the match against nine devices failed;
- one PNPID mark per unit, stopping at the base taps, gave nine devices with E1 on the centre unit and E8 on the other eight, and matched.

The generator therefore draws one mark per unit. The probe cells were built under build/probe and are not kept.

pnp_ratio
~~~~~~~~~

``benches/pnp.sp`` feeds equal currents into E1 and E8 from a supply rail, sweeps them from 1 to 4 µA in 0.25 µA steps and prints, for each array, the value of ΔV_EB / (kT/q) that lies furthest from ln 8 over the sweep. The table gives the figures of ``signoff run signoff/primitives.toml`` (extracted netlists) and of ``signoff sim signoff/primitives.toml pnp --schematic`` at each corner. The three 3.40 µm cells give the same figure to five digits, because the wiring adds only capacitance at DC.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted
     - schematic
     - limit
   * - tt, 27 °C
     - 2.1087
     - 2.1087
     - 2.03 to 2.13
   * - ss, -40 °C
     - 2.1067
     - 2.1067
     - 2.03 to 2.13
   * - ff, 125 °C
     - 2.1134
     - 2.1134
     - 2.03 to 2.13

Against the ideal ln 8 = 2.079 the figure is 1.4 % high. The worst point of the sweep is always at 4 µA, and at 1 µA the figure is already 2.104 (tt). The card's ideality factor (nf = 1.0009) accounts for only 0.002 of the 0.025 excess, and the rest was not broken down further. The 5.4 Ω emitter resistance of the card gives 22 µV at 4 µA, which is below 0.001 of kT/q, so the excess is not a wiring or series-resistance effect.

The 0.68 µm array
~~~~~~~~~~~~~~~~~

The generator draws a 0.68 µm array as well, and it passes the generator's pytest cases and the extraction match of the probe, but it is not one of the signed-off cells because it misses the pnp_ratio row. Its DRC was not run. Run through the same bench by ``signoff sim`` on a configuration under build/probe, it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - at 1 µA
     - at 4 µA
   * - tt, 27 °C
     - 2.192
     - 2.294
   * - ss, -40 °C
     - 2.179
     - 2.271
   * - ff, 125 °C
     - 2.191
     - 2.327

At 4 µA the centre unit carries 8.7 µA per µm² of emitter. The excess grows with current, which points at the card's series and high-current terms, but they were not broken down. The bandgap and the bias block therefore use 3.40 µm emitters.

Resistor array
--------------

The resistor array places res_xhigh_po segments of one width side by side in one row, with one dummy at each end whose heads are tied to the guard ring (VSS). Each segment is a poly bar with a POLYRES body of the drawn length and a head of 2.08 µm at each end, which holds one 0.19 x 2.0 µm contact slot per column (licon.1b, licon.1c) and its li1, mcon and met1 pad. Segments of a series group are linked on met1, alternately at the bottom and at the top, and every port leaves the row on met2 across the p-tap guard ring. NPC, PSDM and URPM are drawn once over the whole row. Only the five widths that Magic extracts to a res_xhigh_po model are accepted (0.35, 0.69, 1.41, 2.85 and 5.73 µm).

Magic takes the 0.08 µm contact border back from POLYRES at each end before it checks the 0.35 µm minimum of the resistor, so the shortest segment is 0.51 µm. A first string drawn at 0.50 µm failed Magic's DRC for this reason and was redrawn at 0.55 µm.

The extracted netlist names only the labelled nets after the match, so inner nodes of a group cannot be probed in a bench. Every segment end of the three signed-off arrays is therefore a port.

.. list-table::
   :header-rows: 1

   * - cell
     - width x length (µm)
     - segments
     - groups and taps
   * - res_w069_l5_u8
     - 0.69 x 5.0
     - 8
     - eight single units, the unit of the core's resistors
   * - res_w141_l4_g3x4
     - 1.41 x 4.0
     - 12
     - four groups of three, every inner node tapped
   * - res_w069_l055_s31
     - 0.69 x 0.55
     - 31
     - one string, all 30 inner nodes tapped, the output divider's string (first cut)

Every segment of an array has the same length unless ``lengths`` gives one length for each series group, in the order of ``groups``. ``length`` must then be the longest entry. The dummies take the length of their neighbours. All bodies start at the same bottom edge, so a shorter group has its top heads lower, and its top ports climb on met2 to the exits above the ring. The implants, the guard ring and the top exits follow the tallest segment. Every length is checked against the 0.51 µm minimum and the 0.005 µm grid, and the netlist gives each segment its own l.

resistor_ratio
~~~~~~~~~~~~~~

``benches/resistor.sp`` drives 2 µA from the supply through every group and prints, for every segment, its deviation from the mean of its array. The wiring resistance is extracted for these three cells (parasitics "rc"). Figures from ``signoff run signoff/primitives.toml``, in percent:

.. list-table::
   :header-rows: 1

   * - corner
     - res_w069_l5_u8
     - res_w141_l4_g3x4
     - res_w069_l055_s31
   * - tt, 27 °C
     - 0.000
     - -0.017 to 0.009
     - -0.008 to 0.085
   * - ss, -40 °C
     - 0.000
     - -0.015 to 0.008
     - -0.008 to 0.075
   * - ff, 125 °C
     - 0.000
     - -0.020 to 0.010
     - -0.009 to 0.101

The eight single units are wired identically, so their deviation is zero. The largest deviation is at the ends of the tapped string, where the group's end ports leave from a single head and not from a link. The limit is ±0.5 %. On the schematic (``signoff sim ... res --schematic``, tt) every deviation is within ±0.0022 %, which is the resistor card's voltage coefficient at the different segment voltages.

Absolute value
~~~~~~~~~~~~~~

The bench also prints the first unit of res_w069_l5_u8 (unit_ohm). The hand calculation uses the card's own equations, a sheet resistance of 2000 Ω/sq with an effective width w - 0.056 µm and length l - 0.0592 µm, and a head resistance of 188.2 Ω·µm / (w_eff + 1.41 µm) at each end. For w = 0.69 µm and l = 5.0 µm:

- body: 2000 x 4.9408 / 0.634 = 15586 Ω;
- heads: 2 x 188.2 / 2.044 = 184 Ω;
- total 15770 Ω.

.. list-table::
   :header-rows: 1

   * - corner
     - hand (Ω)
     - extracted, unit_ohm (Ω)
   * - tt (2000 Ω/sq, heads x 1.0)
     - 15770
     - 15777
   * - ss (2300 Ω/sq, heads x 1.125)
     - 18131
     - 18132
   * - ff (1700 Ω/sq, heads x 0.875)
     - 13409
     - 13388

The schematic gives 15770 Ω at tt, so the extracted wiring adds 7 Ω. At ff the card also narrows the poly by its polycd parameter, which the hand figure leaves out. Note that ss and ff are the signoff corners with res high and res low, and that the card gives no temperature dependence here, which the study of the resistor TC will address.

Bandgap resistors
~~~~~~~~~~~~~~~~~

The bandgap's DC solutions converged badly on long chains of segments, because every link adds an inner node. R3, Ra, Rb, R4 and each group of the TC stack are therefore one segment whose length gives the value: n units are one 5.73 µm segment whose length gives n x R_unit by the card's body and head terms (``analysis.segment_length``), rounded to the nearest 0.005 µm. The first core's unit was 747.0 Ω of an older form of the card in ``analysis.py``; the card of ``libs.tech/combined`` that the benches load gives 709 Ω for its 1.92 µm, and every one of its segments 1 % (5.73 µm wide) to 29 % (0.35 µm wide, R_F) above the old form, because the old form had neither the width loss of 0.056 µm nor the narrowing below 0.69 µm. ``analysis.py`` now follows the installed card, and ``tests/test_analysis.py`` holds it within 0.05 % of ngspice on five segments (``tests/cases/res_card.sp``). The core at 4 µA a leg keeps the unit counts at 373.5 Ω a unit (5.73 x 0.97 µm). The values below are ``analysis.segment_resistance`` at tt for each segment, which is the card's value at low voltage. The areas are CELL.area_um2 of ``signoff run signoff/primitives.toml``: for the first core's sets at 6ccfe77, in which the six cells passed DRC (the kit's KLayout deck and Magic), LVS and PEX, and for the new sets in the CI run of commit 3c8932b, in which they passed the same checks.

.. list-table::
   :header-rows: 1

   * - cell
     - width (µm)
     - lengths (µm)
     - value at tt (kΩ)
     - use
     - area (µm²)
   * - res_w573_r3
     - 5.73
     - 76.825
     - 27.11
     - R3, 36 units
     - 1803.0
   * - res_w573_rab
     - 5.73
     - 307.965, 307.965
     - 108.59 each
     - Ra and Rb, 144 units each
     - 8685.3
   * - res_w573_r4
     - 5.73
     - 158.15
     - 55.78
     - R4, 74 units
     - 3531.9
   * - res_w573_rtemp
     - 5.73
     - 136.75, 68.265, 34.02, 16.9, 8.34, 4.06, 1.92
     - 48.23, 24.09, 12.02, 5.989, 2.972, 1.463, 0.709
     - one TC stack, 64 to 1 units, the largest at A0 (emitter end)
     - 8487.0
   * - res_w069_ends
     - 0.69
     - 36.205, 168.775
     - 114.21, 532.41
     - top and bottom ends of the tap string
     - 1295.6
   * - res_w035_rf
     - 0.35
     - 874.9 (two segments in series)
     - 6453 each, 12.91 MΩ in all
     - R_F of the first core, 10 MΩ by the old form
     - 5268.6
   * - res_w573_r3_4u
     - 5.73
     - 38.055
     - 13.45
     - R3, 36 units of 373.5 Ω
     - 978.7
   * - res_w573_rab_4u
     - 5.73
     - 152.495, 152.495
     - 53.78 each
     - Ra and Rb, 144 units each
     - 4411.5
   * - res_w573_r4_4u
     - 5.73
     - 93.155
     - 32.87
     - R4, 88 units
     - 2150.1
   * - res_w573_rtemp_4u
     - 5.73
     - 67.725, 33.815, 16.865, 8.385, 4.145, 2.03, 0.97
     - 23.90, 11.95, 5.977, 2.988, 1.493, 0.748, 0.374
     - one TC stack, 64 to 1 units, the largest at A0
     - 4439.3
   * - res_w069_ends_4u
     - 0.69
     - 31.145, 137.74
     - 98.25, 434.51
     - top and bottom ends of the tap string for 2.25 µA
     - 1068.1
   * - res_w035_rf40
     - 0.35
     - 677.91 (eight segments in series)
     - 5000.0 each, 40.00 MΩ in all
     - R_F
     - 7588.7

Shielded route
--------------

The shielded route draws the signal SIG along a Manhattan path on met1, met2 or met3. A grounded side wire runs beside it on each side on the same layer, around every bend, and grounded plates cover the signal and both side wires on the layer below and the layer above (li1 and met2 for a met1 route). The side wires join both plates through cut arrays, so the shield is one net, VSS. The side wires and plates end flush with the signal's two ends, where SIG is labelled. The default side wire is the narrowest one that holds both cut rows, and the spacing switches to the wide-metal rule once the signal or a side wire reaches 3 µm.

.. list-table::
   :header-rows: 1

   * - cell
     - layer
     - path
     - signal width (µm)
   * - shield_m1_l
     - met1
     - L, 20 + 15 µm
     - 0.14
   * - shield_m2_u
     - met2
     - U, 20 + 12 + 20 µm
     - 0.14
   * - shield_m3_w320
     - met3
     - three legs, 45 + 40 + 35 µm
     - 3.2

Own layout check
----------------

``make check-layout`` runs ``gwaith_cells/checks/layout.py`` on every built cell whose generator wrote a ``NAME.check.json``: the three PNP arrays (guard-ring item) and the three shielded routes (shield item). It builds the nets from the GDS through the stack from tap and diffusion to met4 and names them by their labels. It prints one line per item and exits 0 when all pass, 1 when an item fails and 2 on an input it cannot read.

- Shield item. Every edge of the signal on its layer longer than the signal width must face ground metal of the same layer within ``reach``, with no stretch longer than ``max_gap`` without it, and ground counts only where it is the nearest metal in front of the edge. Every plate layer must carry ground metal over the whole signal. The routes set ``reach`` to the spacing times √2, because the inner corner of a bend lies that far from the side wire.
- Guard-ring item. Every PNPID shape must lie wholly inside the hole of a closed p-tap ring (tap and psdm) that is on the ground net.

On the built cells of ``make check-layout``:

.. list-table::
   :header-rows: 1

   * - cell
     - result
   * - pnp_e340, pnp_e340_b100, pnp_e340_wide
     - PASS guard, 9 PNPs inside a closed p-tap ring on VSS
   * - shield_m1_l, shield_m2_u
     - PASS shield, both sides within 0.205 µm, longest gap 0.00 µm
   * - shield_m3_w320
     - PASS shield, both sides within 0.575 µm, longest gap 0.00 µm

``tests/test_layout_check.py`` draws its own small layouts, including a gap of 0.49 and 0.51 µm against ``max_gap`` = 0.5 µm and side wires 0.60 and 0.61 µm away against ``reach`` = 0.6 µm, and the expected figures follow from the drawn geometry. The two faults of ``signoff/primitives.toml`` plant a PNP array without its collector ring (tests/faults/pnp_no_guard_ring.patch) and a route with one side wire (tests/faults/shield_one_side.patch), and both turn the passing check into a failing one in ``signoff run``.

Guard rings
-----------

The p-tap ring and the n-well ring are drawn from their opening and ring width. Every conducting layer of a ring is one closed polygon with one hole, contacted along all four sides, which ``tests/test_rings.py`` checks on every parameter set. The n-well ring's tap is the ring width less twice difftap.10, so the narrowest n-well ring is nwell.1 (0.84 µm).

signoff's analog lvs refuses a schematic that holds no device, and a guard ring or a shielded route has none. The six ring cells and the three routes therefore stand in ``signoff/pending`` with a reason that starts with 'tool:'. In their place ``make wires`` runs ``signoff extract`` on them, which matches their ports in Magic and netgen, beside the geometry tests of tests/test_rings.py and tests/test_shield.py. DRC and PEX of the rings pass in ``signoff run``.

MOS mirrors
-----------

Device geometry
~~~~~~~~~~~~~~~

``gwaith_cells/mos.py`` draws nfet_01v8 and pfet_01v8, and with the lvt option nfet_01v8_lvt and pfet_01v8_lvt, from the rule values in ``gwaith_cells/tech.py``. The element of a row is two fingers with a shared drain, S g D g S; neighbouring elements share their outer sources, so a row is one diffusion strip. Each source and drain carries a licon column and an li1 strip, and met1 over mcon where it is wired. Gates are joined in poly above the row and contacted once at its end. A p-tap ring (nfet) or an n-tap ring in the n-well (pfet) on the mirror's rail encloses the row; the lvt forms add the lvtn layer over the row. ``mos.check_size`` refuses W below 0.42 µm, L below 0.15 µm (0.35 µm for pfet_01v8_lvt) and sizes off the 0.005 µm grid.

Probe. Before any mirror was drawn, one element of each of the four device kinds was drawn alone with its ring and run through ``signoff extract``, in the earlier try whose commits stand on main. Each extracted to the kit's model (``sky130_fd_pr__nfet_01v8``, ``_nfet_01v8_lvt``, ``_pfet_01v8``, ``_pfet_01v8_lvt``) with the drawn w and l and with ad, as, pd and ps, and each was clean in DRC. The row draws two fingers an element and has no one-finger form, so the probe element had two fingers rather than one. The probe cells were built under build/probe and are not kept.

Mirror generator
~~~~~~~~~~~~~~~~

``gwaith_cells/mirror.py`` places the input A and the outputs B, C, ... in one row. A unit of ratio r has r x fingers / 2 elements. ``mirror.place`` spreads each unit's half evenly over the left half of the row and mirrors it onto the right, so that each unit's centroid is the middle of the row; a unit with an odd count puts one element in the middle, and two such units share the middle pair, half a pitch either side. Three or more odd counts are refused (use more fingers a unit), as is a row of more than 48 elements with its dummies. Each end of the row holds the given number of dummy elements with gate, source and drain on the rail. Sources join a met1 rail below the row, each unit's drains join its own met1 track above the row, and the input's track is tied to the gate bus. Pins are IN, OUT1 to OUTn and the rail (VSS or VDD).

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - W / L (µm)
     - fingers a unit
     - ratio
     - dummies an end
     - row, dummies shown as d
   * - nmir_w2l1_1x1
     - nfet_01v8
     - 2 / 1
     - 4
     - 1:1
     - 1
     - d A B B A d
   * - nmir_w2l2_1x4
     - nfet_01v8
     - 2 / 2
     - 2
     - 1:4
     - 1
     - d B B A B B d
   * - nmir_lvt_w1l05_1x2
     - nfet_01v8_lvt
     - 1 / 0.5
     - 2
     - 1:2
     - 2
     - d d B A B d d
   * - nmir_w2l8_1x4
     - nfet_01v8
     - 2 / 8
     - 4
     - 1:4
     - 1
     - d B B A B B B B A B B d
   * - pmir_w2l2_1x1x1x1x1
     - pfet_01v8
     - 2 / 2
     - 4
     - 1:1:1:1:1
     - 1
     - d A B C D E E D C B A d
   * - pmir_w4l1_1x1
     - pfet_01v8
     - 4 / 1
     - 2
     - 1:1
     - 1
     - d A B d
   * - pmir_w2l1_1x2
     - pfet_01v8
     - 2 / 1
     - 4
     - 1:2
     - 1
     - d B A B B A B d
   * - pmir_lvt_w20l20s2_1x1
     - pfet_01v8_lvt
     - 20 / 20, two in series
     - 10
     - 1:1
     - 1
     - d A B A B A B B A B A B d

pmir_w4l1_1x1 has two odd counts, so A and B share the middle pair and their centroids lie one pitch apart; the other rows are mirror images of themselves. ``tests/test_mirror.py`` checks the patterns of eleven ratio lists, the refusals and the drawn gate sizes.

Stacked fingers
~~~~~~~~~~~~~~~

The mirror load of A1 needs an effective length of 40 µm, twice the longest pfet_01v8_lvt model bin, and an inner node of the output unit where the compensation capacitor injects its current (split-length indirect compensation). With ``stack = 2`` every finger is therefore two devices of length l in series on the same gate, and the element becomes S g M g D g M g S with four gates. The bottom device runs from the rail to the inner diffusion M and the top device from M to the unit's drain. Each M carries a licon column and an li1 strip like a source or drain, and the M of one unit go up on met1 to a met2 track of their own above the drain tracks. Dummies are stacked the same way with every terminal on the rail. The default ``stack = 1`` leaves the earlier cells as they were. Against a build at commit cc051da the XOR of every layer of the 30 earlier cells is empty, and their netlists and pin tables are the same byte for byte. Any other stack is refused, and the limit of 48 still counts elements, not gates.

The ports of a stacked mirror, in the order of the ``.subckt`` line:

.. list-table::
   :header-rows: 1

   * - port
     - connection
   * - IN
     - input drain and the gates of every unit
   * - OUT1 to OUTn
     - output drains
   * - MIN
     - inner node of the input unit
   * - MOUT1 to MOUTn
     - inner node of each output unit, where a compensation capacitor can be joined
   * - VDD or VSS
     - rail and body

The netlist has one line a device, the bottom device of each finger first. pmir_lvt_w20l20s2_1x1 is the first stacked cell, A1's load. It has 10 fingers of 2 x 20 / 20 µm a unit (8000 µm² of gate) and 48 devices with its dummies. Its drawn size, the bounding box of the GDS, is 977.0 x 27.48 µm, because all 48 gates of 20 µm lie in one row, and that shape will not suit the bandgap's floorplan: a form in several rows is needed before layout. CELL.area_um2 is 26848 µm² and its wiring 3.99 pF in ``signoff run signoff/primitives.toml`` at commit bec557e, in which DRC (KLayout deck and Magic), LVS and PEX passed for the cell. The first form, with 8 fingers a unit, was 814.76 x 27.48 µm (22390 µm², commit 12af3ff); the fingers went to 10 for A1's offset.

``tests/test_mirror.py`` checks the series connection through M and the body on the rail, that the M of each unit is one net carrying its pin, that the drawn gate area doubles with ``stack = 2``, the refusals of stack 0, 3 and non-integers, and the netlist and pin table of pmir_w4l1_1x1 against the copies in tests/cases written before the change.

mirror_ratio
~~~~~~~~~~~~

``benches/mirror.sp`` drives 2 µA into each input (2.5 µA into that of pmir_lvt_w20l20s2_1x1 and 1 µA into that of nmir_w2l8_1x4) and holds every output at the input's voltage with a voltage-controlled source, then prints ``ratio_error_pct = 100 (I_out / (ratio x I_in) - 1)`` for each of the eleven outputs. The inner nodes of the stacked cell are left open. In ``signoff run signoff/primitives.toml`` at commit bec557e all 33 values at tt, ss and ff lie between -0.088 % and +0.128 % (worst 0.1275 % at ss), against the limit of ±1 %. pmir_lvt_w20l20s2_1x1 gives -0.030 % at tt, -0.038 % at ss and -0.025 % at ff, and nmir_w2l8_1x4 gives +0.007, +0.008 and +0.006 %.

At tt, from ``signoff sim signoff/primitives.toml mirror --corner tt`` (extracted) and the same with ``--schematic``:

.. list-table::
   :header-rows: 1

   * - output
     - extracted (%)
     - schematic (%)
   * - nmir_w2l1_1x1 OUT1
     - -0.032
     - within 4e-10
   * - nmir_w2l2_1x4 OUT1
     - +0.030
     - within 4e-10
   * - nmir_lvt_w1l05_1x2 OUT1
     - +0.113
     - within 4e-10
   * - pmir_w2l2_1x1x1x1x1 OUT1 to OUT4
     - -0.067, -0.071, -0.073, -0.075
     - within 4e-10
   * - pmir_w4l1_1x1 OUT1
     - +0.005
     - within 4e-10
   * - pmir_w2l1_1x2 OUT1
     - +0.036
     - within 4e-10

Hand estimate from the drawn widths, for nmir_w2l2_1x4: the input has two fingers of 2 µm and the output eight, so ΣW_out / ΣW_in = 16 / 4 = 4.000 with equal L, and with the drain voltages equal the ratio error is 0. The schematic agrees to 4e-10 %. The extracted residue is the resistance of the wiring: at gm / I of about 20 /V, 0.1 % needs a source or gate difference of only 50 µV, and the source rail carries up to 10 µA over a few hundred milliohms a square of met1 and its contacts. It therefore grows with the output current and with the distance along the rail, as the four outputs of the pfet mirror show.

Mismatch
~~~~~~~~

The stretch row mirror_mismatch reads ``benches/mirror_mc.sp``, which holds pmir_w2l2_1x1x1x1x1 (the shape of the bias block's output mirror) on the mirror bench's 2 µA with every output at the input's drain voltage and prints the error of OUT1 once a sample. ``signoff run signoff/primitives.toml`` gives 8.29 % at 3σ about the mean over the 40 tt samples, against the stretch row's ±3 %, so the row is missed. The σ of the same 40 samples is 2.74 % (``signoff sim signoff/primitives.toml mirror_mc --corner tt --samples 40``).

The kit gives pfet_01v8 a threshold mismatch of 5.856 mV·µm / √(WL) a device and no other mismatch term. One unit is four fingers of 2 x 2 µm, so σ(ΔV_T) between two units is √2 x 5.856 / √16 = 2.07 mV. At the operating point of the bench the input device runs at gm / I = 13.0 /V (tt, schematic, ``@m...[gm]`` over ``[id]`` of one finger), so the Pelgrom estimate of the ratio error is 13.0 x 2.07 mV = 2.70 % σ. The bench's 2.74 % lies 1.5 % above it.

An earlier run of ``signoff run signoff/primitives.toml``, at commit 794a96f and before the mismatch benches existed, read the spread of every mirror output from the per-sample logs of the mirror bench at tt (σ in %): nmir_w2l1_1x1 4.19, nmir_w2l2_1x4 2.42, nmir_lvt_w1l05_1x2 11.8, the four outputs of pmir_w2l2_1x1x1x1x1 3.0 to 3.4, pmir_w4l1_1x1 4.28 and pmir_w2l1_1x2 3.86. These cells have 1 to 16 µm² of gate a unit and run at 2 µA with little overdrive. The bias block's mirror needs several hundred µm² a unit and more overdrive to meet its rows of 2 % at 3σ, and the five-output cell fixes only its shape.

Dummy-short fault
~~~~~~~~~~~~~~~~~

``tests/faults/mirror_dummy_drain.patch`` leaves the drain of each mirror's last dummy off the rail and joins it to OUT1. ``signoff run`` applies it to a copy, runs ``make cells`` and expects ``lvs:nmir_w2l1_1x1`` to fail. It does: after parallel devices are merged the layout holds three nfet against the schematic's two, because the dummy is no longer shorted and so is no longer dropped, and OUT1 gains its drain. The faults item passes 3 of 3.

ABBA pairs
----------

``gwaith_cells/pair.py`` draws a matched pair A, B in an even number of rows of two-finger elements. Rows alternate A B A B and B A B A, so the two centroids coincide in both directions, and every row end holds a dummy. Two rows form a row pair around a gate gap. In the gap a poly bus joins the A gates of both rows, and each B element and each dummy ends in a contacted poly head. The B heads join on met1, and each dummy's head joins its own drain in li1, so a dummy has gate, drain and source on S. Sources and drains leave each row on met1 to three met2 tracks on its outer side (S, DA, DB), and met1 columns beyond the rows join the tracks of every row. Between row pairs a tap strip meets the guard ring, so that no diffusion lies further than LU.2 from a tap. The guard ring is a p-tap ring on VSS for an nfet pair and an n-tap ring in the pair's n-well on NW for a pfet pair.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - W / L (µm)
     - fingers a device
     - rows
     - gate a device (µm²)
     - use
   * - npair_w10l5_f60
     - nfet_01v8
     - 10 / 5
     - 60
     - 6
     - 3000
     - A1 input pair, first cut
   * - ppair_lvt_w4l1_f8
     - pfet_01v8_lvt
     - 4 / 1
     - 8
     - 2
     - 32
     - steering pairs
   * - npair_w1l05_f4
     - nfet_01v8
     - 1 / 0.5
     - 4
     - 2
     - 2
     - small standard pair
   * - ppair_lvt_w4l4_f4
     - pfet_01v8_lvt
     - 4 / 4
     - 4
     - 2
     - 64
     - A1's output device, both halves in parallel

Pins are DA, DB, GA, GB, S and the body (VSS or NW).

pair_offset
~~~~~~~~~~~

``benches/pair.sp`` runs A diode-connected on 1 µA, holds B's drain at A's drain through a unity copy and puts B's gate at A's gate plus an offset source. A secant search in the control block sets each offset so that B also carries 1 µA, and the run is voided by an ngspice error unless the remaining current error is below 1e-11 A. The bench prints ``offset_mv`` once for each pair. A first version closed the loop with a gain of 1e5 on B's gate; its operating point at ss needed ngspice's transient fallback, and the search replaced it.

In ``signoff run signoff/primitives.toml`` at commit bec557e the twelve offsets at tt, ss and ff lie between -2.4e-5 and +3.2e-6 mV, against the limit of ±0.5 mV; ppair_lvt_w4l4_f4, added for A1's output device, gives -1.6e-6 to -5.1e-6 mV. With ``--schematic`` at tt the first three offsets are below 2e-7 mV, so the extracted residue is the wiring. As a second measurement at ss, a DC sweep of a common offset from -40 to +40 mV in 20 µV steps with ``meas ... when`` gave 6.46e-7, -3.357e-6 and 2.649e-6 mV, against 6.42e-7, -3.357e-6 and 2.644e-6 mV from the search. The sweep took four minutes a run and the search nine seconds, which is why the bench keeps the search.

A pair whose search has not converged, with a current error above 1e-11 A, is printed as an offset of 1000 mV, so pair_offset fails on that pair instead of losing the whole run. The [[fault]] pair_search_never_steps (tests/faults/pair_search_never_steps.patch) stops the search before its first step. Every offset then stays at its first guess of 1 mV, outside the row's ±0.5 mV, the convergence test prints 1000 mV for all three pairs, and ``signoff run signoff/primitives.toml`` reports the fault as caught by spec:pair_offset.

The stretch row pair_mismatch reads ``benches/pair_mc.sp``, the same search on npair_w10l5_f60 alone at 1 µA a side, which prints its offset once a sample. ``signoff run signoff/primitives.toml`` gives 0.228 mV at 3σ about the mean over the 40 tt samples, within the row's ±5 mV. The σ of the same samples is 0.0736 mV (``signoff sim signoff/primitives.toml pair_mc --corner tt --samples 40``), and every search converged.

The kit gives nfet_01v8 a threshold mismatch of 3.356 mV·µm / √(WL) a device, times a size factor of 0.994 at 10 x 5 µm. Each of the 60 fingers of a device draws its own threshold, so σ(V_T) of one device is 3.356 x 0.994 / √(50 x 60) = 0.0609 mV and the Pelgrom estimate of the offset is √2 x 0.0609 = 0.0862 mV σ. The bench's 0.0736 mV is 15 % below it. With 40 samples the σ itself is known to about ±11 % (one standard error), so the two agree well inside a factor of two.

Before these benches the pair bench's 40 samples at tt (``signoff run signoff/primitives.toml`` at commit 794a96f) gave σ = 2.35 mV for ppair_lvt_w4l1_f8 (32 µm² a device) and 4.99 mV for npair_w1l05_f4 (2 µm²). The lvt steering pair's offset shifts the crossing temperatures of Eq. 4, and the bandgap design will size that pair from the shift.

Isolated nfet switch
--------------------

``gwaith_cells/switch.py`` draws an nfet_01v8 or nfet_01v8_lvt row in a p-well over deep n-well. The gate is one poly bus above the row, the sources join a bus below the row and the drains a bus above the gate, and both buses are strapped on met2 with a via row along their length. A p-tap ring around the row is the body (BODY). An nwell ring astride the deep n-well edge, 1.03 µm inside it (nwell.6) and 0.4 µm beyond it, carries an n-tap ring that is the deep n-well's own pin (DNW). Nothing in the cell ties either well to a supply, so the body can sit on the lower terminal of its segment and the deep n-well on any node above it.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - W / L (µm)
     - fingers
     - total width (µm)
   * - nsw_w2_f2
     - nfet_01v8
     - 2 / 0.15
     - 2
     - 4
   * - nsw_lvt_w5_f4
     - nfet_01v8_lvt
     - 5 / 0.15
     - 4
     - 20
   * - nsw_lvt_w20_f100
     - nfet_01v8_lvt
     - 20 / 0.15
     - 100
     - 2000

On-resistance
~~~~~~~~~~~~~

``benches/switch.sp`` holds 1 mV across each switch with its body on its source, the gate at 1.62 V and the deep n-well at 1.2 V, and prints ``ron_ohm`` for the source at 0.5 V and at 1.0 V. No row of the specification reads it, so it is run with ``signoff sim signoff/primitives.toml switch --corner CORNER`` on the extracted cells. The stack sits near 1.0 V at -40 °C and near 0.5 V at 125 °C, so ss (-40 °C) at 1.0 V and ff (125 °C) at 0.5 V are the two ends that the trim will see.

.. list-table::
   :header-rows: 1

   * - cell
     - ss -40 °C, 0.5 V (Ω)
     - ss -40 °C, 1.0 V (Ω)
     - ff 125 °C, 0.5 V (Ω)
     - ff 125 °C, 1.0 V (Ω)
     - tt 27 °C, 0.5 V / 1.0 V (Ω)
   * - nsw_w2_f2
     - 492
     - 340000
     - 514
     - 8070
     - 494 / 33600
   * - nsw_lvt_w5_f4
     - 85.1
     - 8370
     - 98.3
     - 538
     - 90.0 / 1291
   * - nsw_lvt_w20_f100
     - 4.68
     - 84.1
     - 5.02
     - 10.1
     - 4.80 / 17.5

With its source at 1.0 V a switch gated from 1.62 V has only about 0.04 V of overdrive at tt (the threshold at the operating point is 0.578 V for one 20 µm finger), so the on-resistance rises by two orders of magnitude from 0.5 to 1.0 V and by another factor of five to ten at ss, -40 °C. The widest cell was therefore sized for the worst end: 2000 µm of nfet_01v8_lvt keeps 84 Ω at ss, -40 °C and 1.0 V, inside the plan's first cut of 100 Ω for a stack. Whether each of the seven switches of a stack needs this width, or the gate needs more than VDD, is for the bandgap design to decide; 2000 µm a switch would put 28 mm of switch width into the fourteen switches of the two stacks.

Comparison at tt, 0.5 V, for nsw_lvt_w20_f100:

- the schematic netlist gives 0.642 Ω, and one 20 µm finger alone in ngspice gives 64.15 Ω, which is 0.6415 Ω for 100 in parallel;
- the square law with the card's u0 = 0.0142 m²/Vs, toxe = 4.148 nm and the operating-point threshold of 0.578 V gives 1/(118 µA/V² x 133 x 0.542 V) = 117 Ω a finger, 1.17 Ω for the cell, within a factor of two of the simulation because the card's mobility model is not the square law's;
- the extracted cell gives 4.80 Ω, so 4.2 Ω is wiring. The buses are 0.6 µm wide and 43 µm long on met1 and met2 in parallel, about 4.5 Ω end to end each, and since both leave the cell on the same side, the fingers near that side carry most of the current.

Transmission gate
~~~~~~~~~~~~~~~~~

``transmission_gate`` in ``gwaith_cells/switch.py`` adds a pfet_01v8 or pfet_01v8_lvt row to the isolated nfet switch. It is a generator of its own (key ``transmission_gate``) that shares the switch's drawing code, and the three nfet switch cells are drawn exactly as before. The pfet row is placed to the right of the nfet row at the same height. The deep n-well is grown under both rows, and the n-well is the deep n-well grown by 0.4 µm (nwell.5a) less the p-well, which stays 1.03 µm (nwell.6) inside the deep n-well edge on its left, top and bottom. The pfet diffusion starts 0.5 µm from the p-well edge, because its implant must keep psd.1 from the implant of the p-tap ring. The n-tap ring runs around both rows in the n-well and is the DNW pin, so the pfet body is DNW. Every pfet diffusion lies within 5.27 µm of that ring, against 15 µm for LU.3.

Both rows keep the switch's wiring: sources on a met1 bus below the row and drains on a met1 bus above the gate bus. One met2 strap for S and one for D run across both rows to the right edge, with a via row along each row's met1 bus. The nfet gate contact and G are on the left, and the pfet gate contact and GB on the right, next to S and D. When the two rows differ in width, both gate buses are placed above the wider row. The generator refuses an odd pfet finger count, a pfet narrower than 0.42 µm and a pfet_01v8_lvt shorter than 0.35 µm.

The ports, in the order of the ``.subckt`` line:

.. list-table::
   :header-rows: 1

   * - port
     - connection
   * - D
     - drains of both rows, upper terminal
   * - S
     - sources of both rows, lower terminal
   * - G
     - nfet gate, on when high
   * - GB
     - pfet gate, on when low
   * - BODY
     - p-well, through the p-tap ring
   * - DNW
     - deep n-well, its n-well and the pfet body, through the n-tap ring

The drawn size is the bounding box of the GDS, read with KLayout from ``build/cells``. The area is CELL.area_um2 from ``signoff run signoff/primitives.toml`` in the CI run of commit 2b1d55e, in which DRC (KLayout deck and Magic), LVS and PEX passed for all three cells. That run ended SIGNOFF OPEN on the lvs rows of the rings and routes that ``signoff/pending`` lists. The first drawing, with 5 µm fingers (10 nfet and 40 or 48 pfet fingers), measured 39.50 x 13.04 µm and 44.54 x 13.04 µm for the large gates and 13.38 x 9.54 µm for the small one at commit 8ff22fc.

.. list-table::
   :header-rows: 1

   * - cell
     - nfet_01v8_lvt W / L (µm) x fingers
     - pfet_01v8_lvt W / L (µm) x fingers
     - drawn size (µm)
     - area (µm²)
     - use
   * - tg_lvt_n50_p200
     - 25 / 0.15 x 2
     - 25 / 0.35 x 8
     - 15.90 x 33.04
     - 525.34
     - largest bit of the TC stack
   * - tg_lvt_n50_p240
     - 25 / 0.15 x 2
     - 30 / 0.35 x 8
     - 15.90 x 38.04
     - 604.84
     - smallest bit, at the top of the TC stack
   * - tg_lvt_n2_p6
     - 1 / 0.15 x 2
     - 3 / 0.35 x 2
     - 12.12 x 11.04
     - 133.8
     - tap tree and R_F bypass
   * - tg_lvt_n100_p400
     - 25 / 0.15 x 4
     - 25 / 0.35 x 16
     - 21.80 x 33.04
     - 720.27
     - largest bit of the TC stack of the core at 4 µA a leg
   * - tg_lvt_n100_p480
     - 25 / 0.15 x 4
     - 30 / 0.35 x 16
     - 21.80 x 38.04
     - 829.27
     - smallest bit of that stack

Gate bench
~~~~~~~~~~

``benches/tgate.sp`` holds each gate on with G at the supply and GB at ground, 1 mV across it, its p-well on the lower terminal and its n-well on the upper one. It prints ``ron_ohm`` with both ends at 1.0 V and at 0.5 V, and ``leak_na``, the current into D of the largest and the smallest gate when off with 0.13 V across (the drop of the 64-unit segment at 125 °C). The stack part puts seven gates in series on the emitter of Q2, as at code 0 where every segment is bypassed. Stack n is the first core's: one PNP unit fed with I_PTAT = 2 µA x T / 300.15 K, six tg_lvt_n50_p200 for bits 6 to 1 and tg_lvt_n50_p240 for bit 0 at the top. Stack w is the core's at 4 µA a leg: the centre units of nine arrays fed with 4 µA x T / 300.15 K, six tg_lvt_n100_p400 and tg_lvt_n100_p480. It sets the temperature to -40, 27 and 125 °C and the supply and the gate level to 1.62 and 1.98 V, and prints for each stack (suffix ``_n`` or ``_w``):

- ``stack_temp_mv``, the span over the three temperatures of the drop across the stack less its 27 °C value scaled by absolute temperature, which is the part that the trim at 27 °C cannot remove (the larger of the two supplies);
- ``stack_supply_mv``, the largest change of the drop from 1.62 to 1.98 V at any of the three temperatures.

No row reads the bench, so it runs with ``signoff sim signoff/primitives.toml tgate --corner ss,tt,ff`` on the extracted cells. The two corners that the trim sees at the ends of the range are ss at -40 °C and 1.62 V with the stack near 1.0 V, and ff at 125 °C and 1.98 V with the stack near 0.5 V.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -40 °C, 1.62 V
     - tt, 27 °C, 1.8 V
     - ff, 125 °C, 1.98 V
     - budget
   * - tg_lvt_n50_p200 on, ends at 1.0 V (Ω)
     - 62.3
     - 34.7
     - 28.5
     -
   * - tg_lvt_n50_p240 on, ends at 1.0 V (Ω)
     - 57.4
     - 33.6
     - 28.1
     -
   * - tg_lvt_n2_p6 on, ends at 1.0 V (Ω)
     - 2161
     - 1047
     - 675
     - 2000 (sizing sheet, ss)
   * - tg_lvt_n50_p200 on, ends at 0.5 V (Ω)
     - 39.3
     - 33.4
     - 30.4
     -
   * - tg_lvt_n50_p240 on, ends at 0.5 V (Ω)
     - 41.9
     - 34.9
     - 31.1
     -
   * - tg_lvt_n2_p6 on, ends at 0.5 V (Ω)
     - 832
     - 628
     - 558
     -
   * - tg_lvt_n50_p200 off, leakage (nA)
     - 0.0013
     - 0.0013
     - 0.215
     -
   * - tg_lvt_n2_p6 off, leakage (nA)
     - 0.0005
     - 0.0005
     - 0.018
     -
   * - stack_temp_mv_n
     - 0.125
     - 0.110
     - 0.106
     - 0.2
   * - stack_supply_mv_n
     - 0.299
     - 0.166
     - 0.105
     - 0.4
   * - stack_temp_mv_w
     - 0.120
     - 0.124
     - 0.120
     - 0.2
   * - stack_supply_mv_w
     - 0.244
     - 0.135
     - 0.093
     - 0.4

The figures are from ``signoff sim signoff/primitives.toml tgate --corner ss,tt,ff`` on the cells as drawn now, with 25 µm fingers (two nfet fingers and eight pfet fingers of 25 or 30 µm for the large gates, two and two for the small one); the first drawing, with 5 µm fingers, gave 0.187 and 0.334 mV for the stack at ss. The stack meets both budgets of finding R4 at every corner, with the least margin at ss (38 % over temperature, 25 % over supply). The gates of twice the width carry twice the current with the same drop, so stack w keeps the budgets with 38 % over temperature (tt) and 39 % over supply (ss) to spare; the last two rows are from the same command after the wide gates were added. The small gate is 8 % above the 2 kΩ that the sizing sheet takes for the tap tree at ss, -40 °C and 1.0 V, where only its pfet conducts.

Hand check at ss. The bench prints the drop across the stack at 1.62 V as 0.62292, 0.65939 and 0.86025 mV at -40, 27 and 125 °C. Scaled from 27 °C by absolute temperature the PTAT drops would be 0.65939 x 233.15 / 300.15 = 0.51219 mV and 0.65939 x 398.15 / 300.15 = 0.87468 mV, so the residues are +0.11073 and -0.01443 mV and their span with the zero at 27 °C is 0.12516 mV, which is the bench's figure. The drop at 27 °C is 329.7 Ω for seven gates at 2 µA, 47.1 Ω a gate, between the single gate's 39.3 Ω at 0.5 V and 62.3 Ω at 1.0 V for the emitter's 0.70 V. The first probe of the plan gave 29 to 35 µV a gate over temperature and 52 to 61 µV over supply for one such gate without wiring, 0.20 to 0.25 mV and 0.36 to 0.43 mV for seven, 1.6 to 2 and 1.2 to 1.4 times the bench's 0.125 and 0.299 mV with the wider fingers.

A note for benches: ``mult`` on the kit's MOS subcircuits only scales their mismatch and does not multiply the device in ngspice, so a wide device in a probe deck must be drawn as one wide device or as repeated instances.

MIM capacitor array
-------------------

``mim_array`` in ``gwaith_cells/mim.py`` draws a linear capacitor of sky130_fd_pr__cap_mim_m3_1 units for places where a MOS capacitor would not invert, such as the compensation capacitor of A1. The units stand in columns and rows. Each unit is a capm rectangle (GDS 89/44) w wide along x and l long along y, filled with via3 cuts that connect it to met4. One met3 rectangle lies under every unit and is the bottom plate BOT. One met4 rectangle covers every unit and every gap and joins the top plates into TOP. TOP leaves on a 1 µm met4 strip beyond the upper met3 edge, and BOT on a 1 µm met3 strip along the lower edge.

A first version drew a met4 strip over each column and joined the strips through the TOP strip. That left a notch as wide as the capm gap under the TOP strip, which Magic's full rules flagged as met4.5a (features within 0.4 µm of wide met4), so the plate now covers the gaps as well.

With that first version, a 10 x 20 µm and a 20 x 10 µm unit went through ``signoff extract`` under build/probe. Magic extracted each as one sky130_fd_pr__cap_mim_m3_1 with w along x and l along y, as its ``device csubcircuit ... *mimcap *m3 w=w l=l`` line in the tech file gives it, so the netlist writes one line a unit, ``XC<k> TOP BOT sky130_fd_pr__cap_mim_m3_1 w=<w> l=<l>``, with the top plate first as signoff's LVS expects.

The ports, in the order of the ``.subckt`` line:

.. list-table::
   :header-rows: 1

   * - port
     - connection
   * - TOP
     - top plates, met4
   * - BOT
     - bottom plate, met3

The geometry is drawn from these values in ``gwaith_cells/tech.py``:

.. list-table::
   :header-rows: 1

   * - rule
     - value (µm)
     - use
   * - capm.1
     - 1.0
     - shortest unit side; the generator refuses a narrower unit
   * - capm.2a
     - 0.84
     - gap between units
   * - capm.3
     - 0.14
     - met3 beyond every capm
   * - capm.4
     - 0.14
     - capm beyond every via3 cut
   * - via3.1, via3.2
     - 0.2, 0.2
     - cut size and spacing
   * - capm.max
     - 30.0
     - longest unit side, the wmax and lmax of Magic's device generator in sky130A.tcl

Magic's generator also keeps w and l at 2 µm or more, while ours keeps capm.1 as its lower limit. Several rules are met by the drawing itself. The bottom plates are one met3 piece, so the 1.2 µm bottom-plate spacing of capm.2b does not apply. The cell holds no via2 (capm.8), no via3 outside a capm (capm.5) and no met3 that is not part of the bottom plate (capm.11, 0.5 µm in the KLayout deck and 1.34 µm in Magic). Every capm is a rectangle (capm.7). The kit gives no value for capm.6, the aspect-ratio rule. Only the older KLayout deck, sky130A.lydrc, codes it, and there as a capm wider than 40 µm in both directions, which the 30 µm limit excludes.

Capacitance
~~~~~~~~~~~

The kit's model grows both sides of a unit by sw_cap_mim_dw and multiplies by sw_cap_mim_ca, C = ca (w + dw)(l + dw). At tt, ca = 2 fF/µm² and dw = 0.15 µm, so one unit has an area term of 2 fF/µm², a perimeter term of ca dw / 2 = 0.15 fF for each µm of its perimeter 2 (w + l), and a corner term of ca dw² = 0.045 fF. The hand figures below are the sum of these terms over the units.

``benches/mim.sp`` holds each cell with BOT grounded, drives 1 V ac into TOP at 1 MHz and prints C = I / (2π f V). No row of the specification reads it, so ``signoff run`` does not run it. The figures are from ``signoff sim signoff/primitives.toml mim --corner tt --schematic`` (ngspice-45) at the commit named below, which agrees with the hand figures to the five digits printed.

The drawn size is the bounding box of the GDS. The area is CELL.area_um2 from ``signoff run signoff/primitives.toml`` at commit 9aa53b0, in which DRC (KLayout deck and Magic), LVS and PEX passed for all three cells. That run ended SIGNOFF OPEN on the lvs rows of the rings and routes that ``signoff/pending`` lists.

.. list-table::
   :header-rows: 1

   * - cell
     - units (w x l, µm)
     - drawn size (µm)
     - area (µm²)
     - hand formula, tt (fF)
     - ngspice, schematic, tt (fF)
   * - mim_w29_2x1
     - 2 of 29 x 29
     - 59.12 x 31.28
     - 1849.3
     - 3364 + 34.8 + 0.09 = 3398.89
     - 3398.9
   * - mim_w10_1x1
     - 1 of 10 x 10
     - 10.28 x 12.28
     - 126.24
     - 200 + 6.0 + 0.045 = 206.045
     - 206.04
   * - mim_w20_2x2
     - 4 of 20 x 20
     - 41.12 x 43.12
     - 1773.1
     - 3200 + 48 + 0.18 = 3248.18
     - 3248.2

The first set is A1's compensation capacitor. With ``--corner ss`` and ``--corner ff`` the same bench on the schematic gives 3814.5, 234.06 and 3656 fF at ss (cap high) and 3005.3, 179.96 and 2863.7 fF at ff (cap low), which is +12.2 % and -11.6 % about tt for the compensation set.

On the extracted netlists (``signoff sim signoff/primitives.toml mim --corner tt``) the bench gives 3554.8, 217.13 and 3399.0 fF. Magic adds 149.2, 9.5 and 144.6 fF between BOT and TOP and 6.7, 1.6 and 6.2 fF from TOP to the substrate. The BOT to TOP part is the met4 to met3 overlap capacitance of the extraction rules, about 0.09 fF/µm², counted over the capm area as well, although the capm lies between the two metals there. It is 4.4 to 4.6 % of the model's value, and we take the schematic value as the array's capacitance. BOT carries 29.5, 3.2 and 28.2 fF to the substrate, so it should go on the lower-impedance node of A1.

signoff's LVS compares the summed area of the parallel units. In probes under build/probe, a schematic with w = 9.5 for mim_w10_1x1 failed with "area=95 in the schematic and area=100 in the layout", and one with a unit of mim_w20_2x2 left out failed as well. A schematic of two 20 x 40 µm units passed against the four 20 x 20 µm units of mim_w20_2x2, because the perimeter is not compared, so the unit count is held by tests/test_mim.py instead. The two differ by 0.37 % in the model.

Inverter
--------

``inverter`` in ``gwaith_cells/logic.py`` draws the static inverters of the trim logic, one for each TC bit and one for each amplitude bit, which drive the gates of the transmission gates from the trim inputs at VDD levels. The nfet row (nfet_01v8, or nfet_01v8_lvt with ``lvt``) is placed at the bottom inside a p-tap ring on VSS. The pfet row (pfet_01v8, or pfet_01v8_lvt with ``pfet_lvt``) is placed above it inside an n-tap ring on VDD, and the n-well covers that ring and all it encloses. Both rows are ``mos.Row`` strips of two-finger elements that start at the same x, and the n-well edge is 0.13 µm (difftap.11) from the p-tap ring.

In each row the gate bus lies on the side that faces the other row and ends in a poly contact on the left. The drains join a met1 bus beyond the gate bus, so the two drain buses face each other across the rings, and the sources run on met1 straight into their own ring. On met2 a strap on the left joins the two gate contacts into A, and a strap on the right joins the two drain buses into Y. A and Y leave the cell between the rings, A at the left edge and Y at the right edge. Every diffusion lies within 2.25 µm of the tap of its own ring, against 15 µm for LU.2 and LU.3.

The generator refuses an odd finger count, W below 0.42 µm, L below 0.15 µm and a pfet_01v8_lvt shorter than 0.35 µm, and names the device in the message.

The ports, in the order of the ``.subckt`` line:

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - A
     - met2, left edge
     - input, both gates
   * - Y
     - met2, right edge
     - output, both drains
   * - VDD
     - met1, top of the n-tap ring
     - pfet sources and the n-well
   * - VSS
     - met1, bottom of the p-tap ring
     - nfet sources and the substrate

The drawn size is the bounding box of the GDS. The area is CELL.area_um2 from ``signoff run signoff/primitives.toml`` at commit 87da9bc, in which DRC (KLayout deck and Magic), LVS and PEX passed for all three cells. That run ended SIGNOFF OPEN on the lvs rows of the rings and routes that ``signoff/pending`` lists.

.. list-table::
   :header-rows: 1

   * - cell
     - nfet_01v8 W / L (µm) x fingers
     - pfet_01v8 W / L (µm) x fingers
     - drawn size (µm)
     - area (µm²)
     - use
   * - inv_n1_p2
     - 1 / 0.15 x 2
     - 1 / 0.15 x 4
     - 5.72 x 9.255
     - 52.939
     - trim bits
   * - inv_n2_p4
     - 2 / 0.15 x 2
     - 2 / 0.15 x 4
     - 5.72 x 11.255
     - 64.379
     - stronger drive
   * - inv_n1l1_p1l1
     - 1 / 1 x 2
     - 1 / 1 x 2
     - 6.56 x 9.255
     - 60.713
     - slow and weak, for delay chains

Inverter bench
~~~~~~~~~~~~~~

``benches/inverter.sp`` feeds the three cells from the supply and drives their inputs from one source. With A at 0 V and then at the supply it prints the output levels ``high_v`` and ``low_v``. A DC sweep of A from 0 V to the supply in 0.5 mV steps then gives ``switch_v``, the input at which Y equals A, found by ngspice's ``meas ... when``. No row reads the bench, so it runs with ``signoff sim signoff/primitives.toml inverter --corner ss,tt,ff`` on the extracted cells. The figures below are from that command at commit 87da9bc.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -40 °C, 1.62 V
     - tt, 27 °C, 1.8 V
     - ff, 125 °C, 1.98 V
   * - inv_n1_p2 switch_v (V)
     - 0.756
     - 0.878
     - 1.003
   * - inv_n2_p4 switch_v (V)
     - 0.733
     - 0.858
     - 0.987
   * - inv_n1l1_p1l1 switch_v (V)
     - 0.590
     - 0.679
     - 0.754
   * - supply less high_v, largest of the three cells (µV)
     - 0.033
     - 0.034
     - 0.51
   * - inv_n1_p2 low_v (µV)
     - 0.0040
     - 0.68
     - 457
   * - inv_n2_p4 low_v (µV)
     - 0.0022
     - 0.48
     - 450
   * - inv_n1l1_p1l1 low_v (µV)
     - 0.0067
     - 0.0086
     - 0.024

The two trim cells switch at 0.45 to 0.51 of the supply and inv_n1l1_p1l1 at 0.36 to 0.38, so inputs at the rails are far from every threshold. The highest low level is 0.46 mV, at ff and 125 °C, where the off pfet of a short cell leaks through the on nfet.

Hand estimate at tt. With both devices in saturation at the threshold, the square law gives V_M = (V_tn + r (VDD + V_tp)) / (1 + r), with the pfet's V_tp negative, r = √(β_p / β_n) and β = µ C_ox x fingers x W_eff / L_eff. V_t and µ are vth0 and u0 of the kit's card in ``libs.tech/combined/continuous/models_fet.spice``, the models that signoff simulates, taken from the bin of the drawn size and scaled by its l, w and p terms with L_eff = L - 2 lint and W_eff = W - 2 wint. C_ox is 8.33 mF/m² for the nfet (toxe = 4.148 nm) and 8.16 mF/m² for the pfet (4.23 nm).

.. list-table::
   :header-rows: 1

   * - cell
     - nfet vth0 (V), u0 (m²/Vs)
     - pfet vth0 (V), u0 (m²/Vs)
     - β_n / β_p
     - V_M by hand (V)
     - switch_v, tt (V)
   * - inv_n1_p2
     - 0.473, 0.0263
     - -1.030, 0.00254
     - 7.23
     - 0.554
     - 0.878
   * - inv_n2_p4
     - 0.448, 0.0263
     - -1.042, 0.00295
     - 6.33
     - 0.536
     - 0.858
   * - inv_n1l1_p1l1
     - 0.583, 0.0245
     - -1.011, 0.00865
     - 2.95
     - 0.659
     - 0.679

All three agree within the factor of two. The 1 µm cell's estimate is 3 % below the bench, and those of the two 0.15 µm cells are 37 and 38 % below it (the bench gives 1.58 and 1.60 times the estimate). The square law takes the short nfet at its full low-field mobility, six to seven times as strong as the pfet of its cell, and leaves out velocity saturation, which most likely weakens the short nfet more than the pfet and so raises the simulated threshold.

Amplifier A1
------------

A1 is drawn in xschem (``bandgap/a1.sch``) from library cells only. ``make schematics`` netlists it in batch with the project's ``xschemrc`` and appends the subcircuit of every library cell it calls (``gwaith_cells/netlist.py``), so ``build/bandgap/a1.spice`` is the netlist that signoff simulates while A1 has no layout.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - role
   * - PAIR
     - npair_w10l5_f60
     - nfet input pair, 3000 µm² a device, INM (node A) on the diode side
   * - LOAD
     - pmir_lvt_w20l20s2_1x1
     - split-length pfet_01v8_lvt mirror, ten stacked fingers of 2 x 20 / 20 µm a unit, the inner node of the output unit (MOUT1) is the compensation node
   * - TAIL
     - nmir_w2l8_1x4
     - tail, four times the bias current
   * - DRIVE
     - ppair_lvt_w4l4_f4
     - output pfet, both halves in parallel, sourcing VREF1 from VDD
   * - COMP, COMP2
     - mim_w29_2x1
     - 6.80 pF from OUT to RZ (3.40 pF in the first form, straight into MOUT1)
   * - RZ
     - res_w069_rz
     - 60 kΩ from the capacitors into MOUT1, the nulling resistor (Loop, supply rejection and noise)

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - INP
     - non-inverting input, node B
   * - INM
     - inverting input, node A
   * - OUT
     - VREF1
   * - IB
     - bias current in, 1 µA from the bench for now
   * - VDD, VSS
     - supplies

The compensation current enters the load's inner node, where the rail-side device of the split load is in triode (about 45 mV across it), and reaches the output stage's gate only through the load's drain-side device. The gate of the output device therefore sees the load, which is referred to VDD, and its own gate-source capacitance, and no capacitor ties it to VREF1 (design review O4). The supply rejection that this buys is measured in the loop by the ac bench, not here.

Sizing
~~~~~~

The sense nodes sit between 0.5 V (125 °C, code 0) and 1.0 V (-40 °C, code 127), so at 1.62 V and -40 °C the load may take only about 0.85 V of source-gate voltage before the input pair leaves saturation. A long pfet_01v8 needs 1.31 V at 3 µA at ss and -40 °C, so the load is pfet_01v8_lvt, whose threshold mismatch (10.89 mV·µm) is 1.86 times that of pfet_01v8. With the overdrive held down by the headroom, the load's share of the offset falls only with its length and current, and the longest model bin is 20 µm, so each load finger is two 20 µm devices in series. Three loads were tried on the same pair and tail before this one, each over the same 40 seeds:

.. list-table::
   :header-rows: 1

   * - load
     - offset σ (mV)
     - run
   * - pfet_01v8_lvt 20 / 20 µm x 6 a unit, with a common-gate compensation branch of 0.5 µA a side
     - 0.179
     - study deck on kit devices, not kept
   * - split-length 2 x 20 / 20 µm x 8 a unit (first form of pmir_lvt_w20l20s2_1x1)
     - 0.130
     - ``signoff sim signoff/bandgap.toml a1 --samples 40``
   * - the same with a tail of 6 µA
     - 0.125
     - ``signoff sim signoff/bandgap.toml a1 --samples 40`` on an edited copy of the netlist, not kept
   * - split-length 2 x 20 / 20 µm x 10 a unit (pmir_lvt_w20l20s2_1x1 as built)
     - 0.092
     - ``signoff sim signoff/bandgap.toml a1 --samples 40``

A first output device of 8 x 1 / 1 µm left the gain at 55 dB at fs and 125 °C, because its intrinsic gain at 5 µA is only 18. ppair_lvt_w4l4_f4 (8 x 4 / 4 µm) keeps 62 dB there, and its larger source-gate voltage puts the output stage's gate within 60 mV of the diode node, which makes the systematic offset almost PTAT (below).

Bench
~~~~~

``benches/a1.sp`` places B at the sense nodes' level from one PNP unit of pnp_e340 on a ninth of I_PTAT = 4 µA x T / 300.15 K, the current of each of Q2's nine units, which is V(A) at code 0, or at that level plus I_PTAT times 127 units of 373.5 Ω, which is V(A) at code 127. B is driven through 22 kΩ and A through 28 kΩ, the sense nodes' resistances at mid code. The output sits at VREF1 = 1.224 V into 120 kΩ and 2 pF, the core and string that A1 drives (about 10 µA), through a unity feedback loop with a DC level shift of 1.224 V less the common mode; the loop is closed at DC through 1 GH and opened for ac through 1 F. The bench prints ``offset_mv`` at the code 0 level and, at both levels, the DC gain, the unity-gain frequency and the phase margin, the gain from the AC source before the 28 kΩ to OUT. These levels follow the core at 4 µA a leg; the first core's were one unit on 2 µA, 127 units of 747 Ω, 43 and 55 kΩ and 185 kΩ, and the figures below marked with the first core were measured with them. the core and string that A1 drives, through a unity feedback loop with a DC level shift of 1.224 V less the common mode; the loop is closed at DC through 1 GH and opened for ac through 1 F. The bench prints ``offset_mv`` at the code 0 level and, at both levels, the DC gain, the unity-gain frequency and the phase margin, the gain from the AC source before the 55 kΩ to OUT.

The rows of A1 in ``signoff/bandgap.toml`` run on the schematic at the five corners:

- a1_offset, σ of ``offset_mv`` over 40 samples at tt, at most 0.12 mV, the budget of the architecture for the trim at 27 °C;
- a1_gain_low and a1_gain_high, the DC gain at both ends of the common-mode range at -40, 27 and 125 °C and 1.62 V, at least 60 dB, which leaves 31 dB of loop gain at code 127 (1/β = 26.8).

``signoff run signoff/bandgap.toml`` meets all three on the schematic. They stay in ``signoff/pending`` only because A1 has no layout of its own yet.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - where
   * - offset σ, 40 samples
     - 0.092 mV
     - tt, 27 °C, 1.8 V
   * - offset mean, 40 samples
     - -0.259 mV
     - tt, 27 °C, 1.8 V
   * - DC gain, least
     - 62.1 dB
     - fs, 125 °C, 1.62 V, both ends
   * - DC gain, greatest
     - 68.0 dB
     - sf, -40 °C, 1.62 V
   * - unity-gain frequency
     - 0.81 to 1.46 MHz
     - every corner, code 0 level
   * - systematic offset, tt, 1.62 V
     - -0.205, -0.260, -0.340 mV
     - -40, 27, 125 °C

The systematic offset at tt scales with absolute temperature to within 8 µV over the range (-0.202 and -0.345 mV would be exactly PTAT), so the trim removes it with the other PTAT errors. At fs and 125 °C it reaches -0.467 mV, 0.11 mV off that line, which the trim bench will show in the tc row.

The unity-gain frequency and margin figures above are of A1's first form, with 3.40 pF straight into MOUT1; the bench no longer prints them, since the loop bench measures the loop itself, and it now starts every solve from a guess of OUT at 1.224 V, because with the final compensation one run at sf, -40 °C, 1.62 V and one mismatch sample at sf settled with OUT at 0 V. A1 alone in unity feedback is not the loop it serves. The loop's feedback factor is 0.037 to 0.089, so it crosses over well below A1's unity-gain frequency. The phase margin printed for A1 alone is 11 to 50° at the code 0 level, lowest at -40 °C, and the bench's phase readings above 90° are not margins: near 1 to 2 MHz the response has a notch from the path through the compensation capacitor, and the gain crosses 0 dB there at a rising phase. The loop's margin with and without the 100 pF load is the ac bench's row.

Hand comparisons
~~~~~~~~~~~~~~~~

At tt, 27 °C and 1.62 V, code 0 level, from the operating point of the bench's deck (ngspice ``@m...[gm]``, ``[gds]`` of one finger of each device, times the fingers):

- input pair: gm1 = 60 x 0.827 µS = 49.6 µS, gds = 60 x 3.56 nS = 0.214 µS;
- load output unit, ten fingers: the rail-side device is in triode with g_b = 3.575 µS and the drain-side device has gm_t = 2.767 µS and gds_t = 5.71 nS, so one finger's output conductance is gds_t g_b / (gm_t + gds_t + g_b) = 3.22 nS and the unit's 32.2 nS;
- first stage: 49.6 / (0.214 + 0.032) = 201.5 (46.1 dB);
- output device, eight fingers: gm2 = 59.7 µS, gds = 0.582 µS, into 185 kΩ (5.405 µS): 59.7 / (5.405 + 0.582) = 9.97 (20.0 dB);
- DC gain 66.1 dB, against 66.15 dB from the bench.

Of the current that COMP injects into the inner node, the share gm_t / (gm_t + g_b) = 0.437 reaches the output stage's gate, so the unity-gain frequency is about gm1 / (2π x 0.437 x 3.40 pF) = 5.3 MHz. The bench deck with the two sense resistors set to 1 Ω gives 4.76 MHz, and with the 55 kΩ and 43 kΩ in place 1.0 MHz, because the input pair's 186 fF a finger (11.2 pF a device) with 55 kΩ puts a pole near 260 kHz. That gate capacitance is nearly twice the 5.84 pF that the sizing sheet takes for the sense-node poles, so the loop's margin must be taken from the ac bench, not from the sheet.

Pelgrom estimate of the offset at the same point. The pair gives √2 x 3.356 x 0.994 / √(50 x 60) mV = 0.0862 mV. For one load finger a threshold shift of the drain-side device moves the current by gm_t g_b / (g_b + gm_t) = 1.560 µS and one of the rail-side device by gm_t gm_b / (g_b + gm_t) = 0.735 µS (gm_b = 1.685 µS). Each 20 x 20 µm device has σ(V_T) = 10.89 / 20 = 0.545 mV, so a finger's current has σ = 0.545 mV x √(1.560² + 0.735²) µS = 0.939 nA, a unit of ten fingers 2.97 nA, and the difference of two units 4.20 nA, which is 0.0847 mV at the input (divided by gm1). Together 0.121 mV σ. The 40 samples give 0.092 mV, 24 % below the estimate, which is about two standard errors of a σ from 40 samples. The first split load with eight fingers a unit is estimated the same way at 0.128 mV and gave 0.130 mV. The budget of 0.12 mV therefore holds on the 40 seeds of the row, while the estimate sits at it, and the margin that the second review called thin is about nil.

A1 flicker coefficient
----------------------

The sizing sheet takes A1's flicker noise from ``benches/flicker.sp``, which runs one device of npair_w10l5_f60 (3000 µm²) diode-connected on 1 µA, with its gate held to the input through 1 F, and prints the input-referred noise at 100 Hz and at 30 kHz. ``signoff sim signoff/primitives.toml flicker --corner tt --samples 0`` gives 57.1 and 29.8 nV/√Hz on the extracted cell and 56.9 and 29.5 nV/√Hz with ``--schematic``, so K = (57.1² - 29.8²) nV²/Hz x 100 Hz x 3000 µm² = 7.1e-10 V²·µm². The spectrum falls as about f^-0.84 from 10 Hz to 1 kHz rather than 1/f, so K read at 10 Hz is 5.0e-10 and at 1 kHz 1.0e-9 V²·µm². A first coefficient of 6.1e-9 V²·µm², from a run on a 30 x 10 µm nfet_01v8 with m = 10 that was not kept, could not be reproduced: the same device gives 58 nV/√Hz at 100 Hz in the deck above, so the sheet uses the bench's figure. With it the sheet's noise at mid code is 21.2 µVrms.

Bandgap on the schematic
------------------------

The bandgap's schematics under ``bandgap/`` are written by ``bandgap/draft.py`` (each says so in a text line): ``tcbit`` and ``tcbit_top`` (one bit of a TC stack, its inverter and transmission gate), ``stack`` (res_w573_rtemp_4u with seven bits), ``mux2`` to ``mux32`` and ``tree`` (the five-level tap tree and its five inverters) and ``bandgap``. Every instance is a library cell signed off in ``signoff/primitives.toml`` or one of these blocks, and every pin carries a net label, so the connections are the label names. ``tests/test_draft.py`` runs a copy of the script and fails when a committed ``.sch`` or ``.sym`` differs from its output. ``make schematics`` netlists ``bandgap.sch`` into ``build/bandgap/bandgap.spice`` with the library cells it calls. A1 is ``bandgap/a1.sch`` as before.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - role
   * - Q1 to Q9
     - pnp_e340
     - nine arrays placed 3 x 3: Q1, the 72 outer units, on EA, and Q2, the nine centre units, on EB
   * - R3
     - res_w573_r3_4u
     - 36 units from SA to EA
   * - STACKA, STACKB
     - stack
     - R_TEMP of each leg, from the sense node (A, B) down to SA and to EB
   * - RAB
     - res_w573_rab_4u
     - Ra and Rb, 144 units each, from X to A and to B
   * - R4
     - res_w573_r4_4u
     - 88 units from VREF1 to X
   * - A1
     - a1
     - INP on B, INM on A, OUT on VREF1; its bias IB from the bench
   * - ENDS, STRING
     - res_w069_ends_4u, res_w285_l074_s31
     - the tap string from VREF1 to VSS, taps T0 to T31
   * - TREE
     - tree
     - TRIM_AMP picks one tap onto TAP; its pfets' n-wells on VREF1
   * - RF, BYPASS
     - res_w035_rf40, tg_lvt_n2_p6
     - R_F from TAP to VREF, and its bypass gate, held open until the start-up controller exists

A TC bit high puts its group into the leg (its gate off), so VREF1 rises with the code; the inverter of each bit drives the nfet gate from the complement. The two stacks take the same code. Curvature compensation, DIS and start-up follow in later issues.

Bench drive
~~~~~~~~~~~

``benches/bandgap_drive.inc`` is the part that the trim, op and single-bit benches share: the supply, the 1 µA bias into A1, the trim inputs as sources at the supply's level, 100 pF on VREF, a start-up aid and the initial guess. The bandgap has no start-up circuit yet, so a behavioural current source (``Baid``) lifts VREF1 out of the zero and half-started states; it carries about 25 pA at the working point, which A1 takes off its output current. It stays in the benches only until the start-up circuit is drawn; no signed-off block holds it.

The DC solutions are hard: from a poor guess a solve lands in the zero state, with VREF1 at the rail, or far outside the rails, where the kit's res_xhigh_po card gives values that lead the Newton steps astray. Every node of the core, A1's inner nodes, the nodes between the groups of both stacks and the 32 taps therefore get a ``.nodeset`` that follows the code (``at_code`` and the bits), the temperature (``at_temp``) and the supply, and each bench sets both parameters before a ``reset``. Every solve is checked against the working state, VREF1 from 1.05 to 1.4 V, and a solve outside it is tried again from the guess at 0.1 °C and 0.2 °C either side. The option ``rshunt=1e13`` of the configuration keeps the matrix regular where a gate is off.

Benches
~~~~~~~

``benches/trim.sp`` is the trim procedure of the architecture:

- the slope search of Eqs. 5 and 6 for the TC code: VREF at codes 0 and 127 at 1.8 V and at -40, 1.25, 42.5, 83.75 and 125 °C, each code from one reset with its guess for -40 °C and solved upwards in temperature, a line fitted to each, and the code of zero slope, rounded and clamped to 0..127; a step below 0.5 µV/K or of the wrong sign fails the run (Core at 4 µA a leg, Trim). The first core's bench searched the code at 27 °C alone, towards the zero-TC VREF1 of the tt schematic (1.2353 V from code 65), with a 7-step search;
- the tap nearest 1.000 V at 27 °C and 1.8 V, read from the 32 taps of one solve (the first core's bench took a 5-step search of the tap);
- one nested sweep of VREF from -40 to 125 °C in 21 steps at 1.62, 1.8 and 1.98 V, upwards, after a single reset with the guess for -40 °C and 1.62 V; where a supply's points leave the working state they are solved one by one, upwards, and only a point that still lands outside gets the reset and the nudges. Over the 40 samples at tt the nested sweep gives the same codes and TC within 0.05 ppm/°C as the first form, a reset and a sweep for each supply, needs no fallback where the first form needed 11, and takes 829 CPU-seconds against 1238. An earlier version of these notes put a reset at 7 to 10 s, which a timing does not bear out. In tt_sample_1's trim deck from the signoff run of commit 87075a0, timed three times on one core with ngspice 45 and the run's ``.spiceinit`` (a shell script between the commands wrote the clock), a reset took 0.49 to 0.56 s, an operating point or a code change with its solve 0.11 to 0.12 s, and the nested sweep's 63 points 7.1 to 7.5 s. The whole deck took 14.1 to 14.4 s, so the swept points set its time. The guess matters more than the resets: with the guess of 27 °C left in place of that of -40 °C, the same sweep took 45 to 52 s, because under ``ngbehavior=hsa`` it solves each point from the guess. The trim inputs stay at 1.62 V in the sweep, far above every threshold at each supply. The characterisation runs below used the first form.

It prints ``tc_ppm`` (the box TC, the worst of the three supplies), ``vref_min_v`` and ``vref_max_v`` over all 63 points, ``tc_code``, ``amp_code``, ``vref1_zero_tc_v`` and the two slopes of the search, ``slope_code0_uvk`` and ``slope_code127_uvk`` (µV/K on VREF). The zero-TC VREF1 is the 27 °C VREF1 less the span of VREF1 from -40 to 125 °C at 1.8 V times 300.15 K / 165 K: the code moves VREF1 by a PTAT step, so that is the VREF1 at 27 °C of the code that would give equal VREF1 at both ends. For every sample it prints the three parts of the VREF window of finding R1: ``window_residue_pct``, the least VREF of the 1.8 V sweep below the trimmed 27 °C value; ``window_half_step_pct``, half the step between the two taps beside 1.000 V; and ``window_line_pct``, the largest change from 1.62 to 1.98 V at any temperature.

``benches/op.sp`` solves the bandgap with both codes at mid scale (TC 64, tap 16) at the run's temperature and supply and prints ``idd_ua``, ``vref_tap_error_mv`` (VREF less tap 16, which on the cells' schematic netlists holds no junction leakage, as they carry no diffusion areas) and, for the hand comparison, ``vr3_mv`` (V(SA) - V(EA)) and ``dveb_mv`` (V(EB) - V(EA)).

Both benches fail a run whose core cannot be brought into the working state or whose VREF lies outside 0.9 to 1.1 V (case S3): the trim bench then prints ``tc_ppm`` = 1000, ``vref_min_v`` = 0 and ``vref_max_v`` = 2, and the op bench ``idd_ua`` = 1000 and ``vref_tap_error_mv`` = 1000, which fail every row that reads them. The architecture has these benches void the run; they print failing values instead, because signoff's fault check counts a failed row, while a voided run is only an error there.

``benches/bits.sp`` reads the slope of VREF1 from two solves 2.5 °C either side of the run's temperature at code 0, at each single bit and at code 127, and the drop of each stack against a resistor in series with it (stack A against R3, stack B against Rb). Each single bit's step from code 0 is divided by its binary share of the step from 0 to 127 and printed as ``slope_ratio`` and, for each stack, ``stack_ratio``. The rows bit_slope_step and bit_stack_step of ``signoff/bandgap.toml``, the project's own, hold every ratio within 0.7 to 1.3 at ss -40 °C and ff 125 °C at both supplies (findings L3 and R3 of the review; same sign and within 30 % of the binary weight).

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench at the five corners, each over the 40 mismatch samples of the rows (``taskset -c C signoff sim signoff/bandgap.toml trim --corner CORNER --schematic --out build/char_trim_CORNER``, four corners at a time on two cores each, then ss):

.. list-table::
   :header-rows: 1

   * - corner
     - tc, least to worst (ppm/°C)
     - samples over 25
     - vref_min, worst (V)
     - samples below 0.995
     - vref_max, worst (V)
     - tc_code
     - amp_code
     - zero-TC VREF1 (V)
     - sum of the window's three parts (%)
   * - tt
     - 18.0 to 39.7
     - 9
     - 0.99383
     - 2
     - 1.0015
     - 61 to 70
     - 5 to 14
     - 1.2224 to 1.2434
     - 0.36 to 0.64
   * - ss
     - 17.5 to 35.9
     - 9
     - 0.99435
     - 1
     - 1.0010
     - 60 to 68
     - 4 to 12
     - 1.2238 to 1.2441
     - 0.35 to 0.60
   * - ff
     - 18.8 to 42.6
     - 9
     - 0.99451
     - 2
     - 1.0017
     - 63 to 71
     - 5 to 13
     - 1.2220 to 1.2433
     - 0.38 to 0.62
   * - sf
     - 18.4 to 49.8
     - 21
     - 0.99375
     - 3
     - 1.0020
     - 63 to 72
     - 5 to 13
     - 1.2175 to 1.2395
     - 0.37 to 0.66
   * - fs
     - 23.5 to 45.4
     - 33
     - 0.99258
     - 17
     - 1.0009
     - 60 to 69
     - 5 to 13
     - 1.2281 to 1.2484
     - 0.45 to 0.81

The row limits are at most 25 ppm/°C, at least 0.995 V and at most 1.005 V. vref_high is met at every corner. tc is missed on 9 (tt, ss, ff) to 33 (fs) of the 40 samples and vref_low on 1 (ss) to 17 (fs), as the architecture expects before curvature compensation: its budget is 5 ppm/°C for the curvature left after compensation, while the uncompensated bow of this core is about 18 ppm/°C at tt (Python model without the steering pairs: 21.2 ppm/°C at its best code). None of the 200 runs failed its rows as broken, so every sample was trimmed and swept in the working state. 60 of them needed the one-by-one fallback in at least one sweep: 10 at tt, none at ss and fs, 18 at sf and 32 at ff, where an upward sweep often jumped to VREF1 at the rail or far below zero. The sum of the window's parts is above 0.45 % on 11 (ss) to 37 (fs) samples. Each corner's 40 runs took 518 s (tt), 277 s (ss), 1282 s (ff), 665 s (sf) and 293 s (fs) on two cores while three other corners ran on the other six; ff is slow because of its fallbacks. Only tt runs in CI, at the rows' 40 samples.

These runs used the netlist before A1's final compensation (Loop, supply rejection and noise). The two capacitors and the resistor that it added take their own mismatch draws, which moves the kit's draws of every device after them, so the same 40 seeds give other samples. ``signoff run signoff/bandgap.toml`` of commit 87075a0, with A1's plain Miller compensation of 10.2 pF, gives at tt a tc of 18.34 to 30.90 ppm/°C (11 of 40 over 25, worst sample 12), a least vref_min of 0.99501 V (sample 18, none below 0.995) and a greatest vref_max of 1.0009 V. The indirect compensation of commit 5794d30 had given 17.99 to 34.36 ppm/°C, 0.99478 V and 1.0011 V. The circuit's DC solution is the same, since the new parts carry no DC current.

The same bench without mismatch (``signoff sim signoff/bandgap.toml trim --corner tt,ss,ff,sf,fs --samples 0 --schematic``):

.. list-table::
   :header-rows: 1

   * - corner
     - tc (ppm/°C)
     - vref_min (V)
     - vref_max (V)
     - tc_code
     - amp_code
     - zero-TC VREF1 (V)
     - residue (%)
     - half step (%)
     - line (%)
   * - tt
     - 18.545
     - 0.99735
     - 1.0004
     - 65
     - 10
     - 1.2353
     - 0.294
     - 0.0538
     - 0.0255
   * - ss
     - 17.425
     - 0.99673
     - 0.99965
     - 64
     - 9
     - 1.2362
     - 0.275
     - 0.0536
     - 0.0161
   * - ff
     - 21.116
     - 0.99634
     - 0.99994
     - 67
     - 9
     - 1.2351
     - 0.329
     - 0.0537
     - 0.0378
   * - sf
     - 24.536
     - 0.99586
     - 0.99997
     - 67
     - 9
     - 1.2313
     - 0.368
     - 0.0537
     - 0.0302
   * - fs
     - 27.622
     - 0.99529
     - 0.99996
     - 65
     - 9
     - 1.2405
     - 0.440
     - 0.0536
     - 0.0275

The window of finding R1 is dominated by the residue: half a tap step is 0.054 % everywhere (a step of 0.108 % of VREF, below the 0.13 % of the sizing sheet). The op bench's deck at tt, 27 °C, 1.62 V with the taps printed gives VREF1 = 1.23360 V, T0 = 0.98846 V and T31 = 1.02165 V, 1.070 mV a step: the 31 segments take 2.69 % of the string against 3.28 % in the sheet, so a segment of res_w285_l074_s31 is about 18 % below the sheet's 650 Ω, while both ends agree with the sheet within 0.6 %. Why the short segment differs from the card's body and end terms was not broken down and the change from 1.62 to 1.98 V is 0.016 to 0.038 %, below the 0.05 % that the review allowed for it. The residue alone is 0.27 to 0.44 % without mismatch, so the budget of 0.45 % for the sum holds at tt, ss and ff and is about used up at sf and fs, and it is exceeded on the samples whose TC is above about 22 ppm/°C.

The zero-TC VREF1 moves with the MOS corner: 1.2353 V at tt, -4.0 mV at sf and +5.2 mV at fs. A trim to tt's target then leaves a linear slope of about 5 mV / 300 K, 14 ppm/°C at fs, which is why fs is the worst corner. A1's systematic offset accounts for most of fs: ``signoff sim signoff/bandgap.toml a1 --corner tt,sf,fs --samples 0 --schematic --at temp=-40,27,125 --at vdd=1.8`` gives -0.195, -0.249, -0.327 mV at tt and -0.203, -0.259, -0.451 mV at fs, 0.12 mV further from the PTAT line at 125 °C, which is about 2 mV at VREF1 (1/β = 18 near code 65) and 4 mV in the zero-TC estimate (times 300.15 / 165). At sf A1 gives -0.194, -0.249, -0.311 mV, close to tt, so the shift there comes from elsewhere, and it was not broken down. A fixed VREF1 target therefore does not remove the whole process spread of VREF1, as finding R1 assumed; curvature compensation and a smaller non-PTAT offset of A1 are what is left to close tc at sf and fs.

The op bench at the 30 points of the supply_current row (``signoff sim signoff/bandgap.toml op --corner tt,ss,ff,sf,fs --schematic``) gives 9.24 µA (ss, -40 °C, 1.62 V) to 15.82 µA (ff, 125 °C, 1.98 V) against 50 µA, without the trim logic's leakage, curvature compensation and start-up, which are not drawn yet. VREF less tap 16 is -0.025 to -0.035 mV at every point, against ±0.5 mV. It scales with the resistor corner (-0.030 mV at tt, -0.034 mV at ss with res high, -0.025 mV at ff with res low) and hardly changes from -40 to 125 °C or with the supply, so it is a current of about 3 pA through R_F's 10 MΩ that does not grow like a junction leakage. From -40 to 125 °C the figure changes by less than 0.1 µV at every corner, which is below the solver's tolerance on VREF (reltol 1e-5, about 10 µV).

The single-bit bench at its eight points (``signoff sim signoff/bandgap.toml bits --corner ss,ff --schematic``) meets both rows: slope ratios 0.834 (ff, 125 °C, 1.98 V, bit 0) to 1.052, stack ratios 0.894 (ss, -40 °C, 1.62 V) to 1.006, all of one sign. The smallest bits fall furthest below their weight, where a step of one unit (747 Ω) is compared with the change of the switches' resistance between the two codes. The code step, ``slope_step_uv``, is 4.54 µV/K (ff, 125 °C, 1.62 V) to 4.89 µV/K.

Hand comparisons
~~~~~~~~~~~~~~~~

- I_PTAT at tt, 27 °C, 1.8 V, mid code (``benches/op.sp`` on ``build/bandgap/bandgap.spice`` with the tt model, one run): V(SA) - V(EA) = 54.16 mV against (kT/q) ln 8 = 53.78 mV (+0.7 %), so I_PTAT = 54.16 mV / 26.89 kΩ = 2.014 µA against 2.000 µA by hand. The difference of the emitter voltages, 54.42 mV, is 0.26 mV above the drop across R3, the base current and the emitters' series resistance.
- The code step at tt, 27 °C, 1.8 V (``signoff sim signoff/bandgap.toml bits --corner tt --samples 0 --schematic --at temp=27 --at vdd=1.8``): ``slope_step_uv`` = 4.826 µV/K against ΔS = (k/q) ln 8 R_unit / R3 = 8.617e-5 x 2.0794 x 747 / 26890 = 4.98 µV/K, 3.0 % below. A step of one unit is added in series with the closed gates, so the on-resistance of the gate that opens is taken back, and the ratios above show the same deficit at the small bits.
- The TC code at tt without mismatch: the trim bench picks code 65. The Python model (``analysis.uncompensated``, the same core without the steering pairs) has its least box TC at code 67, where it gives VREF1 = 1.2341 V at 27 °C and 21.16 ppm/°C. The simulated PTAT drop is 0.7 % above the model's (the first item), which is about 12.5 µV/K on the 1.79 mV/K that the PTAT part of VREF1 carries near mid code, or 2.5 codes of 4.98 µV/K, so the model's code 67 becomes 64.5 on the schematic, against 65. The model gives VREF1 = 1.2311 V at code 65 against 1.2353 V simulated, 4.2 mV or 0.8 % of the PTAT part, the same offset.

Loop, supply rejection and noise on the schematic
-------------------------------------------------

Compensation
~~~~~~~~~~~~

A1 alone was compensated with 3.40 pF from OUT into the load's inner node (Amplifier A1). Closed around the core, that loop had a margin of only 19.5° at tt, 27 °C, 1.8 V and code 64, with the crossover at 143 kHz: each sense node carries 11.2 pF of input-device gate behind 29 to 60 kΩ, which puts a pole at about 240 to 490 kHz, close above the crossover. The compensation was chosen on probe decks, the loop and ac benches' decks at tt, 27 °C, 1.8 V with A1's capacitor and a series resistor changed in their netlists (``/tmp`` copies, not kept); the figures are the least of codes 0, 64 and 127:

.. list-table::
   :header-rows: 1

   * - compensation from OUT into the inner node
     - least margin (°)
     - least rejection at 1 kHz (dB)
   * - 3.40 pF (A1 as first drawn)
     - 19.5
     - 71.8
   * - 6.80 pF
     - 39.8
     - 62.6
   * - 10.2 pF
     - 51.2
     - 57.9
   * - 13.6 pF
     - 58.8
     - 54.8
   * - 20.4 pF
     - 68.5
     - 50.7
   * - 3.40 pF, with 3.40 or 6.80 pF across R4 (VREF1 to X)
     - 23.1, 26.0
     - 71.8
   * - 6.80 pF, with 3.40 or 6.80 pF across R4
     - 42.2, 44.3
     - 62.6
   * - 3.40 pF in series with 60, 120 kΩ
     - 28.2, 34.4
     - 71.8
   * - 6.80 pF in series with 10, 30, 45, 60, 80 kΩ
     - 41.9, 45.9, 48.7, 51.4, 54.9
     - 62.6
   * - 6.80 pF in series with 120 kΩ
     - 28.0 (a second crossing near 1.5 MHz)
     - 62.6

The rejection at 1 kHz falls with the capacitor, because the loop gain at 1 kHz falls with the crossover, while the series resistor adds a zero that returns the phase without taking loop gain at 1 kHz. 80 kΩ left 54.9° at tt, 27 °C, but the first run of the loop bench at every point (``signoff sim signoff/bandgap.toml loop --corner tt,ss,ff,sf,fs --schematic``) found a second crossing near 2 MHz with a negative margin at -40 °C (tt and sf at 1.62 V, ss at both supplies), where the zero and the high-frequency path through the capacitor lift the loop gain back above one. The same decks at those points with 40 and 60 kΩ had no second crossing and margins of 39.6 to 41.4° and 43.0 to 45.7° at the worst code, with an ideal resistor in place of the segment. A1 then carried two mim_w29_2x1 (6.80 pF) in series with res_w069_rz, a new set of one 0.69 x 20.56 µm segment (60.0 kΩ at tt by the card), from OUT into the inner node of the load's output unit, until the transient below showed A1's own loop unstable. res_w069_rz is signed off in ``signoff run signoff/primitives.toml`` (DRC, LVS, PEX).

A1's own loop
~~~~~~~~~~~~~

The compensation above left A1 with a loop of its own, from OUT through the capacitors and res_w069_rz into the load's inner node and through the output device back to OUT. That loop is unstable at the light load that VREF1 presents, and the loop bench cannot see it: Tian's method cuts A1's OUT from VREF1 and keeps the inner loop closed, so the return ratio it measures belongs to a system that is already unstable, and its Bode margin means nothing. A transient found it while the start-up was drawn (issue 14). From the operating point at tt, 27 °C, 1.62 V, a 50 nA pulse of 1 µs into VREF1 grew into a steady swing of VREF1 from 1.02 to 1.47 V in the netlist of commit ae4c385 (ngspice on probe decks built from that netlist, not kept). A1 alone in the a1 bench's feedback, which is open above DC, with the same kick on OUT, swung from 0.92 to 1.54 V. VREF, behind R_F and 100 pF, drifts to the swing's mean, 0.1 to 1.6 % from its operating point, so every DC row of the bandgap was computed for a state that the circuit does not hold.

Probe decks on that netlist, each kicked the same way, the swing read from 15 to 25 µs:

.. list-table::
   :header-rows: 1

   * - change
     - bandgap, tt, 27 °C, 1.62 V
     - A1 alone
   * - none (6.8 pF and 60 kΩ into the inner node)
     - swings 1.02 to 1.47 V
     - swings 0.92 to 1.54 V
   * - 60 kΩ shorted
     - swings
     - not run
   * - 13.6 pF
     - swings
     - not run
   * - 180 kΩ in place of 60 kΩ
     - settles
     - swings 0.87 to 1.52 V
   * - 10, 20 and 30 pF on VREF1
     - rings by 1.7 mV peak to peak after 15 µs, settles, settles
     - not run
   * - 6.8 pF from OUT to the output device's gate (Miller)
     - settles
     - settles to within 1 µV

A1 therefore carries plain Miller compensation from OUT into the gate of its output device, three mim_w29_2x1 (10.2 pF) without a series resistor: the right-half-plane zero sits at the output device's transconductance over 10.2 pF, above 1 MHz, while the loop crosses over at 23 to 46 kHz. With two of them (6.8 pF) the loop bench gave 43.8 to 56.4°, four points below 45° at -40 °C, and 48.6 to 58.2 dB at 1 kHz; the third trades about 4 dB of rejection for 10°. A series resistor of 60 kΩ lifted the margin further on a probe of the same netlist, but its inner node has no DC path other than the resistor, and a later netlist's temperature sweeps settled on states far outside the supply through it (the kit's res_xhigh_po body turns negative at a high voltage across it), so it is left out. res_w069_rz stays a signed-off set of the library and is no longer placed. The new row a1_ring of ``signoff/bandgap.toml`` holds the a1 bench's kick: A1 with its feedback open above DC, 50 fC into OUT, and the output's swing from 10 to 18 µs after the kick, at most 0.1 mV at five corners, -40, 27 and 125 °C and 1.62 V. The same kick on the indirect compensation above gives a swing of 0.62 V with 60 kΩ and 0.65 V with 180 kΩ at tt, 27 °C.

With Miller compensation the output device's gate follows VREF1 above the loop's crossover rather than VDD, so the supply rejection at 1 kHz falls to the loop gain there, as the architecture expected of plain Miller compensation. A further 6.8 pF from VDD to that gate, to hold it to the supply, gave 47.9 dB against 48.6 dB at ff, 125 °C, 1.62 V with the 6.8 pF form (probe deck, not kept), so it is not placed.

Benches
~~~~~~~

``benches/loop.sp`` measures the loop gain with Tian's method. The loop has no point with a series element, so ``make schematics`` also writes ``build/bandgap/bandgap_loop.spice`` with ``gwaith_cells/loopcut.py``: the same netlist, with A1's OUT pin moved from VREF1 to a new port A1OUT, as a cell of its own (bandgap_loop) in ``signoff/bandgap.toml``. The bench joins A1OUT to VREF1 through a voltage source and injects a current into VREF1; a voltage run gives Tv = -V(A1OUT) / V(VREF1), a current run with 1 A into VREF1 gives Ti = -I / (1 + I) from the current I through the voltage source, and T = (Tv Ti - 1) / (Tv + Ti + 2). The margin is 180° plus the phase of T where |T| falls through one, the least over every such crossing, at codes 0, 64 and 127, with 100 pF on VREF (``pm_load_deg``) and with 1 fF (``pm_open_deg``). A loop gain that never falls through one, or that is not positive at 10 Hz (positive feedback), gets a margin of 0. ``tests/test_loop_bench.py`` runs the bench's control block on a two-pole loop of known T (``tests/cases/loop_toy.inc``) and matches the exact margin within 0.3°, with the least margin at code 127 and, with the gain falling with the code, at code 0; a toy loop that never reaches one, one that is positive feedback and one outside the working state each get 0.

``benches/ac.sp`` puts 1 V of AC on VDD and on every high trim input, which the trim logic will drive from VDD, with 100 pF on VREF, and prints the least rejection of codes 0, 64 and 127 at 1 kHz (``psrr_1k_db``, the psrr row) and 1 MHz (``psrr_1m_db``); each code's figures are in the run's log. ``benches/noise.sp`` runs .noise at VREF from 10 Hz to 100 kHz at mid code (TC 64, tap 16) with 100 pF on VREF and prints ``vn_uvrms`` and the density at 100 Hz and 10 kHz.

The ac and loop benches solve mid code first from the guess for its code and temperature, then codes 0 and 127 from the solution before, with the trim inputs changed in place; only a solve outside the working state starts again from its own guess. Each ac analysis still solves its operating point afresh, which at -40 °C takes gmin stepping, so a loop run at -40 °C takes about a minute against about 11 s at 27 °C. All three fail a run whose core lands outside the working state (VREF1 from 1.05 to 1.4 V) at any code, or whose VREF lies outside 0.9 to 1.1 V at mid code (case S3), by printing 0 for the margins and rejections and 1000 for the noise. At codes 0 and 127 the trim range itself takes VREF past 0.9 to 1.1 V at 125 °C (VREF1 near 1.10 and 1.36 V with tap 16), so the band is checked at mid code only; the first ac run, which checked it at every code, failed all ten runs at 125 °C this way.

A1's bias still comes from an ideal 1 µA source in the benches, and the start-up aid ``Baid`` carries about 25 pA at the working point; neither passes supply ripple or noise.

Results
~~~~~~~

Each bench at the 30 points of the lock (five corners, -40, 27 and 125 °C, 1.62 and 1.98 V), on the schematic (``signoff sim signoff/bandgap.toml BENCH --corner tt,ss,ff,sf,fs --schematic``). The table is of the indirect compensation, which A1's own loop makes unstable (above); the loop rows and the rejection with the Miller compensation follow it.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - range
     - outside
   * - loop_margin_load (project's)
     - at least 45°
     - 43.8°
     - sf, -40 °C, 1.98 V, code 127
     - 43.8 to 59.6°
     - 1 of 30
   * - loop_margin_open (project's)
     - at least 45°
     - 43.8°
     - sf, -40 °C, 1.98 V, code 127
     - 43.8 to 59.6°
     - 1 of 30
   * - psrr
     - at least 60 dB
     - 52.3 dB
     - ff, 125 °C, 1.62 V, code 127
     - 52.3 to 66.7 dB
     - 9 of 30 (eight at 125 °C, one at ff, 27 °C, 1.62 V)
   * - psrr_1m (stretch)
     - at least 20 dB
     - 72.1 dB
     - fs, 125 °C, 1.62 V
     - 72.1 to 81.7 dB
     - 0 of 30
   * - noise
     - at most 60 µVrms
     - 92.9 µVrms
     - sf, -40 °C, 1.98 V
     - 38.0 to 92.9 µVrms
     - 12 of 30 (tt and ff at -40 °C, ff at 27 °C, every sf point)

With the Miller compensation of 10.2 pF (``signoff sim signoff/bandgap.toml loop --schematic`` and ``ac``, all 30 points): loop_margin_load 54.1° (fs, -40 °C, 1.98 V) to 63.2° and loop_margin_open 54.0 to 63.2°, every point met, with the crossover at 23 to 46 kHz; psrr 45.7 dB (ff, 125 °C, 1.62 V) to 53.6 dB, every point below 60 dB, 50.1 dB at tt, 27 °C, 1.62 V; psrr_1m 81.7 dB or more. The noise bench with 6.8 pF gave the same 38.0 to 92.9 µVrms as the table, since the compensation does not touch the PNPs' flicker noise.

The 100 pF on VREF sits behind R_F's 10 MΩ and changes the margin by less than 0.02°. The margin is least at -40 °C and code 127 and grows to about 59° at 125 °C; 29 of the 30 points meet 45°.

The rejection at 1 kHz is least at code 127, 125 °C and 1.62 V at every corner: there VREF1 is near 1.36 V, so A1's output device keeps only about 0.26 V of source-drain voltage and its gain falls. At mid code the signoff run of 87075a0 gives 50.1 dB (ff, 125 °C, 1.62 V) to 55.5 dB; the 60.2 dB or more at every point came from the indirect compensation (commit 5794d30). Raising it needs loop gain at 1 kHz that the margin does not leave with this A1 (the compensation table above): more gain in A1's output stage at the top of the code range, or a core that keeps VREF1 lower at code 127. A wider output device alone is not enough: the ac bench's deck at ff, 125 °C, 1.62 V with two and four ppair_lvt_w4l4_f4 in parallel (probe, not kept) gives 55.7 and 56.7 dB at code 127 against 52.3 dB, and 60.5 dB at mid code either way.

The noise is nearly all flicker noise of the PNPs. ``.noise`` with a summary of each device's share (the noise bench's deck at tt, 27 °C, 1.8 V with ``pts_per_summary`` set, a probe not kept) gives 55.8 µVrms in all: 53.4 µVrms from the flicker term of the kit's pnp_05v5 card in the nine PNP units (AF = 1.30, KF = 4.94e-11), 16.0 µVrms from A1's input pair, 3.1 µVrms from its loads and less than 0.2 µVrms from any resistor. The single unit of Q2 carries 2 µA alone and gives 43.9 µVrms of it, each unit of Q1 10.7 µVrms. At sf, -40 °C, 1.62 V the PNPs give 91.7 of 92.9 µVrms. With AF above 1, the flicker power of n units sharing a current falls as n^-0.3, so Q2 of four units with Q1 of 32 would lower the PNP share by about a fifth; a higher leg current or a lower noise gain 1/β are the other levers. Design review B1 budgeted the core's white noise and A1's flicker noise, not the PNPs' flicker noise. Probe decks of the noise bench (copies of its runs with the core's instances repeated in the netlist, not kept) give the levers' size:

.. list-table::
   :header-rows: 1

   * - core in the probe deck
     - tt, 27 °C, 1.62 V (µVrms)
     - sf, -40 °C, 1.98 V (µVrms)
   * - as drawn: Q2 one unit, Q1 eight, 2 µA a leg
     - 55.8
     - 92.9
   * - four pnp_e340 in parallel: Q2 four units, Q1 32
     - 47.4
     - 76.7
   * - R3, Ra, Rb, R4 and both stacks doubled in parallel: 4 µA a leg
     - 44.7
     - 73.3
   * - both
     - 38.0
     - 60.5
   * - nine pnp_e340 (Q2 nine units, Q1 72) at 4 µA a leg
     -
     - 54.4
   * - four pnp_e340 at 6 µA a leg
     -
     - 52.8
   * - nine pnp_e340 at 6 µA a leg
     -
     - 47.5

The row can therefore be met by the core, but only with a larger PNP array at a higher leg current: Q2 of nine units at 4 µA a leg leaves 10 % at the worst point. That is a new core (resistor units of half the value, switches sized again for twice the current through the stacks, a new trim target), which is not done here.

The resistors' thermal noise is missing from ``.noise``: the kit's res_xhigh_po body is a resistor whose value is an expression of its own voltage, which ngspice turns into a noiseless source, so every resistor body of the bandgap is noiseless in these runs. The sizing sheet puts the resistors' and the PNPs' white noise at about 8 µVrms at mid code (``doc/sizing.rst``, output noise), which would add about 0.6 µVrms in quadrature to 55.8 µVrms.

Hand comparisons
~~~~~~~~~~~~~~~~

- β against the loop gain (design review O1), at tt, 27 °C, 1.8 V and code 64: the loop bench gives 37.31 dB at 10 Hz. By hand, A1's first stage gives 46.1 dB (Amplifier A1, hand comparisons). Its output stage drives R4 plus the two legs in parallel (Ra + R_TEMP at 64 units + R3 + the emitters' 12.9 kΩ, 195.2 kΩ; Rb + R_TEMP + 12.9 kΩ, 168.3 kΩ; together 90.4 kΩ, with R4 145.7 kΩ) beside the string's 611.5 kΩ, so 117.7 kΩ or 8.50 µS, and gives gm2 / (8.50 + 0.58) µS = 59.7 / 9.08 = 6.57, 16.4 dB. A1 thus gives 62.5 dB, and with β = 0.0548 at mid code (-25.2 dB, ``doc/sizing.rst``) the loop gain is 37.3 dB.
- The rejection at 1 kHz against the sizing sheet's estimate (O4), at tt, 27 °C, 1.8 V: the sheet gives 65.6, 61.4 and 58.1 dB at codes 0, 63.5 and 127 for a plain Miller loop of 2.84 MHz; the ac bench's deck at that point gave 68.1, 63.9 and 62.6 dB with 6.80 pF (probe deck, above), 2.5 to 4.5 dB better.
- The noise estimate against .noise (B1), at tt, 27 °C, 1.8 V: the sheet gives 6.15 µVrms for A1's pair at mid code and 21.2 µVrms in all; .noise gives 16.0 µVrms for the pair and 55.8 µVrms in all. The pair's share is 2.6 times the sheet's, which takes the flicker coefficient from one device of npair_w10l5_f60 at 100 Hz and a 1/f slope, while the spectrum falls as f^-0.84 (A1 flicker coefficient); the rest of the difference is the PNPs' flicker noise that the sheet leaves out.

Core at 4 µA a leg
------------------

The first core (one PNP array, 2 µA a leg, R_F of 12.9 MΩ by the card) missed the noise row at 12 of 30 points, nearly all of it the flicker noise of the kit's PNP card (Loop, supply rejection and noise on the schematic). The core now has nine pnp_e340 arrays placed 3 x 3, Q2 their nine centre units and Q1 the 72 outer units, and runs 4 µA a leg at tt and 27 °C. Every resistor of the legs keeps its unit count at half the unit's value (373.5 Ω), so the code step ΔS and β are unchanged, and R_F is 40 MΩ. The figures of the sections above are the first core's unless they say otherwise.

Sizing
~~~~~~

``make sizing`` was run again first (``doc/sizing.rst``). With Q2 at 0.44 µA a unit, V_EB2 lies 30.6, 39.4 and 52.3 mV below the first core's at -40, 27 and 125 °C, 132 µV/K steeper, and R4 of 88 units puts the zero of the fitted slope back near mid code in the model (62.7, against 64 for 74 units on the first core). The tap string is sized from its segment as drawn: res_w285_l074_s31's 0.74 µm segment is 577 Ω by the card, so 0.13 % a tap takes 2.25 µA, and tap 16 gives 1.000 V at VREF1 = 1.2409 V, the zero-TC VREF1 that the trim bench printed at tt without mismatch on this core, with the taps at -2.08 % to +1.95 %. R_F of 40 MΩ is eight segments of 0.35 x 677.91 µm, 5,423 µm: the card gives 7.37 kΩ per µm at this width, 29 % above the sheet resistance alone, because of its width loss and its narrowing below 0.69 µm, so the plan's 7,000 µm would give 51.6 MΩ. The pole with 100 pF is 39.7 Hz.

The TC switches carry twice the current, so they are drawn twice as wide (tg_lvt_n100_p400 for bits 6 to 1 and tg_lvt_n100_p480 for bit 0); the gate bench keeps both stack budgets with them (Transmission gate, Gate bench). A1 drives 10.3 µA into the core and the string, against 6.3 µA, and its one output device then sat at a source-gate voltage 105 mV above the first stage's diode side, which set a systematic offset of -0.52 mV that moved by 34 µV from 1.62 to 1.98 V and reached VREF1 19.6 times larger. A second ppair_lvt_w4l4_f4 in parallel (DRIVE2 in ``bandgap/a1.sch``) brings the current density back: in the op bench's deck at tt, 27 °C and code 64 the offset is -0.13 mV and VREF1 moves by 0.10 mV from 1.62 to 1.98 V against 0.50 mV, and the trim bench's line share falls from 0.071 % to 0.024 % at tt without mismatch.

The benches follow the new core: the guess of ``benches/bandgap_drive.inc`` (V_EB2 of 0.6585 V less 1.92 mV/K, I_PTAT of 4 µA, 373.5 Ω a unit, the stack nodes and R_F's seven inner nodes, with more nodes later, Bench time below), and A1's bench levels (Amplifier A1, Bench). An operating point at tt and 1.62 V from that guess gives VREF1 = 1.1058 V at code 0 and 125 °C and 1.3543 V at code 127 and 125 °C, so the working band of 1.05 to 1.4 V stays.

Trim
~~~~

With the search at 27 °C alone and a target taken again for this core (1.241 V), the trim bench gave tc 18.6 to 34.6 ppm/°C over the 40 samples at tt and vref_low 0.99492 V at sample 15, below the 0.995 V that the first core met by 0.01 mV. Sample 15's zero-TC VREF1 lies 4.7 mV above the target, so the search at 27 °C took a code about five steps off, and its residue below the 27 °C value is 0.55 %. This is the fault of the one-temperature trim that finding T1 names, so the slope search of the next step (Eqs. 5 and 6) is taken now to keep the row: the bench reads VREF at codes 0 and 127 at 1.8 V at -40, 1.25, 42.5, 83.75 and 125 °C, fits a line to each, and takes the code of zero slope, rounded and clamped. The amplitude code is the tap nearest 1.000 V at 27 °C and 1.8 V, read from the 32 taps of one solve. At tt without mismatch it gives slopes of -251.44 and +231.39 µV/K on VREF at codes 0 and 127, code 66, tap 16 and a box TC of 18.9 ppm/°C; over the 40 samples tc is 17.9 to 29.1 ppm/°C (9 over 25), vref_low 0.99516 V and vref_high 1.0010 V.

The first form of the search solved both codes at each temperature from one reset with the guess of mid code, with the codes changed on their sources, as the plan has it. On this core a jump of the code on the sources took 0.7 to 1.2 s to solve, against 0.15 to 0.2 s for a solve from a close guess, and at -40 and 125 °C code 127 landed outside the working state and needed its reset anyway (six solves in five samples). Each code now gets one reset with its guess for -40 °C, 0.6 s, and is solved upwards in temperature from the solution before, about 0.2 s a step; a solve outside the working state still gets its own reset and the nudges, which none of the 40 samples needed. On the 40 samples both forms pick the same TC and amplitude codes, and the rows' figures agree within 0.01 ppm/°C and 0.01 mV; the trim bench's deck of tt sample 1 took 17.6 s on one core against 29 to 31 s for the first form. The slope search lands on the best code at tt without mismatch. The trim bench's deck with the code set by hand and the same nested sweep (a probe, not kept) gives the worst box TC of the three supplies at each code:

.. list-table::
   :header-rows: 1

   * - code
     - 60
     - 62
     - 63
     - 64
     - 65
     - 66
     - 67
     - 68
     - 70
     - 72
   * - box TC (ppm/°C)
     - 34.0
     - 29.1
     - 26.9
     - 23.0
     - 21.0
     - 18.9
     - 20.2
     - 22.3
     - 26.5
     - 31.4

The step from 63 to 64 is 3.9 ppm/°C against about 2 for the others, because at the carry into bit 6 six switches change state at once. ``tests/test_trim_bench.py`` runs the bench's lines from the slopes to the code on straight lines of VREF and compares the code with ``gwaith_cells/trim.py`` on both sides of each rounding and clamping edge and of the least step, and compares the code that the bench printed for tt sample 1 (``tests/cases/trim_tt_sample_1.txt``, code 63 from -250.77 and +257.70 µV/K) with ``trim.predict_code`` on the printed slopes.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

Every row at its points on the new core, from ``signoff run signoff/bandgap.toml`` in the CI run of a clean clone of commit 3c8932b, against the first core's figures of the run of commit 87075a0:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - core at 4 µA a leg
     - first core
   * - tc (40 samples at tt)
     - at most 25 ppm/°C
     - 17.9 to 29.1, 9 over
     - 18.3 to 30.9, 11 over
   * - vref_low, vref_high (40 samples at tt)
     - 0.995 to 1.005 V
     - 0.99516, 1.0010
     - 0.99501, 1.0009
   * - noise (30 points)
     - at most 60 µVrms
     - 20.7 to 42.7
     - 38.0 to 92.9
   * - psrr at 1 kHz (30 points)
     - at least 60 dB
     - 55.0 to 62.9, 17 below
     - 45.7 to 53.5, 30 below
   * - psrr at mid code
     -
     - 59.3 to 64.7
     - 50.1 to 55.5
   * - supply_current (30 points)
     - at most 50 µA
     - 12.36 to 22.57
     - 9.24 to 15.82
   * - vref_tap_error (30 points)
     - ±0.5 mV
     - -0.146 to -0.106
     - -0.035 to -0.025
   * - bit_slope_step, bit_stack_step
     - 0.7 to 1.3
     - 0.846 to 1.091, 0.941 to 1.003
     - 0.834 to 1.052, 0.894 to 1.006
   * - a1_offset (σ of 40)
     - at most 0.12 mV
     - 0.092
     - 0.092
   * - a1_gain_low, a1_gain_high
     - at least 60 dB
     - 62.2, 62.0
     - 62.1, 62.1
   * - a1_ring
     - at most 0.1 mV
     - 0.001
     - 0.001
   * - loop_margin_load, loop_margin_open
     - at least 45°
     - 61.6 to 67.5
     - 54.1 to 63.2

vref_low is missed at ff, fs and ss on the same samples (``signoff sim signoff/bandgap.toml trim --schematic --corner CORNER``; the rows' 40 samples are run at tt). vref_tap_error is the solver's gmin and rshunt through R_F. The supply current is largest at ff, 125 °C and 1.98 V, where the review's probe gave 23.4 µA. The least rejection rose by 9.3 dB, about what R_F's pole gives at 1 kHz (9.8 dB from 12.9 to 40 MΩ), and the worst point moved from ff to fs at 125 °C and 1.62 V; the psrr row is the next step's.

Bench time
~~~~~~~~~~

The netlist of this core was timed first, in tt sample 1's trim deck from ``signoff sim signoff/bandgap.toml trim --schematic``, three runs on one otherwise idle core with ngspice 45 and the run's ``.spiceinit``, a shell script between the commands writing the clock: loading 1.4 to 1.6 s, a reset 0.56 to 0.64 s, an operating point from a close guess 0.17 to 0.19 s, and the nested sweep's 63 points 10.9 to 12.2 s, 0.17 to 0.19 s a point. A change of the code from 0 to 64 on its sources took 3.6 to 3.9 s, in gmin stepping. Against the first core (Benches above) a point costs about half as much again, and the number of swept points and resets still sets the time.

The guess decides the rest. With the guess of the step before (the first core's, brought to the new unit and current), every solve at -40 °C fell into gmin stepping, 1.7 s for one operating point at code 64, and code 127 there took up to 6 s. The guess of ``benches/bandgap_drive.inc`` therefore follows the core in more places: VREF1 and the 32 taps follow the code and the temperature (VREF1 is X plus 2 I_PTAT R4), A1's inner nodes are fitted to solutions at tt and 1.62 V over the three temperatures and codes, the inverters of the trim inputs sit at their logic levels, and the tree's 30 inner nodes at the selected tap. With it the same solve at -40 °C takes 0.16 s, and over the 40 samples a trim deck falls into gmin stepping at most twice, and 12 of them never. The loop bench cuts A1's output from VREF1 onto a node of its own, which had no guess and started at 0 V, so every one of its solves fell into gmin stepping: one operating point took 14.7 s and 2.7 s with a guess there, and the loop bench's 30 runs took 485 s against 1511 s (six runs at a time on six cores, same margins to 0.001°). Option noopiter, which the ac, loop and noise benches set below 0 °C, now moves the time of a run at -40 °C by about 1 s either way.

The trim bench's deck of tt sample 1 takes 18.7 to 19.4 s on one core: loading 1.5 s, the slope search 3.3 to 3.6 s, the tap and the trimmed operating point 1.6 to 1.9 s, and the reset and nested sweep 11.7 to 12.2 s. The sweep keeps its 63 points, which the box TC of the rows is taken from; a sweep of the upper half from a guess at 87 °C saved 1.1 s of its 6.3 s and costs a reset of 0.6 s, so it was not kept.

The benches repeat a block of solves with the nudges around the working state. ngspice's ``source`` reads its file as a new deck and replaces the circuit (a probe with a file of control lines: the circuit became the file's title), so these blocks stay in each bench.

Noise
~~~~~

``.noise`` leaves out the body of every res_xhigh_po, because the card's body is a resistor whose value is an expression of its voltage, which ngspice makes noiseless; only the heads are noisy. ``analysis.body_noise`` bounds that part by hand: each resistor of the leg network through its transfer to A1's input and the noise gain 1/β, the tap's Thevenin resistance with the five tree gates, and R_F, each through the filter's pole over 10 Hz to 100 kHz. At the worst point, sf, -40 °C, it gives 5.81 µVrms: R_F 5.20, Ra 1.30, Rb 1.15, R_TEMP_A with R3 1.43, R_TEMP_B 1.24, R4 0.12 and the string and tree 0.26 µVrms (6.59 at 27 °C and 7.59 at 125 °C, where kT grows). A second simulation checks it: the noise bench's deck at sf, -40 °C, 1.98 V with every segment a plain resistor of the card's value (``benches/plain_bodies.inc``, the run's cells.spice with sky130_fd_pr__res_xhigh_po_ renamed plain_xhigh_) gives 43.203 µVrms against 42.810 µVrms, so the bodies add 5.81 µVrms in quadrature, as by hand. Added in quadrature at each point with the bound of its temperature, the worst is 43.1 µVrms at sf, -40 °C, so the noise row holds with 28 % to spare and the leg current stays at 4 µA.

Hand comparisons
~~~~~~~~~~~~~~~~

The noise with nine arrays against the scaling from one array, at tt, 27 °C, 1.8 V. ``.noise`` with a summary of each device (the noise bench's deck with ``pts_per_summary`` set, a probe not kept) gives 27.30 µVrms in all: 19.94 µVrms from Q2's nine units, 14.33 from Q1's 72, 11.77 from A1's input pair, 1.95 from A1's other devices and 0.13 from the resistors' heads. The first core gave 53.4 µVrms from the PNPs and 16.0 from A1's pair. With AF = 1.30, nine times the units at the same current scales the PNPs' flicker power by 9^-0.3 = 0.517, twice the current by 2^-0.7 = 0.616, and β is unchanged, so the PNPs' share falls to 0.564 of the first core's. R_F's pole moves from 122 to 39.7 Hz (12.9 to 40 MΩ), which scales flicker noise integrated from 10 Hz by 0.750 (``analysis.flicker_in_band`` at both poles). By hand the PNPs give 53.4 x 0.564 x 0.750 = 22.6 µVrms against 24.55 from .noise, 8 % below, and A1's pair 16.0 x 0.750 = 12.0 against 11.77.

Supply rejection on the core at 4 µA a leg
------------------------------------------

A1 keeps plain Miller compensation from VREF1 into its output devices' gate, now 3.4 pF (one mim_w29_2x1) with 259 kΩ in series (four res_w069_rz, 64.9 kΩ each by the card) in place of 10.2 pF. Both are library cells signed off in ``signoff/primitives.toml``. The resistor moves the compensation's zero into the left half plane near the crossover, f_z = 1 / (2π Cc (Rz - 1/gm2)), about 190 kHz with 1/gm2 near 10 kΩ, which returns the phase that the three times higher crossover costs at the sense-node poles.

Where the first compensation fell short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the core of the step before (CI run of 602442f) the rejection at 1 kHz was 55.0 to 62.9 dB at the 30 points and the three codes, 17 points below 60 dB, and 59.3 to 64.7 dB at mid code. At the worst point, fs, 125 °C, 1.62 V and code 127, the ac bench's deck with VREF1 read as well (a probe) splits the 55.0 dB into 25.8 dB from VDD to VREF1 and 29.2 dB from VREF1 to VREF, where R_F's pole gives 28.0 dB and the tap ratio 1.9 dB. The loop bench gives a loop gain of 22.7 dB at 1 kHz there, so VREF1 rejects the ripple by |1 + T| (about 23 dB) and by a further 2.6 dB of the output stage's own. At code 127 and 125 °C the loop gain is only 27.7 dB at 10 Hz, because VREF1 near 1.35 V leaves the output devices about 0.26 V and little gain, so the dominant pole lies near 650 Hz and the loop gain at 1 kHz is close to its DC value.

Candidates
~~~~~~~~~~

Each candidate was drawn in a copy of ``bandgap/a1.sch`` and run with ``signoff sim signoff/bandgap.toml loop a1 ac --corner tt,ss,ff,sf,fs --schematic`` (probes, not kept), psrr the least over the 30 points and three codes:

.. list-table::
   :header-rows: 1

   * - Cc
     - Rz
     - output devices
     - psrr (dB)
     - loop margins (°)
     - a1 rows
   * - 10.2 pF
     - none
     - 2
     - 55.0
     - 61.6 to 67.5
     - gain 62.2 and 62.0 dB, ring 0.001 mV
   * - 6.8 pF
     - none
     - 2
     - 58.1 (fs, 125 °C, 1.62 V only)
     - not run
     - not run
   * - 3.4 pF
     - none
     - 2
     - 61.8
     - 37.4 to 49.6, 20 points below 45
     - ring 0.004 mV
   * - 3.4 pF
     - 259 kΩ
     - 2
     - 61.8
     - 59.0 to 68.6
     - gain 62.2 and 62.0 dB, ring 0.004 mV
   * - 1.7 pF (a one-unit MIM set, not kept)
     - 259 kΩ
     - 2
     - 63.5
     - 33.6 to 47.1, 25 points below 45
     - the kick at ff, 125 °C, 1.62 V did not end in 15 minutes
   * - 3.4 pF
     - 259 kΩ
     - 3
     - 63.3 (the 125 °C, 1.62 V points)
     - not run
     - gain 61.0 and 60.5 dB, ring 0.002 mV
   * - 3.4 pF
     - 259 kΩ
     - 4
     - 63.3
     - 58.4 to 68.0
     - gain 58.7 and 58.0 dB, missed

The fourth row is drawn. A third output device reaches the 63 dB that the plan aims at, but it raises the first stage's drain-side node and takes A1's gain to within 0.5 dB of its row, and its change of A1's offset moved VREF1 at code 127 and 125 °C to 1.402 V on one sample, outside the benches' working band; a fourth misses the gain rows. The loop gain at 1 kHz at the worst point is now 27.1 dB, 4.4 dB more than before, close to the 28.2 dB that the output stage leaves at 10 Hz there, so a smaller Cc gains little more at code 127 and 125 °C and costs margin everywhere.

Results
~~~~~~~

``signoff run signoff/bandgap.toml`` on this drawing (the run before A1 moved to the end of the netlist, below; the ac and loop rows run without mismatch and the a1 rows on A1's own netlist, so none of them moves with it, and the CI run of a clean clone of 7f29d05 gives the same figures): psrr 61.8 dB (ff, 125 °C, 1.62 V, code 127) to 75.7 dB, every point met; psrr_1m 90.2 dB or more; loop_margin_load 59.0 to 68.6° and loop_margin_open 58.9 to 68.6°, least at ff, -40 °C, 1.98 V; a1_ring at most 0.004 mV; a1_gain_low and a1_gain_high 62.2 and 62.0 dB; the noise row 20.7 to 42.7 µVrms as before. At fs, 125 °C, 1.62 V and code 127 the rejection is 62.2 dB: 32.9 dB to VREF1, of which |1 + T| is about 27.5 dB and the output stage's own 5.4 dB, and 29.3 dB from VREF1 to VREF.

A1's instance was the first in the bandgap's netlist, so its new devices took the place of the two removed capacitors in the kit's sequence of mismatch draws, and every device of the core drew other samples. With those draws vref_low missed at two of the 40 samples (0.99452 V at sample 10, 0.99483 V at sample 22), where the run before had met it at 0.99516 V. The row has no margin on this core until the curvature compensation, so A1 is now the last instance, in ``bandgap/draft.py``, so that a change inside A1 leaves the core's draws alone. With that order the trim bench gives tc 18.1 to 28.8 ppm/°C (4 over 25), vref_low 0.99538 V and vref_high 1.0009 V over the 40 samples (``signoff sim signoff/bandgap.toml trim --schematic``). The move itself drew the core's samples again, so the 0.99538 V says as little about the margin as the 0.99452 V before it.

Hand comparison
~~~~~~~~~~~~~~~

The sizing sheet's rejection (design review O4) takes A1 as a dominant pole with a gain-bandwidth product and passes the ripple to VREF1 at unit gain before feedback. With the product brought to the new loop, gm1 / (2π Cc) = 59.5 µS / (2π x 3.4 pF) = 2.78 MHz (2 µA a side in weak inversion, n = 1.3), and A1's gain of 67.0 dB from the a1 bench at tt, 27 °C, 1.62 V, ``analysis.rejection`` gives 73.0, 68.9 and 65.8 dB at codes 0, 64 and 127 there. The ac bench gives 76.7, 72.6 and 70.1 dB (``signoff sim signoff/bandgap.toml ac --corner tt --samples 0 --at temp=27 --at vdd=1.62 --schematic``), 3.7 to 4.3 dB more. The model's loop gain at 1 kHz is 4 to 5 dB above the loop bench's (39.0 against 34.9 dB at mid code), and the output stage rejects the ripple by about 8 dB of its own where the model takes none, which together account for the difference.

Curvature compensation, enable and start-up
-------------------------------------------

An earlier session's notes place a drawing of the compensation and of the start-up on a branch issue14-wip, with figures on the first core. That branch is not in this checkout, so the block was drawn again for the core at 4 µA a leg. It stands on main as a block of its own (bandgap/comp.sch, written by bandgap/draft.py) with a bench, and is not yet placed in the bandgap. Enable and start-up are not on main.

Compensation block
~~~~~~~~~~~~~~~~~~

Q3 is the centre unit of a tenth pnp_e340 (its eight outer emitters on ground), R5 runs from R5's top to Q3, and A2 (an npair_w1l05_f4 pair on a pmir_lvt_w4l1_1x1 load, its tail from a 12.9 MΩ res_w035_rf into an nmir_w2l1_1x1) holds R5's top at VREF1 through MP7. The divider R1, R2 and R7 (res_w035_div) sets VE and VC, and the two ppair_lvt_w4l1_f8 pairs, each with its n-well on its own source, deliver I1 and I2 on pins of their own, where the bandgap's sink mirror will take them.

The first drawing followed the sizing sheet of the time, Is near 160 nA through 3.71 MΩ. R5's top is then a node of about 3.9 MΩ, and A2's loop through MP7 did not settle: in a transient from power-up of a trial netlist with the block in the bandgap, R5's top wandered 0.1 V about VREF1 for 200 µs. Is is therefore ten times larger. MP7 is ten units of the Is mirror (five ppair_lvt_w4l4_f4), MP5 and MP6 are one unit each behind a 0.4 MΩ low-pass, and R5 is 299 kΩ (801 units in the hand analysis, ``analysis.TAIL_RATIO``, doc/sizing.rst). A2 carries 3.3 pF of Miller compensation (mim_w20_2x2) from MP7's gate to R5's top. With a 0.4 MΩ bias resistor A2's load sat 1.13 V below VDD at -40 °C and 1.62 V and lost R5's top by 181 mV at tt. With 12.9 MΩ and the standard pfet load of the first drawing (pmir_w4l1_1x1) the error was 5 to 10 mV at tt, ss, ff and fs, but at sf from -40 to -30 °C the sweep held R5's top near VDD, 376 mV above VREF1, with MP7 fully on and I2 at 5.3 µA: both of A2's inputs then lay above its range and neither device of its pair could raise MP7's gate, so the state held itself. The lvt load keeps the pair's drains higher, and the sweep at sf below no longer shows that state.

The steering bench (benches/steering.sp) holds VREF1 at 1.2409 V, the zero-TC value on the schematic, and both outputs at 0.35 V, and sweeps -40 to 125 °C at 1.62 V. ``signoff sim signoff/bandgap.toml steering --schematic`` on this commit's block:

.. list-table::
   :header-rows: 1

   * - corner
     - cold crossing (°C)
     - hot crossing (°C)
     - A2's error (mV)
     - I2 at -40 °C (nA)
     - I1 at 125 °C (nA)
   * - tt
     - -12.9
     - 87.9
     - -10.7 to -2.9
     - 105
     - 183
   * - ss
     - -12.6
     - 88.2
     - -6.3 to -2.7
     - 92
     - 161
   * - ff
     - -13.3
     - 87.5
     - -29.9 to -3.1
     - 123
     - 209
   * - sf
     - -14.1
     - 87.1
     - -5.3 to -2.7
     - 104
     - 187
   * - fs
     - -12.5
     - 87.7
     - -141.5 to -3.3
     - 106
     - 149

The hand analysis with VREF1 held the same way (``analysis.held_crossings``, Eq. 4 with V_EB3 from the card's Gummel-Poon terms) puts the crossings at 88.17 °C and -12.75 °C, within 0.25 °C of the bench at tt (tests/test_analysis.py::test_held_crossings_against_the_steering_bench).

A2's error grows with temperature at fs, to 141 mV at 125 °C, where R5's top falls below VREF1 while MP7's gate rises to within 0.1 V of VDD; Is, and with it I1, is then 19 % low at that corner. The cause is not found yet. The nfet diode from R5's top to VREF1 (nsw_w2_f2) limits R5's top to a threshold above VREF1 after an overshoot.

Placing it in the bandgap
~~~~~~~~~~~~~~~~~~~~~~~~~

Trial netlists put the block into the bandgap after A1, with I1 and I2 into an nfet mirror (nmir_w2l1_1x1) that sinks from X; none of them is committed. With A2's standard load the operating points landed in a second state at most points: VREF1 near VDD, MP7's gate low, the steering tails and with them the sink drawing several µA from X, so that the legs starve and A1 drives VREF1 up. A 0.4 MΩ resistor in the sink's output bounds the sink near 2 µA and stays in every later trial. With it, operating points at tt over -40, 27 and 125 °C and 1.62, 1.8 and 1.98 V, solved in ngspice without signoff's hsa setting, still failed at three of nine points; under signoff the op bench read VREF 52 and 61 mV away from its tap at two of its six points and 79 µA of supply at a third, and the trim bench's first solve (code 0, -40 °C) landed at 1.78 V.

With A2's lvt load, and nodesets for the block's nodes fitted at tt and 1.62 V, the trial solved every point (``signoff sim signoff/bandgap.toml op trim --corner tt --samples 0 --schematic`` on the trial netlist):

- op bench: 15.9 to 22.1 µA of supply and VREF -0.127 mV from its tap at all six points;
- trim bench without mismatch: 9.66 ppm/°C at code 62 and tap 20, VREF from 0.9992 to 1.0009 V, against 18.9 ppm/°C for the core without the block.

The trim bench took 56 s for that sample, against about 19 s without the block. The nested sweep's 63 points take 0.27 s each against 0.15 s (the block adds about 200 devices, dummies included), and at 1.62 V the three coldest points leave the working state, so all 21 points of that supply are solved one by one. At that cost the trim bench over 40 samples and its second run under the TC-switch fault would add about half an hour to the bandgap's signoff run, which already stands near its budget of 30 minutes (CI time). The block therefore stays out of the bandgap until the benches are made faster (fewer swept points and guesses that hold at 1.62 V and -40 °C) and A2's error at fs is understood, and the tc row stays missed on the core without it.

Start-up trials
~~~~~~~~~~~~~~~

The same trial netlists carried DIS (nfet pull-downs on VREF1, A1's and A2's bias and the start-up node, pfet pull-ups on the gates of A1's output devices and of the Is mirror), a current-mode injector into the gate of A1's output devices, two RC delays of res_w035_rf and MIM, the tap follower with its T-switch and the two-gate R_F bypass. Each variant was run as a 10 µs ramp from all zero at tt, 27 °C and 1.98 V, 80 to 200 µs long, in ngspice without signoff's hsa setting. One variant settled: the injector released when four copies of Is (then 160 nA) exceeded the current of a 5.7 MΩ bias resistor, a replica of one output device switched onto the output devices' gate while injecting, VREF1 at 1.237 V and VREF at 1.005 V from 60 µs, but with R5's top still wandering (A2 before its Miller compensation). Every later variant, with the corrected A2, cycled with a period of 15 to 35 µs between an overshoot of VREF1 to VDD and a half-started state near 0.5 V, or held a half-started state. Four mechanisms were seen:

- below about 0.8 V on VREF1 A1's input pair leaves its common-mode range, so A1 holds its output device off and only the injector can lift VREF1;
- A1 captures VREF1 from below with an overshoot, because the sense nodes and Q1's emitters lag VREF1 by about a microsecond while A1 slews the output device's gate;
- an overshoot near VDD strands R5's top above VREF1 and takes A2 out of its range, which opens the Is mirror and the sink;
- an injector whose current fades as the sense current grows has a stable state at its own threshold, below the working point.

The startup row, the injector's off current, the supply current with DIS high and the two start-up faults of the specification are therefore not built on main, and their rows stay in signoff/pending. The next attempt starts from the lvt load and the bounded sink, which give the compensated core one operating point at tt, and must bring VREF1 up at a rate that A1's loop can follow (a replica-limited injector current that A1 trims before release was the closest).

CI time
-------

We time ``.ci/run`` on a clean clone under ``taskset -c 0,1``, with other runs kept off those two cores. The budgets are the specification's 60 minutes for the whole run and 30 minutes for the bandgap's signoff run (spec and faults) on the schematic, which leaves room for the extracted netlist. The runs measured so far, oldest first:

.. list-table::
   :header-rows: 1

   * - commit
     - what it added
     - CI (s)
     - bandgap spec + faults (s)
   * - bec557e
     - A1 alone
     - 162
     - no bandgap run
   * - 0226b88
     - core and trim, before the loop and noise benches
     - 1577
     - 860 of it the faults
   * - f4a0a76, 0a2ba1a
     - the trim bench's nested sweep
     - about 2010
     - 696 of it the faults
   * - 72e9455
     - A1's plain Miller compensation, the kick on every mismatch sample
     - 2499
     - not recorded
   * - 8f6754c
     - a kick that does not move OUT fails the ring row
     - 2471
     - not recorded
   * - 4d4f924
     - the kick on the corner runs only
     - 1642
     - 1050 + 456
   * - 4758687
     - documents only
     - 1609
     - not recorded
   * - 57b85a0
     - documents only
     - 1656
     - not recorded
   * - 2ce10a7
     - documents and a test (another machine)
     - 2295
     - 1517 + 613
   * - 748c89b
     - checks' cases and documents (issue 19), with other runs on the six other cores and a timing probe on core 0 for about two minutes
     - 1920
     - 1238 + 528
   * - 3c8932b
     - the core at 4 µA a leg with the slope search in the trim bench (issue 20), with other runs on the six other cores
     - 2722
     - 1473 + 1081
   * - 602442f
     - benches within the time budget (issue 21), with other runs on the six other cores
     - 1848
     - 932 + 745
   * - 7f29d05
     - A1's compensation of 3.4 pF and 259 kΩ (issue 22), with other runs on the six other cores
     - 1941
     - 981 + 774

On the first core's benches (4d4f924 to 2ce10a7) CI took 1609 to 1920 s on this machine and 2295 s on another, so the machine and the load beside the two cores move it by 40 %. The worst run so far, 2722 s (45.4 min, 3c8932b), holds the 60-minute limit with 15 minutes to spare; its bandgap run took 2554 s, over the budget of 30 minutes, because the new core's netlist solves more slowly and its guess sent the solves at -40 °C into gmin stepping. With the benches of 602442f (Core at 4 µA a leg, Bench time) the bandgap's run took 1677 s (28.0 min) and CI 1848 s (30.8 min), and with A1's new compensation (7f29d05) 1755 s (29.3 min) and 1941 s (32.4 min). Held against the 40 % spread, the bandgap's run could reach 39 minutes on the slower machine, so its budget is not yet safe, and the curvature compensation and the extracted netlist will add to it.

The bandgap's run of 602442f by bench, from the run folders of the same clone (the time from each run's command file to its log, added over both cores):

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - seconds in all
     - mean a run (s)
     - largest run (s)
   * - trim
     - 40
     - 789
     - 19.7
     - 23.3
   * - loop
     - 30
     - 446
     - 14.9
     - 37.2
   * - ac
     - 30
     - 210
     - 7.0
     - 14.5
   * - bits
     - 8
     - 132
     - 16.5
     - 19.1
   * - noise
     - 30
     - 116
     - 3.9
     - 9.0
   * - op
     - 30
     - 92
     - 3.1
     - 6.6
   * - a1
     - 55
     - 61
     - 1.1
     - 14.5
   * - fault r3_half (op)
     - 30
     - 271
     - 9.0
     - 23.1
   * - fault tc_switch_long (trim)
     - 40
     - 1459
     - 36.5
     - 55.4

The TC-switch fault's trim runs take nearly twice the clean ones, because the patched stack moves the core away from the guess; it is now the largest single part of the bandgap's run (740 s of wall time against 932 s for the whole spec check).

The run of 4d4f924 in detail, read from its log, where pytest prints its time and signoff prints each check's:

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
     - contents
   * - apt
     - 2
     - make, patch, rsync, python3-venv (already installed)
   * - build
     - 21
     - virtual environment and pip install, the library cells, the xschem netlists of the bandgap's schematics and the loop view
   * - pytest
     - 13
     - 539 cases, the xschem and ngspice runs among them
   * - signoff bandgap, spec
     - 1050
     - the trim bench over 40 samples at tt; the op, ac, loop and noise benches at 30 points; the single-bit bench at 8 points; the a1 bench at five corners and 40 samples
   * - signoff bandgap, faults
     - 456
     - r3_half (the op bench's 30 points on the patched copy) and tc_switch_long (the trim bench's 40 samples on the patched copy)
   * - signoff primitives
     - about 245
     - drc (48 s), lvs (46 s), pex (53 s), the benches (78 s) and four faults (18 s)
   * - wires, check-layout
     - about 5
     - signoff extract of the rings and routes, the own layout check

In the spec check the benches' runs add up, over both cores, to 894 s for the loop bench, 464 s for the trim bench, 233 s for the single-bit bench, 185 s for the ac bench, 115 s for the noise bench, 96 s for the op bench and 95 s for the a1 bench (run folders of the same clone). The a1 bench took 1335 s in the run of 8f6754c, when every mismatch sample also ran the kick's transient, which only the a1_ring row's corner runs read, and that commit's whole CI took 2471 s. The loop bench's ac analyses each solve their operating point again, and it is now the largest part.
