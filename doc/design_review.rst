Design review
=============

This is the project's table for the design review of the plan, with one row for every finding. Rows S1 to S4 hold the cases of a second reading of the plan, each entered because it held for the plan as written.
The severity of rows L, B and O is the one the review gives, and that of rows S1 to S4, which came without one, is the project's. Then come the second round of the review, after the primitive library: its R findings with the severity it gives, and its check of A1's offset budget, whose severity is the project's. The last rows hold the third round, after the bandgap's schematic: its T findings with the severity it gives.
The state column names the run or test that covers a finding, or says planned.

.. list-table::
   :header-rows: 1
   :widths: 12 8 22 22 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - State today
   * - L1, start-up cannot lift VREF1
     - blocker
     - At ss, -40 °C and 1.62 V from all zero, a MOS follower from the F node (two junction drops, 1.5 V cold and 1.0 V hot) reaches 0.6 to 0.8 V less than F, below the final 1.22 V. The core can rest half started at the hot end.
     - The start-up is current-mode. A pfet injector into A1 is released when a mirror of A1's output device reads about a third of its nominal current, and DIS holds it off. O3 later replaced it with an nfet injector released on the leg B current.
     - The startup row of signoff/bandgap.toml at ss -40 °C 1.62 V, ff 125 °C 1.62 and 1.98 V and tt, the fault "start-up injector removed", and an op-point check that the injector carries below 1 nA at ff 125 °C.
     - planned: the startup row, the fault "start-up injector removed" and the op-point check of the injector; not built yet on main: start-up trials on the core at 4 µA a leg did not settle (doc/design_notes.rst, Start-up trials)
   * - L2, steering pairs run out of headroom cold
     - serious
     - At -40 °C and 1.62 V a pfet_01v8 pair gated near 0.9 V has its source near 1.5 V, which leaves about 0.1 V for the tail. The tail leaves saturation and I1 and I2 collapse at the cold end, where I2 is needed.
     - The pairs are pfet_01v8_lvt and compare V_EB3, which does not depend on the TC code. The ABBA generator has lvt forms, and A1 has an nfet input pair.
     - The hand analysis of Eq. 4 at -40 °C (tests/test_analysis.py::test_tail_headroom_against_hand_value and ::test_crossings_against_a_temperature_table, and the curvature compensation section of doc/sizing.rst) and the schematic sweep of I1 and I2 at ss 1.62 V.
     - passing on paper: both tests pass in make pytest, and doc/sizing.rst (make sizing) leaves 397 mV to the tails at -40 °C, 1.62 V and code 127, taking 0.50 V of source-gate voltage for the lvt pairs (first cut); passing: the ABBA generator's lvt form, ppair_lvt_w4l1_f8, is clean in drc, lvs and pex and meets pair_offset in signoff run signoff/primitives.toml; measured on the compensation block (bandgap/comp.sch, not yet in the bandgap): the steering bench (benches/steering.sp, signoff sim signoff/bandgap.toml steering --schematic) at 1.62 V puts the crossings at -12.6 and 88.2 °C at ss and holds R5's top within 2.7 to 30 mV of VREF1 at tt, ss, ff and sf; missed: at fs R5's top falls 141 mV below VREF1 at 125 °C (doc/design_notes.rst, Compensation block); with A2's first, standard pfet load its inputs left their range at sf from -40 to -30 °C, which the lvt load removed
   * - L3, PMOS bypass switches of R_TEMP have too little overdrive
     - blocker
     - With the stack between 0.5 and 1.0 V, a pfet switch at its bottom at 125 °C sees about 0.5 V of gate-source voltage against a threshold near 0.5 V. Its on-resistance is many units and the code steps are not monotonic.
     - The stacks move into the emitter legs. Every switch is an nfet in an isolated p-well with its body on the lower terminal of its segment, sized by simulation.
     - A bench of ΔS for every single bit at ss -40 °C 1.62 V and ff 125 °C 1.98 V, and the tc row over 40 samples.
     - passing: the isolated nfet switch generator, three cells clean in drc, lvs and pex in signoff run signoff/primitives.toml, and benches/switch.sp (signoff sim signoff/primitives.toml switch) gives nsw_lvt_w20_f100 84 Ω at ss -40 °C with its source at 1.0 V and 5 Ω at ff 125 °C at 0.5 V, with the gate at 1.62 V. The plan has since made every switch a transmission gate (second round): tg_lvt_n50_p200 and tg_lvt_n50_p240 are clean in drc, lvs and pex in signoff run signoff/primitives.toml, and benches/tgate.sp (signoff sim signoff/primitives.toml tgate --corner ss,tt,ff) gives 62.3 Ω at ss -40 °C 1.62 V with both ends at 1.0 V and 30.4 Ω at ff 125 °C 1.98 V at 0.5 V; met on the schematic: the rows bit_slope_step and bit_stack_step (benches/bits.sp, signoff sim signoff/bandgap.toml bits --corner ss,ff --schematic) give every single bit's step of one sign and 0.834 to 1.052 (slope) and 0.894 to 1.006 (each stack) of its binary weight at ss -40 °C and ff 125 °C at 1.62 and 1.98 V, pending while the bandgap has no layout; missed: the tc row over 40 samples (see R1)
   * - L4, the start-up figure has no defined end
     - serious
     - A deck that measures the first crossing into ±0.1 % reports a ringing output as settled, and a deck with no final value has no band.
     - The band is taken about the operating-point value. The figure is the last time outside the band within a 200 µs window, and 200 is printed when the output never settles.
     - The startup bench, checked once against an RC of 33 kΩ and 100 pF (22.8 µs to 0.1 %).
     - planned: the RC check of the startup bench; not built yet
   * - L5, the 20 x L trim switch may not fail the VREF rows
     - serious
     - The amplitude tree carries no DC current, so a 20 x L gate there changes only the settling. A 20 x L TC switch is partly absorbed by the trim of each sample.
     - The TC-switch fault is run as the specification names it and, if it is not caught, stays a listed miss with its figures. A second fault (the R_F bypass gate at 20 x L) must fail the startup row. The trim bench clamps Eq. 6 to 0..127 and reports ΔS near zero as an error.
     - The faults "one TC bypass switch, on at the nominal code, at 20 x L" (vref_low or vref_high) and "the R_F bypass gate at 20 x L" (startup), and the trim arithmetic's pytest cases of a clamped code and of ΔS = 0 (tests/test_trim.py::test_code_clamps_to_range and ::test_step_near_zero_or_reversed_fails).
     - passing: both trim tests pass in make pytest; built: the fault tc_switch_long in signoff/bandgap.toml (tests/faults/tc_switch_long.patch, bit 5 of stack A at 20 x L), first a listed miss in signoff/pending because spec:vref_low failed without it: at tt without mismatch it moves the trim to code 69 (65 clean), tc to 25.9 ppm/°C (18.5) and vref_min to 0.99416 V (0.99735), and the change from 1.62 to 1.98 V to 0.294 % (0.025 %) (signoff sim signoff/bandgap.toml trim --corner tt --samples 0 --schematic on a patched copy); caught with A1's Miller compensation, where the clean copy meets vref_low at tt over 40 samples (least 0.99501 V) and the patched copy gives 0.99235 to 0.99576 V, 31 of 40 below 0.995 V (signoff sim signoff/bandgap.toml trim --schematic on a patched copy); planned: the fault 'the R_F bypass gate at 20 x L'; not built yet
   * - B1, noise misses the limit at the first-cut point
     - blocker
     - About 30 nV/√Hz at A1's input, times a noise gain of 11 and 0.817 at the tap, over the 17 kHz pole of 90 kΩ and 100 pF, gives about 45 µVrms. Flicker noise of a 300 µm² pair adds about 30 µVrms, so the total is over 60 µVrms.
     - Ra = Rb of at least 4 R3, a larger A1 input pair and R_F with the 100 pF load, bypassed during start-up. After O1 and O4 the pair is 3000 µm² per device (first cut) and R_F is 5 to 10 MΩ.
     - The noise row of signoff/bandgap.toml at every corner, and the sizing sheet's noise estimate (doc/sizing.rst, output noise) compared with .noise at one point.
     - first cut: doc/sizing.rst (make sizing) estimates 21.2 µVrms at mid code, most of it A1's flicker noise with the coefficient that benches/flicker.sp measures on one device of npair_w10l5_f60; passing: the ABBA pair generator, with npair_w10l5_f60 at 3000 µm² of gate per device clean in drc, lvs and pex and meeting pair_offset in signoff run signoff/primitives.toml; missed on the schematic: the noise row (benches/noise.sp, signoff sim signoff/bandgap.toml noise --corner tt,ss,ff,sf,fs --schematic) gives 38.0 to 92.9 µVrms, 12 of 30 points above 60 µVrms, worst at sf, -40 °C; .noise puts 53.4 of 55.8 µVrms at tt, 27 °C on the flicker noise of the kit's PNP card, which this finding's budget left out, and 16.0 µVrms on A1's pair against the sheet's 6.15 µVrms (design notes, Loop, supply rejection and noise); the resistor bodies are noiseless in ngspice with the kit's card; pending in signoff/pending
   * - B2, the resistor model has no temperature dependence
     - serious
     - The installed res_xhigh_po cards give 7078 Ω at -40 °C and 7071 Ω at 125 °C, while the material has a TC1 near -1.5e-3 per °C. Idd, Is and the steering crossings can be off by 20 % or more at the ends, and the supply current at ff 125 °C 1.98 V can come close to the limit.
     - The supply current aims at about 21 µA typical. The core is characterised with a corrected resistor model beside the kit's, and the datasheet states which figures assume the kit's model.
     - The study study:resistor_tc and the supply_current row at every corner.
     - measured on the schematic with the kit's card: the supply_current row (benches/op.sp, signoff sim signoff/bandgap.toml op --corner tt,ss,ff,sf,fs --schematic) gives 9.24 to 15.82 µA at its 30 points against 50 µA, without curvature compensation, DIS and start-up; planned: study:resistor_tc; not built yet
   * - B3, switch wells at VDD spoil PSRR
     - serious
     - Pfet bypass switches several millimetres wide in n-wells at VDD couple supply ripple into the stacks through the well junctions, about -54 dB at 1 kHz against a limit of 60 dB.
     - No switch well is tied to VDD. The switches are nfets in isolated p-wells, and the change of their on-resistance from 1.62 to 1.98 V times I_PTAT is budgeted (first cut below 100 Ω per stack).
     - The psrr row at every corner.
     - passing in layout: every switch cell has its body and its deep n-well on pins of their own (BODY, DNW), and in the transmission gates (tg_* cells) the pfet's n-well is the DNW pin, so it can sit on the segment's upper terminal; benches/tgate.sp puts it there; met on the schematic: the single-bit rows (see L3); met on the schematic on the core at 4 µA a leg: the psrr row (benches/ac.sp) gives 61.8 to 75.7 dB at 1 kHz at every point and code 0, 64 and 127 with R_F of 40 MΩ and A1's Miller compensation of 3.4 pF and 259 kΩ (signoff run signoff/bandgap.toml, doc/design_notes.rst, Supply rejection on the core at 4 µA a leg); first core: the psrr row (benches/ac.sp) gives 45.7 to 53.5 dB at 1 kHz with A1's plain Miller compensation, every one of the 30 points below 60 dB and the least at code 127, 125 °C and 1.62 V, where A1's output device is short of headroom, and 50.1 to 55.5 dB at mid code (signoff run signoff/bandgap.toml of commit 87075a0); the indirect compensation had given 52.3 to 66.7 dB and 60.2 dB or more at mid code (commit 5794d30) but oscillated; the stacks' wells are not the path that limits it
   * - B4, CI cannot finish in 60 minutes on 2 cores
     - serious
     - About 300 simulations of the RC-extracted bandgap (40 trim samples, 30 points for each of the ac, noise and op rows, 20 start-up transients and the faults) at 10 to 60 s each take more than an hour on two cores.
     - A time table measured under taskset -c 0,1 is kept in the design notes. The trim bench has a short form of about 46 DC points per sample, the start-up window is bounded, and make runs with -j2.
     - The time table in doc/design_notes.rst, and the duration of CI on every landing.
     - passing: the CI time table in doc/design_notes.rst, measured under taskset -c 0,1 on a clean clone for every CI step and for each bench of the bandgap; with the bandgap's core at 4 µA a leg on its schematic (trim bench over 40 samples at tt, op, ac, loop, noise, single-bit and a1 benches, faults r3_half and tc_switch_long) .ci/run took 1848 s on a clean clone of commit 602442f, 745 s of it the two faults, and 2722 s at 3c8932b before the benches were brought within the budget; it grows with every block, and the bandgap's RC-extracted benches are not in it yet
   * - B5, tap 16 gives 1.0 V only with the right ratio
     - serious
     - The zero-TC VREF1 of this core is about 1.224 V, not the 1.25 V the first plan assumed. A string designed for 1.25 V puts 1.000 V near tap 8 and leaves less trim range on one side.
     - Tap 16 is placed at a ratio of about 0.817, confirmed from the schematic's VREF1.
     - The amp_code that the trim bench prints, expected within 16 ± 8 at tt, and on paper tests/test_analysis.py::test_tap_ratio_for_one_volt and ::test_string_against_the_review.
     - passing on paper: both tests pass in make pytest, and doc/sizing.rst (make sizing) puts tap 16 at a ratio of 0.8129 for the modelled VREF1 of 1.2302 V, amplitude code 16; measured on the schematic: the trim bench gives amp_code 10 at tt without mismatch and 5 to 14 over 40 samples at tt (signoff sim signoff/bandgap.toml trim), inside 16 ± 8 but 6 taps low, because VREF1 is trimmed to 1.2353 V rather than 1.2302 V and a string segment is about 18 % below the sheet's 650 Ω (design notes, Bandgap on the schematic); the least code over 200 samples at five corners is 4
   * - O1, the core's noise and offset gain is about 19.5, not 11
     - serious
     - At tt, 27 °C and mid code (R3 = 26.9 kΩ, R_TEMP = 47.8 kΩ, Ra = Rb = 107.6 kΩ, R4 = 65 kΩ) the leg dividers give 0.449 and 0.361 and R4 against the legs gives 0.582, so β = 0.051. Every input-referred source is 1.77 times larger than budgeted, about 106 µVrms.
     - The hand analysis computes β from the leg network at every code and corner. The A1 pair is sized for that gain (first cut 3000 µm² per device), and the output filter pole moves down (O4).
     - β from the leg network at codes 0, 63.5 and 127 in doc/sizing.rst (tests/test_analysis.py::test_beta_against_the_review), the sizing sheet's noise estimate compared with .noise at one point, and the noise row at every corner.
     - passing on paper: the test passes in make pytest (β = 0.0512 at the review's values), and doc/sizing.rst (make sizing) gives 1/β = 11.3, 18.2 and 26.8 at codes 0, 63.5 and 127; passing: the ABBA pair generator, with npair_w10l5_f60 at 3000 µm² of gate per device clean in drc, lvs and pex and meeting pair_offset in signoff run signoff/primitives.toml; compared: the loop bench (benches/loop.sp) gives 37.31 dB of loop gain at tt, 27 °C, 1.8 V and code 64, against 37.3 dB by hand from A1's stages and β = 0.0548 (design notes, Loop, supply rejection and noise); missed: the noise row (see B1)
   * - O2, VREF cannot settle to 0.1 % in 100 µs through the tap and R_F
     - blocker
     - Tap 16 of a 2 µA string has a Thevenin resistance of 91.5 kΩ, so 100 pF charges with τ of at least 9.2 µs. With the bypass released after 30 µs, VREF is still 38 mV short and needs about 400 µs more through R_F (τ = 109 µs), and the bench prints 200.
     - VREF is charged in two phases, first by a follower of the selected tap (on only during start-up), then through the R_F bypass gate. The release delay is taken from the settling check at the worst corner, and the string current is kept as a knob.
     - The start-up check in the sizing sheet (doc/sizing.rst, start-up, with tests/test_analysis.py::test_settling_against_the_review and ::test_startup_budget_adds_up), the startup row at every corner and crossing, and the fault "the R_F bypass gate at 20 x L".
     - first cut: both tests pass in make pytest, and doc/sizing.rst (make sizing) opens the bypass 74 µs after the ramp begins at res high and -40 °C with a 2 µA string (57.5 µs at 4 µA); planned: the startup row and the fault "the R_F bypass gate at 20 x L"; not built yet
   * - O3, the start-up injector has the wrong sign or never releases
     - serious
     - A pfet sourcing into the gate of A1's output pfet turns the output off and leaves VREF1 at 0 V. A pfet sourcing 10 µA into VREF1 against a load of about 7 µA lifts VREF1 past its target, the sense of A1's output current reads zero, and VREF1 stays near 1.56 V.
     - An nfet injector sinks current from the gate of the output pfet. It is released when a copy of the leg B current reaches about a third of its nominal value.
     - The startup row from all zero at every corner, the fault "start-up injector removed", and the op-point check that the injector carries below 1 nA at ff 125 °C.
     - planned: the startup row, the fault "start-up injector removed" and the op-point check of the injector; not built yet on main: in the start-up trials an nfet injector into the output devices' gate, released on four copies of Is, settled in one variant and cycled in the others (doc/design_notes.rst, Start-up trials)
   * - O4, the sense-node poles cap A1's loop gain
     - serious
     - Rejection of 60 dB at 1 kHz needs a loop gain of at least 57 dB (crossover near 0.69 MHz). Nodes A and B, driven from 48 and 39 kΩ with about 2.4 pF of gate, add poles at 1.37 and 1.71 MHz, so the crossover stays near 0.3 MHz and with β = 0.051 the rejection is near 53 dB.
     - A1's output stage is compensated with the output gate referenced to VDD. R_F moves to 5 to 10 MΩ (pole at 160 to 320 Hz), which adds about 15 dB at 1 kHz.
     - The hand analysis of β, the poles, the margin and the 1 kHz rejection in doc/sizing.rst (tests/test_analysis.py::test_crossover_and_margin_against_one_pole_loop and ::test_rejection_against_hand_value), compared with the ac bench at one point, and the psrr row at every corner.
     - first cut: both tests pass in make pytest, and doc/sizing.rst (make sizing) puts the sense-node poles at 0.38 to 2.3 MHz with 5.84 pF of gate, leaves 60° at the worst code with A1 at 2.84 MHz and estimates 58.1 to 65.6 dB at 1 kHz with plain Miller compensation, below 60 dB at code 127; built: A1 (bandgap/a1.sch) takes its compensation from OUT into the inner node of its split-length load, so no capacitor ties the output device's gate to VREF1; benches/a1.sp (signoff sim signoff/bandgap.toml a1) finds 11.2 pF of gate on each input device, nearly twice the sheet's 5.84 pF; built: A1 takes 6.80 pF in series with 60 kΩ (res_w069_rz) from OUT into the load's inner node, chosen on probe decks against the sense-node poles of 11.2 pF of gate; the loop_margin_load and loop_margin_open rows (benches/loop.sp, Tian's method on build/bandgap/bandgap_loop.spice, signoff sim signoff/bandgap.toml loop --corner tt,ss,ff,sf,fs --schematic) give 43.8 to 59.6°, 29 of 30 points at 45° or more, the least at sf, -40 °C, 1.98 V; compared: the ac bench gives 68.1, 63.9 and 62.6 dB at 1 kHz at tt, 27 °C, 1.8 V against the sheet's 65.6, 61.4 and 58.1 dB; missed: the psrr row, 52.3 dB at worst (see B3); found unstable: A1's own loop through that compensation oscillates at the light load of VREF1 (a 50 fC kick into VREF1 at tt, 27 °C, 1.62 V grew into a swing of 1.02 to 1.47 V), which the loop bench's margin could not show because its cut keeps that loop closed (doc/design_notes.rst, A1's own loop); built: A1 now takes 10.2 pF of plain Miller compensation from OUT into its output device's gate, and the new a1_ring row (benches/a1.sp, a kick with the feedback open above DC) holds its settling; the loop rows give 54.1 to 63.2° at all 30 points and the psrr row falls to 45.7 to 53.6 dB, missed at every point (signoff sim signoff/bandgap.toml loop and ac --schematic); on the core at 4 µA a leg: built: A1 takes 3.4 pF with 259 kΩ (four res_w069_rz) in series from OUT into its output devices' gate; met on the schematic: the psrr row gives 61.8 to 75.7 dB at all 30 points and codes 0, 64 and 127, the loop rows 58.9 to 68.6° and a1_ring 0.004 mV (signoff run signoff/bandgap.toml, doc/design_notes.rst, Supply rejection on the core at 4 µA a leg); compared: analysis.rejection with A1's measured gain and gm1 / (2π Cc) gives 73.0, 68.9 and 65.8 dB at tt, 27 °C, 1.62 V against the ac bench's 76.7, 72.6 and 70.1 dB
   * - S1, the R_F bypass may never open
     - serious
     - A stalled delay timer leaves the bypass closed. The startup row still passes, and .noise and .ac start from a DC point with R_F in circuit, while on the chip the filter is only the 92 kΩ tap with 100 pF (about 115 µVrms).
     - The startup bench runs past the longest bypass delay and prints 200 unless the bypass is open and the follower and injector are off at the end.
     - The startup row of signoff/bandgap.toml.
     - planned: written into the bandgap:spec:startup row of signoff/pending; not built yet
   * - S2, the bias block's start-up and current are not tested
     - serious
     - A dead start-up at ss -40 °C, a resistor at half its units or a wrong slope leave the mismatch row unchanged, since it compares the four outputs with each other.
     - A bias bench ramps VDD from all zero with DIS released and checks each output against (kT/q) ln 8 / R times its mirror ratio.
     - A bench of signoff/bias.toml at every corner and both temperature ends.
     - planned: written into the bias:* row of signoff/pending; not built yet
   * - S3, a bandgap settled in a wrong state passes
     - serious
     - The startup band is taken about the operating-point value, so a core resting at 0.4 V settles within 0.1 % and passes, and noise, psrr and supply current do not catch a dead core.
     - The startup, noise, ac and op benches fail a run whose operating-point VREF lies outside 0.9 to 1.1 V, and startup checks its final value against the same band.
     - The startup, noise, psrr and supply_current rows of signoff/bandgap.toml.
     - built in the trim and op benches: a run whose core cannot be brought into the working state (VREF1 from 1.05 to 1.4 V) or whose VREF lies outside 0.9 to 1.1 V prints failing values (tc_ppm 1000, vref_min_v 0, vref_max_v 2; idd_ua 1000, vref_tap_error_mv 1000); the fault r3_half (R3 at half its units) is caught this way by spec:supply_current in signoff run signoff/bandgap.toml; built in the ac, loop and noise benches: a core outside the working state at any code, or a VREF outside 0.9 to 1.1 V at mid code, prints 0 dB, 0° or 1000 µVrms (tests/test_loop_bench.py runs the loop bench's case on a toy loop); planned: the startup bench; not built yet
   * - S4, the TC code needs readings that a 27 °C trim does not have
     - serious
     - The rows trim each sample at 27 °C and 1.8 V, but the slope search fits codes 0 and 127 over temperature. With 27 °C readings alone the code follows VREF1's level, and 0.5 mV of A1 offset times 19.5 leaves about 27 ppm/°C.
     - One trim procedure that reads only 27 °C and 1.8 V is used in the trim bench, with A1's offset budgeted for it. The slope search stays as the trim study.
     - The tc, vref_low and vref_high rows of signoff/bandgap.toml over 40 samples, the a1_offset row, and the trim study.
     - met on the schematic: A1's offset budget, the a1_offset row of signoff/bandgap.toml (benches/a1.sp, 40 samples at tt), gives 0.092 mV σ against 0.12 mV in signoff run signoff/bandgap.toml, with a Pelgrom estimate of 0.121 mV in doc/design_notes.rst; pending while A1 has no layout; the third round reversed the fix (T1): benches/trim.sp now takes the code from the slope search over temperature, and on the core at 4 µA a leg it gives tc 17.9 to 29.1 ppm/°C (9 over 25), vref_low 0.99516 V and vref_high 1.0010 V over 40 samples, where the trim at 27 °C alone gave 18.6 to 34.6 ppm/°C and vref_low 0.99492 V (doc/design_notes.rst, Core at 4 µA a leg); first core, with the trim at 27 °C alone, missed on the schematic: over 40 samples at tt, tc 18.3 to 30.9 ppm/°C (11 over 25), with vref_low met at 0.99501 V and vref_high at 1.0009 V (signoff run signoff/bandgap.toml of commit 87075a0, A1's plain Miller compensation; 18.0 to 34.4 ppm/°C and 0.99478 V with the indirect compensation of commit 5794d30), and at the other corners as in doc/design_notes.rst; the misses wait for the slope search and curvature compensation
   * - Second round, A1's offset budget of 0.12 mV σ
     - the project's: serious
     - The second round found the budget sound with a thin margin: the 3000 µm² pair gives 0.074 mV σ, and loads of about 1000 µm² at 0.2 V of overdrive add the rest.
     - The loads are pfet_01v8_lvt, because a long pfet_01v8 needs 1.31 V of source-gate voltage at ss, -40 °C and the pair would leave saturation at 1.62 V. The lvt mismatch is 1.86 times larger, so each load finger is two 20 µm devices in series, ten fingers a unit (pmir_lvt_w20l20s2_1x1, 8000 µm² of gate a unit).
     - The a1_offset row of signoff/bandgap.toml (benches/a1.sp, 40 samples at tt) and the Pelgrom estimate of pair and loads in doc/design_notes.rst.
     - met on the schematic: 0.092 mV σ in signoff run signoff/bandgap.toml; the Pelgrom estimate is 0.121 mV, so the margin is about nil; pending while A1 has no layout of its own
   * - R1, the VREF rows bind before the TC row does
     - serious
     - A bowed residue of 25 ppm/°C over 165 °C is 0.41 % peak to peak with 27 °C near the top of the bow, so VREF falls up to 0.41 % below its trimmed value; with half of a 0.26 % tap step and 0.05 % of line the worst sample reaches 0.59 %, past the ±0.5 % window, while its TC row passes.
     - The VREF window is budgeted as the residue below the 27 °C value, half a tap step and the change from 1.62 to 1.98 V, below 0.45 % in all; the TC trim to a fixed VREF1 target lets the taps step by about 0.13 %; the design aims for a worst-sample TC near 15 ppm/°C.
     - The trim bench printing the three parts of the window for every sample beside vref_min_v and vref_max_v, and the vref rows over 40 samples.
     - measured on the schematic: benches/trim.sp prints the three parts for every sample; over 40 samples at each of the five corners (signoff sim signoff/bandgap.toml trim --corner CORNER --schematic) their sum is 0.35 to 0.81 % and above 0.45 % on 11 (ss) to 37 (fs) samples: the residue 0.28 to 0.72 %, half a tap step 0.050 to 0.057 %, the line part 0.015 to 0.044 %; vref_low is missed on 1 to 17 samples a corner (least 0.99258 V at fs) and vref_high met (greatest 1.0017 V at ff); the residue follows the TC, missed until curvature compensation (issue 14); the zero-TC VREF1 moves by -4.0 mV (sf) to +5.2 mV (fs) with the MOS corner, so the fixed VREF1 target does not remove the whole process spread that the fix assumed
   * - R2, leakage into VREF through R_F
     - blocker
     - At ff, 125 °C and 1.98 V the start-up follower's off pfet leaks from VDD into VREF and any pull-down on VREF leaks to ground; through R_F of 10 MΩ, 1 nA moves VREF by 10 mV, and the trim at 27 °C cannot see it.
     - Every leakage into VREF stays below 50 pA at ff, 125 °C and 1.98 V (0.5 mV); the follower reaches VREF through a T-switch held at the tap while off, the R_F bypass gate is small, and VREF has no pull-down of its own.
     - The op bench printing VREF less the selected tap at 125 °C, and the vref rows at 125 °C.
     - measured on the schematic without the follower, its T-switch and DIS, which are not drawn yet: the vref_tap_error row (benches/op.sp, signoff sim signoff/bandgap.toml op --corner tt,ss,ff,sf,fs --schematic) gives -0.146 to -0.106 mV at its 30 points against ±0.5 mV on the core at 4 µA a leg (CI run of 3c8932b); the figure holds no junction leakage, because the cells' schematic netlists carry no diffusion areas: it is the solver's gmin and rshunt through R_F; VREF has only the small bypass gate (tg_lvt_n2_p6) beside R_F; pending while the bandgap has no layout; planned: the same row with the follower and DIS, which are not built yet
   * - R3, matching of the two TC stacks
     - moderate
     - Both stacks take the same code; their common switch resistance adds I_PTAT times its change to VREF1, but their difference enters the ΔV_EB equation and reaches VREF1 times about 11: a 5 % mismatch of 350 Ω of switch resistance that doubles over temperature shifts VREF1 by about 0.4 mV, or 2 ppm/°C.
     - The switch of each bit in stack A sits beside its twin in stack B, in the same orientation, and the single-bit bench runs on both stacks.
     - The single-bit slope bench and the TC row over 40 samples.
     - met on the schematic: the bit_stack_step row (benches/bits.sp, signoff sim signoff/bandgap.toml bits --corner ss,ff --schematic) holds each stack's single-bit steps within 0.894 to 1.006 of their binary weight at ss -40 °C and ff 125 °C at both supplies, and bit_slope_step within 0.834 to 1.052; the tc row over 40 samples is missed (see R1); planned: the twin placement in the layout; not built yet
   * - R4, the switch budget over supply was tighter than the window needs
     - moderate
     - One transmission gate (nfet_01v8_lvt 50 µm / 0.15 µm, pfet_01v8_lvt 200 µm / 0.35 µm) at ss along the path of V_EB2 changes by 52 to 61 µV from 1.62 to 1.98 V, so seven of them move VREF1 by about 0.4 mV against 0.1 mV.
     - The supply share of the stack is budgeted at 0.4 mV and the temperature share is kept at 0.2 mV.
     - The stack figure that the switch bench prints, and the vref rows at 1.62 and 1.98 V.
     - passing: benches/tgate.sp (signoff sim signoff/primitives.toml tgate --corner ss,tt,ff) gives 0.299 mV over supply and 0.125 mV over temperature for the stack of seven at ss, the worst corner (0.334 and 0.187 mV with the first 5 µm fingers); measured on the schematic: the trim bench's change of VREF from 1.62 to 1.98 V is 0.015 to 0.044 % over 40 samples at each of the five corners, inside the 0.05 % that R1 allows for it; the vref rows themselves are missed (see R1)
   * - T1, CI time cannot close with the slope search
     - blocker
     - The compensated core's trim bench costs 88 s a sample under ngbehavior=hsa, and two more 21-point sweeps for the slope search bring it to about 147 s, so the rows' 40 samples and the TC-switch fault's second run take about 98 minutes on two cores against 60.
     - Codes 0 and 127 are solved at each temperature from one solution with their sources changed, on a coarser grid than the box sweep; the reset is timed on the new netlist before the benches are written, and the trim bench is held near 20 s a sample on one core, so that the bandgap's signoff run stays within 30 minutes on two cores.
     - The design notes' CI table, measured under taskset -c 0,1 on a clean clone.
     - built: benches/trim.sp takes the code from the slope search at five temperatures, each code from one reset and solved upwards in temperature, and reads the 32 taps from one solve, 18.7 to 19.4 s a sample on one core (doc/design_notes.rst, Core at 4 µA a leg, Bench time); measured on the new netlist: a reset 0.56 to 0.64 s and a swept point 0.17 to 0.19 s; passing: CI of a clean clone of 602442f under taskset -c 0,1 took 1848 s, and its bandgap run 1677 s (932 s spec, 745 s faults) against 30 minutes (doc/design_notes.rst, CI time), with a margin that the 40 % spread between machines does not cover
   * - T2, the revised core is not sized again
     - serious
     - Q2 at 0.44 µA a unit puts V_EB2 30.6, 39.4 and 52.4 mV lower at -40, 27 and 125 °C, 132 µV/K steeper, so the zero-TC code moves from 64 to about 92; at code 0 and 125 °C VREF1 falls to 1.047 V, below the benches' working floor, and V(A) to 0.466 V, below A1's bench level. Halving R4 also halves the compensation's weight.
     - The first-cut sizing sheet is run again for the new core first; R4 of about 88 units brings zero slope back to mid code and code 0 at 125 °C back near 1.10 V; A1's bench levels and the working band follow; R5 and the divider are chosen again in the compensation step.
     - The sizing sheet for the new core, the zero-TC code and VREF1 at codes 0 and 127 that the trim and ac benches print, and the a1 rows.
     - passing: doc/sizing.rst (make sizing) gives R4 = 88 units and the zero of the fitted slope at code 62.7 in the model; measured on the schematic: the trim bench picks code 66 at tt without mismatch (signoff sim signoff/bandgap.toml trim --corner tt --samples 0 --schematic), and VREF1 is 1.1058 V at code 0 and 1.3543 V at code 127 at 125 °C and 1.62 V, inside the working band of 1.05 to 1.4 V; met on the schematic: a1_offset 0.092 mV, a1_gain_low 62.2 dB and a1_gain_high 62.0 dB with A1's bench at the new core's levels (signoff run signoff/bandgap.toml, doc/design_notes.rst, Core at 4 µA a leg); chosen again: R5 of 801 units (299 kΩ) and the divider (2530, 961 and 3107 units) in doc/sizing.rst (make sizing), with each steering tail a tenth of Is so that A2's loop sees a node of about 0.3 MΩ at R5's top, drawn as res_w035_r5 and res_w035_div in the compensation block; compared: analysis.held_crossings gives 88.17 and -12.75 °C against the steering bench's 87.93 and -12.93 °C at tt (tests/test_analysis.py); a trial netlist with the block placed gave 9.66 ppm/°C at tt without mismatch (doc/design_notes.rst, Placing it in the bandgap); planned: the block in the bandgap (doc/design_notes.rst, Placing it in the bandgap)
   * - T3, the supply-rejection levers do not reach 60 dB as written
     - serious
     - Above the loop's dominant pole the loop gain at 1 kHz is β gm1 / (2π f Cc), and halving every resistor leaves β unchanged, so the doubled sense-node poles add nothing unless Cc is cut; R_F of 5,400 µm is 30.9 MΩ, so the worst point comes to 55.4 dB as drawn or 57.6 dB at 7,000 µm.
     - R_F is drawn at 40 MΩ, Cc is about halved with the output device sized for the new core's 13 µA, and the margins at -40 °C are shown again by the loop rows and a1_ring. The row stays at codes 0, 64 and 127.
     - The psrr row at all 30 points and three codes, both loop rows and a1_ring.
     - built: R_F of 40 MΩ by the card, eight segments of 0.35 x 677.91 µm (res_w035_rf40; the card gives 7.37 kΩ per µm at this width, so 7,000 µm would be 51.6 MΩ), which gave 55.0 to 62.9 dB (CI run of 602442f); built: Cc cut to a third, 3.4 pF, with 259 kΩ in series to keep the margins, and A1's output stage two ppair_lvt_w4l4_f4 for the core's current (a third reached 63.3 dB but took A1's gain to 60.5 dB); met on the schematic: the psrr row 61.8 to 75.7 dB at all 30 points and codes 0, 64 and 127, the loop rows 58.9 to 68.6° with -40 °C the least, and a1_ring 0.004 mV (signoff run signoff/bandgap.toml, doc/design_notes.rst, Supply rejection on the core at 4 µA a leg); the 63 dB that the plan aims at is not reached at code 127, 125 °C and 1.62 V
   * - T4, the amplitude taps do not cover the slope-trimmed VREF1
     - moderate
     - T0 and T31 span -1.15 % to +2.17 % about tap 16, so tap 0 reaches 1.000 V only while VREF1 stays below 1.2480 V, and an fs sample that needs five taps below nominal ends at tap 0 with VREF near 1.0057 V.
     - The string's ends are sized from the segment as drawn so that tap 16 gives 1.000 V at the zero-TC VREF1 with a step near 0.13 % and the taps spanning ±2 %.
     - The amp_code that the trim bench prints, near 16 at tt without mismatch, and the vref rows over 40 samples.
     - passing: res_w069_ends_4u puts tap 16 at 1.000 V for VREF1 = 1.2409 V with the segment at its card value of 577 Ω, 0.13 % a tap and the taps at -2.08 % to +1.95 % (doc/sizing.rst); measured on the schematic: amp_code 16 at tt without mismatch and 9 to 22 over the 40 samples with the slope search (CI run of 3c8932b); met at tt: vref_low 0.99516 V and vref_high 1.0010 V over 40 samples with the slope search (doc/design_notes.rst, Core at 4 µA a leg); vref_low missed at ff, fs and ss
