v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A1: nfet input pair, split-length pfet_01v8_lvt load, Miller compensation of 3.4 pF with 259 kohm in series from OUT into the output devices' gate} -20 -200 0 0 0.3 0.3 {}
T {INM (node A) drives the diode side, so OUT falls when V(A) rises above V(B)} -20 -160 0 0 0.25 0.25 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -70 0 0 {name=p2 lab=INM}
C {opin.sym} -120 -100 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=IB}
C {iopin.sym} -120 -70 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 -40 0 0 {name=p6 lab=VSS}
C {pmir_lvt_w20l20s2_1x1.sym} 0 0 0 0 {name=LOAD}
C {lab_pin.sym} -20 0 0 0 {name=l_LOAD_IN lab=nd1}
C {lab_pin.sym} 220 0 0 1 {name=l_LOAD_OUT1 lab=nd2}
C {lab_pin.sym} 220 20 0 1 {name=l_LOAD_MIN lab=m1}
C {lab_pin.sym} 220 40 0 1 {name=l_LOAD_MOUT1 lab=m2}
C {lab_pin.sym} 180 -60 0 1 {name=l_LOAD_VDD lab=VDD}
C {npair_w10l5_f60.sym} 0 400 0 0 {name=PAIR}
C {lab_pin.sym} 260 400 0 1 {name=l_PAIR_DA lab=nd1}
C {lab_pin.sym} 260 420 0 1 {name=l_PAIR_DB lab=nd2}
C {lab_pin.sym} -20 400 0 0 {name=l_PAIR_GA lab=INM}
C {lab_pin.sym} -20 420 0 0 {name=l_PAIR_GB lab=INP}
C {lab_pin.sym} 220 480 0 1 {name=l_PAIR_S lab=tail}
C {lab_pin.sym} 180 480 0 1 {name=l_PAIR_VSS lab=VSS}
C {nmir_w2l8_1x4.sym} 0 700 0 0 {name=TAIL}
C {lab_pin.sym} -20 700 0 0 {name=l_TAIL_IN lab=IB}
C {lab_pin.sym} 220 700 0 1 {name=l_TAIL_OUT1 lab=tail}
C {lab_pin.sym} 180 760 0 1 {name=l_TAIL_VSS lab=VSS}
C {ppair_lvt_w4l4_f4.sym} 600 0 0 0 {name=DRIVE}
C {lab_pin.sym} 820 0 0 1 {name=l_DRIVE_DA lab=OUT}
C {lab_pin.sym} 820 20 0 1 {name=l_DRIVE_DB lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l_DRIVE_GA lab=nd2}
C {lab_pin.sym} 580 20 0 0 {name=l_DRIVE_GB lab=nd2}
C {lab_pin.sym} 780 80 0 1 {name=l_DRIVE_S lab=VDD}
C {lab_pin.sym} 780 -60 0 1 {name=l_DRIVE_NW lab=VDD}
C {ppair_lvt_w4l4_f4.sym} 600 200 0 0 {name=DRIVE2}
C {lab_pin.sym} 820 200 0 1 {name=l_DRIVE2_DA lab=OUT}
C {lab_pin.sym} 820 220 0 1 {name=l_DRIVE2_DB lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=l_DRIVE2_GA lab=nd2}
C {lab_pin.sym} 580 220 0 0 {name=l_DRIVE2_GB lab=nd2}
C {lab_pin.sym} 780 280 0 1 {name=l_DRIVE2_S lab=VDD}
C {lab_pin.sym} 780 140 0 1 {name=l_DRIVE2_NW lab=VDD}
C {mim_w29_2x1.sym} 600 400 0 0 {name=COMP}
C {lab_pin.sym} 740 400 0 1 {name=l_COMP_TOP lab=cz}
C {lab_pin.sym} 740 420 0 1 {name=l_COMP_BOT lab=nd2}
C {res_w069_rz.sym} 600 800 0 0 {name=RZ1}
C {lab_pin.sym} 580 800 0 0 {name=l_RZ1_A0 lab=OUT}
C {lab_pin.sym} 780 800 0 1 {name=l_RZ1_B0 lab=z1}
C {lab_pin.sym} 740 860 0 1 {name=l_RZ1_VSS lab=VSS}
C {res_w069_rz.sym} 600 900 0 0 {name=RZ2}
C {lab_pin.sym} 580 900 0 0 {name=l_RZ2_A0 lab=z1}
C {lab_pin.sym} 780 900 0 1 {name=l_RZ2_B0 lab=z2}
C {lab_pin.sym} 740 960 0 1 {name=l_RZ2_VSS lab=VSS}
C {res_w069_rz.sym} 600 1000 0 0 {name=RZ3}
C {lab_pin.sym} 580 1000 0 0 {name=l_RZ3_A0 lab=z2}
C {lab_pin.sym} 780 1000 0 1 {name=l_RZ3_B0 lab=z3}
C {lab_pin.sym} 740 1060 0 1 {name=l_RZ3_VSS lab=VSS}
C {res_w069_rz.sym} 600 1100 0 0 {name=RZ4}
C {lab_pin.sym} 580 1100 0 0 {name=l_RZ4_A0 lab=z3}
C {lab_pin.sym} 780 1100 0 1 {name=l_RZ4_B0 lab=cz}
C {lab_pin.sym} 740 1160 0 1 {name=l_RZ4_VSS lab=VSS}
