v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One TC stack: seven binary groups of 373.5 ohm units, each bypassed by a transmission gate while its bit is low} 0 -300 0 0 0.3 0.3 {}
T {Written by bandgap/draft.py} 0 -340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=BOT}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=C0}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=C1}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=C2}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=C3}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=C4}
C {ipin.sym} -400 10 0 0 {name=p8 lab=C5}
C {ipin.sym} -400 40 0 0 {name=p9 lab=C6}
C {iopin.sym} -400 70 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p11 lab=VSS}
C {res_w573_rtemp_4u.sym} 0 0 0 0 {name=R}
C {lab_pin.sym} -20 0 0 0 {name=l_R_A0 lab=BOT}
C {lab_pin.sym} 220 0 0 1 {name=l_R_B0 lab=n1}
C {lab_pin.sym} -20 20 0 0 {name=l_R_A1 lab=n1}
C {lab_pin.sym} 220 20 0 1 {name=l_R_B1 lab=n2}
C {lab_pin.sym} -20 40 0 0 {name=l_R_A2 lab=n2}
C {lab_pin.sym} 220 40 0 1 {name=l_R_B2 lab=n3}
C {lab_pin.sym} -20 60 0 0 {name=l_R_A3 lab=n3}
C {lab_pin.sym} 220 60 0 1 {name=l_R_B3 lab=n4}
C {lab_pin.sym} -20 80 0 0 {name=l_R_A4 lab=n4}
C {lab_pin.sym} 220 80 0 1 {name=l_R_B4 lab=n5}
C {lab_pin.sym} -20 100 0 0 {name=l_R_A5 lab=n5}
C {lab_pin.sym} 220 100 0 1 {name=l_R_B5 lab=n6}
C {lab_pin.sym} -20 120 0 0 {name=l_R_A6 lab=n6}
C {lab_pin.sym} 220 120 0 1 {name=l_R_B6 lab=TOP}
C {lab_pin.sym} 180 180 0 1 {name=l_R_VSS lab=VSS}
C {tcbit.sym} 800 0 0 0 {name=BIT6}
C {lab_pin.sym} 780 0 0 0 {name=l_BIT6_C lab=C6}
C {lab_pin.sym} 980 60 0 1 {name=l_BIT6_UP lab=n1}
C {lab_pin.sym} 940 60 0 1 {name=l_BIT6_LO lab=BOT}
C {lab_pin.sym} 980 -60 0 1 {name=l_BIT6_VDD lab=VDD}
C {lab_pin.sym} 900 60 0 1 {name=l_BIT6_VSS lab=VSS}
C {tcbit.sym} 800 200 0 0 {name=BIT5}
C {lab_pin.sym} 780 200 0 0 {name=l_BIT5_C lab=C5}
C {lab_pin.sym} 980 260 0 1 {name=l_BIT5_UP lab=n2}
C {lab_pin.sym} 940 260 0 1 {name=l_BIT5_LO lab=n1}
C {lab_pin.sym} 980 140 0 1 {name=l_BIT5_VDD lab=VDD}
C {lab_pin.sym} 900 260 0 1 {name=l_BIT5_VSS lab=VSS}
C {tcbit.sym} 800 400 0 0 {name=BIT4}
C {lab_pin.sym} 780 400 0 0 {name=l_BIT4_C lab=C4}
C {lab_pin.sym} 980 460 0 1 {name=l_BIT4_UP lab=n3}
C {lab_pin.sym} 940 460 0 1 {name=l_BIT4_LO lab=n2}
C {lab_pin.sym} 980 340 0 1 {name=l_BIT4_VDD lab=VDD}
C {lab_pin.sym} 900 460 0 1 {name=l_BIT4_VSS lab=VSS}
C {tcbit.sym} 800 600 0 0 {name=BIT3}
C {lab_pin.sym} 780 600 0 0 {name=l_BIT3_C lab=C3}
C {lab_pin.sym} 980 660 0 1 {name=l_BIT3_UP lab=n4}
C {lab_pin.sym} 940 660 0 1 {name=l_BIT3_LO lab=n3}
C {lab_pin.sym} 980 540 0 1 {name=l_BIT3_VDD lab=VDD}
C {lab_pin.sym} 900 660 0 1 {name=l_BIT3_VSS lab=VSS}
C {tcbit.sym} 800 800 0 0 {name=BIT2}
C {lab_pin.sym} 780 800 0 0 {name=l_BIT2_C lab=C2}
C {lab_pin.sym} 980 860 0 1 {name=l_BIT2_UP lab=n5}
C {lab_pin.sym} 940 860 0 1 {name=l_BIT2_LO lab=n4}
C {lab_pin.sym} 980 740 0 1 {name=l_BIT2_VDD lab=VDD}
C {lab_pin.sym} 900 860 0 1 {name=l_BIT2_VSS lab=VSS}
C {tcbit.sym} 800 1000 0 0 {name=BIT1}
C {lab_pin.sym} 780 1000 0 0 {name=l_BIT1_C lab=C1}
C {lab_pin.sym} 980 1060 0 1 {name=l_BIT1_UP lab=n6}
C {lab_pin.sym} 940 1060 0 1 {name=l_BIT1_LO lab=n5}
C {lab_pin.sym} 980 940 0 1 {name=l_BIT1_VDD lab=VDD}
C {lab_pin.sym} 900 1060 0 1 {name=l_BIT1_VSS lab=VSS}
C {tcbit_top.sym} 800 1200 0 0 {name=BIT0}
C {lab_pin.sym} 780 1200 0 0 {name=l_BIT0_C lab=C0}
C {lab_pin.sym} 1020 1260 0 1 {name=l_BIT0_UP lab=TOP}
C {lab_pin.sym} 980 1260 0 1 {name=l_BIT0_LO lab=n6}
C {lab_pin.sym} 1020 1140 0 1 {name=l_BIT0_VDD lab=VDD}
C {lab_pin.sym} 940 1260 0 1 {name=l_BIT0_VSS lab=VSS}
