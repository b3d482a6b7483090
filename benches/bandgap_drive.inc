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
.param guess_x = {guess_sense + guess_ptat * 53.78e3}
.param guess_vref1 = {guess_x + guess_ptat * 65.74e3 + 0.002}
.param guess_tap = {guess_vref1 * (0.78928 + 0.0010429 * (16 * bit_amp4 + 8 * bit_amp3 + 4 * bit_amp2 + 2 * bit_amp1 + bit_amp0))}
.nodeset v(vref1)={guess_vref1} v(x_bg.x)={guess_x} v(x_bg.a)={guess_sense}
.nodeset v(x_bg.b)={guess_sense} v(x_bg.sa)={guess_veb} v(x_bg.eb)={guess_veb}
.nodeset v(x_bg.ea)={guess_veb - 1.792e-4 * (at_temp + 273.15)} v(x_bg.tap)={guess_tap} v(vref)={guess_tap}
* A1's inner nodes, fitted to solutions at tt and 1.62 V over the three temperatures and codes
.nodeset v(x_bg.xa1.tail)={0.7995 * guess_sense - 0.3377 + 0.000842 * (at_temp - 27)}
.nodeset v(x_bg.xa1.nd1)={vdd - 0.5747 - 0.0187 * guess_sense + 0.001622 * (at_temp - 27)}
.nodeset v(x_bg.xa1.nd2)={vdd - 0.5920 - 0.0321 * guess_sense + 0.001236 * (at_temp - 27)}
.nodeset v(x_bg.xa1.m1)={vdd - 0.043} v(x_bg.xa1.m2)={vdd - 0.043} v(x_bg.xrf.n0_1)={guess_tap}
.nodeset v(x_bg.xrf.n0_2)={guess_tap} v(x_bg.xrf.n0_3)={guess_tap} v(x_bg.xrf.n0_4)={guess_tap}
.nodeset v(x_bg.xrf.n0_5)={guess_tap} v(x_bg.xrf.n0_6)={guess_tap} v(x_bg.xrf.n0_7)={guess_tap}
* the nodes between the groups of both TC stacks follow the code
.param guess_n1 = {guess_veb + guess_ptat * 23904 * bit_tc6}
.param guess_n2 = {guess_n1 + guess_ptat * 11952 * bit_tc5}
.param guess_n3 = {guess_n2 + guess_ptat * 5976 * bit_tc4}
.param guess_n4 = {guess_n3 + guess_ptat * 2988 * bit_tc3}
.param guess_n5 = {guess_n4 + guess_ptat * 1494 * bit_tc2}
.param guess_n6 = {guess_n5 + guess_ptat * 747 * bit_tc1}
.nodeset v(x_bg.xstacka.n1)={guess_n1} v(x_bg.xstacka.n2)={guess_n2} v(x_bg.xstacka.n3)={guess_n3} v(x_bg.xstacka.n4)={guess_n4} v(x_bg.xstacka.n5)={guess_n5} v(x_bg.xstacka.n6)={guess_n6}
.nodeset v(x_bg.xstackb.n1)={guess_n1} v(x_bg.xstackb.n2)={guess_n2} v(x_bg.xstackb.n3)={guess_n3} v(x_bg.xstackb.n4)={guess_n4} v(x_bg.xstackb.n5)={guess_n5} v(x_bg.xstackb.n6)={guess_n6}
* the taps follow VREF1
.nodeset v(x_bg.t0)={guess_vref1 * 0.78928} v(x_bg.t1)={guess_vref1 * 0.79032} v(x_bg.t2)={guess_vref1 * 0.79137} v(x_bg.t3)={guess_vref1 * 0.79241}
.nodeset v(x_bg.t4)={guess_vref1 * 0.79345} v(x_bg.t5)={guess_vref1 * 0.79449} v(x_bg.t6)={guess_vref1 * 0.79554} v(x_bg.t7)={guess_vref1 * 0.79658}
.nodeset v(x_bg.t8)={guess_vref1 * 0.79762} v(x_bg.t9)={guess_vref1 * 0.79867} v(x_bg.t10)={guess_vref1 * 0.79971} v(x_bg.t11)={guess_vref1 * 0.80075}
.nodeset v(x_bg.t12)={guess_vref1 * 0.80179} v(x_bg.t13)={guess_vref1 * 0.80284} v(x_bg.t14)={guess_vref1 * 0.80388} v(x_bg.t15)={guess_vref1 * 0.80492}
.nodeset v(x_bg.t16)={guess_vref1 * 0.80597} v(x_bg.t17)={guess_vref1 * 0.80701} v(x_bg.t18)={guess_vref1 * 0.80805} v(x_bg.t19)={guess_vref1 * 0.80910}
.nodeset v(x_bg.t20)={guess_vref1 * 0.81014} v(x_bg.t21)={guess_vref1 * 0.81118} v(x_bg.t22)={guess_vref1 * 0.81222} v(x_bg.t23)={guess_vref1 * 0.81327}
.nodeset v(x_bg.t24)={guess_vref1 * 0.81431} v(x_bg.t25)={guess_vref1 * 0.81535} v(x_bg.t26)={guess_vref1 * 0.81640} v(x_bg.t27)={guess_vref1 * 0.81744}
.nodeset v(x_bg.t28)={guess_vref1 * 0.81848} v(x_bg.t29)={guess_vref1 * 0.81952} v(x_bg.t30)={guess_vref1 * 0.82057} v(x_bg.t31)={guess_vref1 * 0.82161}
* the inverters of the trim inputs and the tree's inner nodes, which a selected tap drives
.nodeset v(x_bg.xtree.s0b)={vdd * (1 - bit_amp0)} v(x_bg.xtree.s1b)={vdd * (1 - bit_amp1)} v(x_bg.xtree.s2b)={vdd * (1 - bit_amp2)} v(x_bg.xtree.s3b)={vdd * (1 - bit_amp3)} v(x_bg.xtree.s4b)={vdd * (1 - bit_amp4)}
.nodeset v(x_bg.xstacka.xbit0.cb)={vdd * (1 - bit_tc0)} v(x_bg.xstacka.xbit1.cb)={vdd * (1 - bit_tc1)} v(x_bg.xstacka.xbit2.cb)={vdd * (1 - bit_tc2)} v(x_bg.xstacka.xbit3.cb)={vdd * (1 - bit_tc3)}
.nodeset v(x_bg.xstacka.xbit4.cb)={vdd * (1 - bit_tc4)} v(x_bg.xstacka.xbit5.cb)={vdd * (1 - bit_tc5)} v(x_bg.xstacka.xbit6.cb)={vdd * (1 - bit_tc6)}
.nodeset v(x_bg.xstackb.xbit0.cb)={vdd * (1 - bit_tc0)} v(x_bg.xstackb.xbit1.cb)={vdd * (1 - bit_tc1)} v(x_bg.xstackb.xbit2.cb)={vdd * (1 - bit_tc2)} v(x_bg.xstackb.xbit3.cb)={vdd * (1 - bit_tc3)}
.nodeset v(x_bg.xstackb.xbit4.cb)={vdd * (1 - bit_tc4)} v(x_bg.xstackb.xbit5.cb)={vdd * (1 - bit_tc5)} v(x_bg.xstackb.xbit6.cb)={vdd * (1 - bit_tc6)}
.nodeset v(x_bg.xtree.xmux.h0)={guess_tap} v(x_bg.xtree.xmux.h1)={guess_tap} v(x_bg.xtree.xmux.xh0.h0)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh0.h1)={guess_tap} v(x_bg.xtree.xmux.xh0.xh0.h0)={guess_tap} v(x_bg.xtree.xmux.xh0.xh0.h1)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh0.xh0.xh0.h0)={guess_tap} v(x_bg.xtree.xmux.xh0.xh0.xh0.h1)={guess_tap} v(x_bg.xtree.xmux.xh0.xh0.xh1.h0)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh0.xh0.xh1.h1)={guess_tap} v(x_bg.xtree.xmux.xh0.xh1.h0)={guess_tap} v(x_bg.xtree.xmux.xh0.xh1.h1)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh0.xh1.xh0.h0)={guess_tap} v(x_bg.xtree.xmux.xh0.xh1.xh0.h1)={guess_tap} v(x_bg.xtree.xmux.xh0.xh1.xh1.h0)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh0.xh1.xh1.h1)={guess_tap} v(x_bg.xtree.xmux.xh1.h0)={guess_tap} v(x_bg.xtree.xmux.xh1.h1)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh1.xh0.h0)={guess_tap} v(x_bg.xtree.xmux.xh1.xh0.h1)={guess_tap} v(x_bg.xtree.xmux.xh1.xh0.xh0.h0)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh1.xh0.xh0.h1)={guess_tap} v(x_bg.xtree.xmux.xh1.xh0.xh1.h0)={guess_tap} v(x_bg.xtree.xmux.xh1.xh0.xh1.h1)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh1.xh1.h0)={guess_tap} v(x_bg.xtree.xmux.xh1.xh1.h1)={guess_tap} v(x_bg.xtree.xmux.xh1.xh1.xh0.h0)={guess_tap}
.nodeset v(x_bg.xtree.xmux.xh1.xh1.xh0.h1)={guess_tap} v(x_bg.xtree.xmux.xh1.xh1.xh1.h0)={guess_tap} v(x_bg.xtree.xmux.xh1.xh1.xh1.h1)={guess_tap}
