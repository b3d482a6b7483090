* A loop whose |T| falls through 1 twice, for tests/test_loop_bench.py. It is the two-pole toy
* (tests/cases/loop_toy.inc) without the TC code, with a middle stage of 100 uS into a 10 kohm resistor in
* series with a parallel tank (rpeak, lpeak, cpeak), the whole shunted by a series branch (rnotch,
* lnotch, cnotch). The tank lifts |T| above 1 again past the first crossing, and the series branch cuts
* a notch into |T| before the last one.
.param vdd = 1.8 ac_vdd = 0 at_temp = 27 at_code = 64
.param bit_tc0=0 bit_tc1=0 bit_tc2=0 bit_tc3=0 bit_tc4=0 bit_tc5=0 bit_tc6=0
.param bit_amp0=0 bit_amp1=0 bit_amp2=0 bit_amp3=0 bit_amp4=0
.param gm1 = 4e-5 c1 = 1.5915e-9 c2 = 1.06e-12 vtarget = 1.25
* the guess of VREF1 that the loop bench puts on A1's side of the cut, as benches/bandgap_drive.inc does
.param guess_vref1 = {vtarget}
.param rpeak = 190e3 lpeak = 67e-3 cpeak = 4.2e-12 rnotch = 1e12 lnotch = 1e-3 cnotch = 1e-9
Vsupply vdd 0 dc {vdd}
Vtc0 tc0 0 dc {bit_tc0 * vdd}
Vtc1 tc1 0 dc {bit_tc1 * vdd}
Vtc2 tc2 0 dc {bit_tc2 * vdd}
Vtc3 tc3 0 dc {bit_tc3 * vdd}
Vtc4 tc4 0 dc {bit_tc4 * vdd}
Vtc5 tc5 0 dc {bit_tc5 * vdd}
Vtc6 tc6 0 dc {bit_tc6 * vdd}
.subckt bandgap_loop VDD VSS VREF VREF1 TC0 TC1 TC2 TC3 TC4 TC5 TC6 AMP0 AMP1 AMP2 AMP3 AMP4 IB A1OUT
Gone VSS n1 ref VREF1 {gm1}
Vref ref VSS {vtarget}
R1 n1 VSS 1e6
C1 n1 VSS {c1}

* MIDDLE STAGE
Gmiddle VSS n2 n1 VSS 1e-4
R3 n2 n3 1e4
Rpeak n3 VSS {rpeak}
Lpeak n3 VSS {lpeak}
Cpeak n3 VSS {cpeak}
Rnotch n2 n4 {rnotch}
Lnotch n4 n5 {lnotch}
Cnotch n5 VSS {cnotch}

Gtwo VSS A1OUT n2 VSS 1e-4
R2 A1OUT VSS 1e5
Rload VREF1 VSS 1e5
C2 VREF1 VSS {c2}
Eout VREF VSS VREF1 VSS 0.81
.ends
