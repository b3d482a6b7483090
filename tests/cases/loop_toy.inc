* A two-pole loop in place of the bandgap, for tests/test_loop_bench.py: the loop bench's control block runs
* on it, and its margin is checked against the exact figure of T(s) = T0 / ((1 + s/p1) (1 + s/p2)).
* Stage 1: gm1 (set by the TC code read from the trim inputs, through `slope` and `hump`) into
* 1 Mohm || c1, pole p1. Stage 2: gm2 = 100 uS into r2 = 100 kohm at A1OUT, which the bench joins to VREF1,
* loaded by 100 kohm and c2 there: gain 5 and pole p2 (sense = -1 turns the loop into positive feedback).
* VREF1 settles at vtarget T0 / (1 + T0), and VREF is `ratio` times VREF1.
.param vdd = 1.8 ac_vdd = 0 at_temp = 27 at_code = 64
.param bit_tc0=0 bit_tc1=0 bit_tc2=0 bit_tc3=0 bit_tc4=0 bit_tc5=0 bit_tc6=0
.param bit_amp0=0 bit_amp1=0 bit_amp2=0 bit_amp3=0 bit_amp4=0
.param gm1 = 1e-4 slope = 1 hump = 0 c1 = 1.5915e-9 c2 = 15.915e-12 vtarget = 1.25 sense = 1 ratio = 0.81
* the guess of VREF1 that the loop bench puts on A1's side of the cut, as benches/bandgap_drive.inc does
.param guess_vref1 = {vtarget}
Vsupply vdd 0 dc {vdd}
Vtc0 tc0 0 dc {bit_tc0 * vdd}
Vtc1 tc1 0 dc {bit_tc1 * vdd}
Vtc2 tc2 0 dc {bit_tc2 * vdd}
Vtc3 tc3 0 dc {bit_tc3 * vdd}
Vtc4 tc4 0 dc {bit_tc4 * vdd}
Vtc5 tc5 0 dc {bit_tc5 * vdd}
Vtc6 tc6 0 dc {bit_tc6 * vdd}
.subckt bandgap_loop VDD VSS VREF VREF1 TC0 TC1 TC2 TC3 TC4 TC5 TC6 AMP0 AMP1 AMP2 AMP3 AMP4 IB A1OUT
Bcode code VSS V = (v(TC0) + 2 * v(TC1) + 4 * v(TC2) + 8 * v(TC3) + 16 * v(TC4) + 32 * v(TC5)
+ + 64 * v(TC6)) / 1.8
Bone VSS n1 I = {gm1} * (1 + {slope} * v(code) / 127 + {hump} * v(code) * (127 - v(code)) / 16129)
+ * (v(ref) - v(VREF1))
Vref ref VSS {vtarget}
R1 n1 VSS 1e6
C1 n1 VSS {c1}
Gtwo VSS A1OUT n1 VSS {1e-4 * sense}
R2 A1OUT VSS 1e5
Rload VREF1 VSS 1e5
C2 VREF1 VSS {c2}
Eout VREF VSS VREF1 VSS {ratio}
.ends
