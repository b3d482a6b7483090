* SUPPLY, BIAS AND TRIM INPUTS
* ac_vdd is the AC amplitude on VDD for the supply rejection; a high trim input follows VDD, as the trim
* logic that drives it will
.param ac_vdd = 0
Vsupply vdd 0 dc {vdd} ac {ac_vdd}
Ibias vdd ib 1u
.param bit_tc0=0 bit_tc1=0 bit_tc2=0 bit_tc3=0 bit_tc4=0 bit_tc5=0 bit_tc6=0
.param bit_amp0=0 bit_amp1=0 bit_amp2=0 bit_amp3=0 bit_amp4=0
Vtc0 tc0 0 dc {bit_tc0 * vdd} ac {bit_tc0 * ac_vdd}
Vtc1 tc1 0 dc {bit_tc1 * vdd} ac {bit_tc1 * ac_vdd}
Vtc2 tc2 0 dc {bit_tc2 * vdd} ac {bit_tc2 * ac_vdd}
Vtc3 tc3 0 dc {bit_tc3 * vdd} ac {bit_tc3 * ac_vdd}
Vtc4 tc4 0 dc {bit_tc4 * vdd} ac {bit_tc4 * ac_vdd}
Vtc5 tc5 0 dc {bit_tc5 * vdd} ac {bit_tc5 * ac_vdd}
Vtc6 tc6 0 dc {bit_tc6 * vdd} ac {bit_tc6 * ac_vdd}
Vamp0 amp0 0 dc {bit_amp0 * vdd} ac {bit_amp0 * ac_vdd}
Vamp1 amp1 0 dc {bit_amp1 * vdd} ac {bit_amp1 * ac_vdd}
Vamp2 amp2 0 dc {bit_amp2 * vdd} ac {bit_amp2 * ac_vdd}
Vamp3 amp3 0 dc {bit_amp3 * vdd} ac {bit_amp3 * ac_vdd}
Vamp4 amp4 0 dc {bit_amp4 * vdd} ac {bit_amp4 * ac_vdd}

* each bench places the bandgap as X_bg (bandgap, or bandgap_loop in the ac bench) and its load on VREF

* START-UP AID
* the bandgap has no start-up circuit yet; this source lifts VREF1 out of the zero and half-started states
* and carries about 25 pA at the working point, which A1 takes off its output current
Baid vdd vref1 I = 0.5u * (1 - tanh((v(vref1) - 0.7) / 0.1))

* INITIAL GUESS
* each point is a new operating point that can still land in a wrong state or far outside the rails from a
* poor guess. The guess follows the trim code,
* the temperature (at_temp) and the supply; the control block sets both parameters before each reset.
.param at_temp = 27 at_code = 64
.param guess_veb = {0.6585 - 0.00192 * (at_temp - 27)}
.param guess_ptat = {4e-6 * (at_temp + 273.15) / 300.15}
.param guess_sense = {guess_veb + guess_ptat * 373.5 * at_code}
.nodeset v(vref1)=1.23 v(x_bg.x)={guess_sense + guess_ptat * 53.78e3} v(x_bg.a)={guess_sense}
.nodeset v(x_bg.b)={guess_sense} v(x_bg.sa)={guess_veb} v(x_bg.eb)={guess_veb}
.nodeset v(x_bg.ea)={guess_veb - 1.792e-4 * (at_temp + 273.15)} v(x_bg.tap)=1.0 v(vref)=1.0
.nodeset v(x_bg.xa1.tail)={guess_sense - 0.489 + 0.00113 * (at_temp - 27)}
.nodeset v(x_bg.xa1.nd1)={vdd - 0.588 + 0.0016 * (at_temp - 27)} v(x_bg.xa1.nd2)={vdd - 0.614 + 0.00129 * (at_temp - 27)}
.nodeset v(x_bg.xa1.m1)={vdd - 0.043} v(x_bg.xa1.m2)={vdd - 0.043} v(x_bg.xrf.n0_1)=1.0
.nodeset v(x_bg.xrf.n0_2)=1.0 v(x_bg.xrf.n0_3)=1.0 v(x_bg.xrf.n0_4)=1.0 v(x_bg.xrf.n0_5)=1.0 v(x_bg.xrf.n0_6)=1.0 v(x_bg.xrf.n0_7)=1.0
* the nodes between the groups of both TC stacks follow the code
.param guess_n1 = {guess_veb + guess_ptat * 23904 * bit_tc6}
.param guess_n2 = {guess_n1 + guess_ptat * 11952 * bit_tc5}
.param guess_n3 = {guess_n2 + guess_ptat * 5976 * bit_tc4}
.param guess_n4 = {guess_n3 + guess_ptat * 2988 * bit_tc3}
.param guess_n5 = {guess_n4 + guess_ptat * 1494 * bit_tc2}
.param guess_n6 = {guess_n5 + guess_ptat * 747 * bit_tc1}
.nodeset v(x_bg.xstacka.n1)={guess_n1} v(x_bg.xstacka.n2)={guess_n2} v(x_bg.xstacka.n3)={guess_n3} v(x_bg.xstacka.n4)={guess_n4} v(x_bg.xstacka.n5)={guess_n5} v(x_bg.xstacka.n6)={guess_n6}
.nodeset v(x_bg.xstackb.n1)={guess_n1} v(x_bg.xstackb.n2)={guess_n2} v(x_bg.xstackb.n3)={guess_n3} v(x_bg.xstackb.n4)={guess_n4} v(x_bg.xstackb.n5)={guess_n5} v(x_bg.xstackb.n6)={guess_n6}
.nodeset v(x_bg.t0)=0.9792 v(x_bg.t1)=0.9805 v(x_bg.t2)=0.9818 v(x_bg.t3)=0.9831 v(x_bg.t4)=0.9844 v(x_bg.t5)=0.9857
.nodeset v(x_bg.t6)=0.9870 v(x_bg.t7)=0.9883 v(x_bg.t8)=0.9896 v(x_bg.t9)=0.9909 v(x_bg.t10)=0.9922 v(x_bg.t11)=0.9935
.nodeset v(x_bg.t12)=0.9948 v(x_bg.t13)=0.9961 v(x_bg.t14)=0.9974 v(x_bg.t15)=0.9987 v(x_bg.t16)=1.0000 v(x_bg.t17)=1.0013
.nodeset v(x_bg.t18)=1.0026 v(x_bg.t19)=1.0039 v(x_bg.t20)=1.0052 v(x_bg.t21)=1.0065 v(x_bg.t22)=1.0078 v(x_bg.t23)=1.0091
.nodeset v(x_bg.t24)=1.0104 v(x_bg.t25)=1.0117 v(x_bg.t26)=1.0130 v(x_bg.t27)=1.0143 v(x_bg.t28)=1.0156 v(x_bg.t29)=1.0169
.nodeset v(x_bg.t30)=1.0182 v(x_bg.t31)=1.0195
