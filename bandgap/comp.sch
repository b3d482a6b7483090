v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Curvature compensation: Q3 and R5 carry Is, A2 holds R5's top at VREF1 through MP7, and the steering pairs deliver I1 (hot) and I2 (cold) from tails of a tenth of Is} 0 -300 0 0 0.3 0.3 {}
T {Written by bandgap/draft.py} 0 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=VREF1}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p3 lab=I1}
C {opin.sym} -400 -110 0 0 {name=p4 lab=I2}
C {opin.sym} -400 -80 0 0 {name=p5 lab=G7F}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
C {pnp_e340.sym} 0 0 0 0 {name=Q3}
C {lab_pin.sym} 180 0 0 1 {name=l_Q3_E1 lab=E3}
C {lab_pin.sym} 180 20 0 1 {name=l_Q3_E8 lab=VSS}
C {lab_pin.sym} 180 40 0 1 {name=l_Q3_B lab=VSS}
C {lab_pin.sym} 140 100 0 0 {name=l_Q3_VSS lab=VSS}
C {res_w035_r5.sym} 300 0 0 0 {name=R5}
C {lab_pin.sym} 280 0 0 0 {name=l_R5_A0 lab=S5}
C {lab_pin.sym} 480 0 0 1 {name=l_R5_B0 lab=E3}
C {lab_pin.sym} 440 60 0 1 {name=l_R5_VSS lab=VSS}
C {res_w035_div.sym} 600 0 0 0 {name=DIV}
C {lab_pin.sym} 580 0 0 0 {name=l_DIV_A0 lab=VREF1}
C {lab_pin.sym} 780 0 0 1 {name=l_DIV_B0 lab=VE}
C {lab_pin.sym} 580 20 0 0 {name=l_DIV_A1 lab=VE}
C {lab_pin.sym} 780 20 0 1 {name=l_DIV_B1 lab=VC}
C {lab_pin.sym} 580 40 0 0 {name=l_DIV_A2 lab=VC}
C {lab_pin.sym} 780 40 0 1 {name=l_DIV_B2 lab=VSS}
C {lab_pin.sym} 740 100 0 1 {name=l_DIV_VSS lab=VSS}
C {res_w035_rf.sym} 0 300 0 0 {name=RA2}
C {lab_pin.sym} -20 300 0 0 {name=l_RA2_A0 lab=EN}
C {lab_pin.sym} 180 300 0 1 {name=l_RA2_B0 lab=N2}
C {lab_pin.sym} 140 360 0 1 {name=l_RA2_VSS lab=VSS}
C {nmir_w2l1_1x1.sym} 300 300 0 0 {name=A2TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l_A2TAIL_IN lab=N2}
C {lab_pin.sym} 520 300 0 1 {name=l_A2TAIL_OUT1 lab=T2}
C {lab_pin.sym} 480 360 0 1 {name=l_A2TAIL_VSS lab=VSS}
C {npair_w1l05_f4.sym} 600 300 0 0 {name=A2PAIR}
C {lab_pin.sym} 860 300 0 1 {name=l_A2PAIR_DA lab=L2}
C {lab_pin.sym} 860 320 0 1 {name=l_A2PAIR_DB lab=G7}
C {lab_pin.sym} 580 300 0 0 {name=l_A2PAIR_GA lab=S5}
C {lab_pin.sym} 580 320 0 0 {name=l_A2PAIR_GB lab=VREF1}
C {lab_pin.sym} 820 380 0 1 {name=l_A2PAIR_S lab=T2}
C {lab_pin.sym} 780 380 0 1 {name=l_A2PAIR_VSS lab=VSS}
C {pmir_lvt_w4l1_1x1.sym} 900 300 0 0 {name=A2LOAD}
C {lab_pin.sym} 880 300 0 0 {name=l_A2LOAD_IN lab=L2}
C {lab_pin.sym} 1080 300 0 1 {name=l_A2LOAD_OUT1 lab=G7}
C {lab_pin.sym} 1040 240 0 1 {name=l_A2LOAD_VDD lab=VDD}
C {mim_w20_2x2.sym} 1200 300 0 0 {name=CA2}
C {lab_pin.sym} 1340 300 0 0 {name=l_CA2_TOP lab=G7}
C {lab_pin.sym} 1340 320 0 0 {name=l_CA2_BOT lab=S5}
C {nsw_w2_f2.sym} 1500 300 0 0 {name=CLAMP}
C {lab_pin.sym} 1720 300 0 1 {name=l_CLAMP_D lab=S5}
C {lab_pin.sym} 1480 300 0 0 {name=l_CLAMP_G lab=S5}
C {lab_pin.sym} 1680 360 0 1 {name=l_CLAMP_S lab=VREF1}
C {lab_pin.sym} 1640 360 0 1 {name=l_CLAMP_BODY lab=VREF1}
C {lab_pin.sym} 1680 240 0 1 {name=l_CLAMP_DNW lab=VDD}
C {ppair_lvt_w4l4_f4.sym} 0 600 0 0 {name=MP71}
C {lab_pin.sym} 220 600 0 1 {name=l_MP71_DA lab=S5}
C {lab_pin.sym} 220 620 0 1 {name=l_MP71_DB lab=S5}
C {lab_pin.sym} -20 600 0 0 {name=l_MP71_GA lab=G7}
C {lab_pin.sym} -20 620 0 0 {name=l_MP71_GB lab=G7}
C {lab_pin.sym} 180 680 0 1 {name=l_MP71_S lab=VDD}
C {lab_pin.sym} 180 540 0 1 {name=l_MP71_NW lab=VDD}
C {ppair_lvt_w4l4_f4.sym} 300 600 0 0 {name=MP72}
C {lab_pin.sym} 520 600 0 1 {name=l_MP72_DA lab=S5}
C {lab_pin.sym} 520 620 0 1 {name=l_MP72_DB lab=S5}
C {lab_pin.sym} 280 600 0 0 {name=l_MP72_GA lab=G7}
C {lab_pin.sym} 280 620 0 0 {name=l_MP72_GB lab=G7}
C {lab_pin.sym} 480 680 0 1 {name=l_MP72_S lab=VDD}
C {lab_pin.sym} 480 540 0 1 {name=l_MP72_NW lab=VDD}
C {ppair_lvt_w4l4_f4.sym} 600 600 0 0 {name=MP73}
C {lab_pin.sym} 820 600 0 1 {name=l_MP73_DA lab=S5}
C {lab_pin.sym} 820 620 0 1 {name=l_MP73_DB lab=S5}
C {lab_pin.sym} 580 600 0 0 {name=l_MP73_GA lab=G7}
C {lab_pin.sym} 580 620 0 0 {name=l_MP73_GB lab=G7}
C {lab_pin.sym} 780 680 0 1 {name=l_MP73_S lab=VDD}
C {lab_pin.sym} 780 540 0 1 {name=l_MP73_NW lab=VDD}
C {ppair_lvt_w4l4_f4.sym} 900 600 0 0 {name=MP74}
C {lab_pin.sym} 1120 600 0 1 {name=l_MP74_DA lab=S5}
C {lab_pin.sym} 1120 620 0 1 {name=l_MP74_DB lab=S5}
C {lab_pin.sym} 880 600 0 0 {name=l_MP74_GA lab=G7}
C {lab_pin.sym} 880 620 0 0 {name=l_MP74_GB lab=G7}
C {lab_pin.sym} 1080 680 0 1 {name=l_MP74_S lab=VDD}
C {lab_pin.sym} 1080 540 0 1 {name=l_MP74_NW lab=VDD}
C {ppair_lvt_w4l4_f4.sym} 1200 600 0 0 {name=MP75}
C {lab_pin.sym} 1420 600 0 1 {name=l_MP75_DA lab=S5}
C {lab_pin.sym} 1420 620 0 1 {name=l_MP75_DB lab=S5}
C {lab_pin.sym} 1180 600 0 0 {name=l_MP75_GA lab=G7}
C {lab_pin.sym} 1180 620 0 0 {name=l_MP75_GB lab=G7}
C {lab_pin.sym} 1380 680 0 1 {name=l_MP75_S lab=VDD}
C {lab_pin.sym} 1380 540 0 1 {name=l_MP75_NW lab=VDD}
C {res_w035_rb.sym} 0 900 0 0 {name=RLP}
C {lab_pin.sym} -20 900 0 0 {name=l_RLP_A0 lab=G7}
C {lab_pin.sym} 180 900 0 1 {name=l_RLP_B0 lab=G7F}
C {lab_pin.sym} 140 960 0 1 {name=l_RLP_VSS lab=VSS}
C {ppair_lvt_w4l4_f4.sym} 300 900 0 0 {name=MP56}
C {lab_pin.sym} 520 900 0 1 {name=l_MP56_DA lab=TS1}
C {lab_pin.sym} 520 920 0 1 {name=l_MP56_DB lab=TS2}
C {lab_pin.sym} 280 900 0 0 {name=l_MP56_GA lab=G7F}
C {lab_pin.sym} 280 920 0 0 {name=l_MP56_GB lab=G7F}
C {lab_pin.sym} 480 980 0 1 {name=l_MP56_S lab=VDD}
C {lab_pin.sym} 480 840 0 1 {name=l_MP56_NW lab=VDD}
C {ppair_lvt_w4l1_f8.sym} 600 900 0 0 {name=PAIR1}
C {lab_pin.sym} 820 900 0 1 {name=l_PAIR1_DA lab=I1}
C {lab_pin.sym} 820 920 0 1 {name=l_PAIR1_DB lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l_PAIR1_GA lab=E3}
C {lab_pin.sym} 580 920 0 0 {name=l_PAIR1_GB lab=VC}
C {lab_pin.sym} 780 980 0 1 {name=l_PAIR1_S lab=TS1}
C {lab_pin.sym} 780 840 0 1 {name=l_PAIR1_NW lab=TS1}
C {ppair_lvt_w4l1_f8.sym} 900 900 0 0 {name=PAIR2}
C {lab_pin.sym} 1120 900 0 1 {name=l_PAIR2_DA lab=I2}
C {lab_pin.sym} 1120 920 0 1 {name=l_PAIR2_DB lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l_PAIR2_GA lab=VE}
C {lab_pin.sym} 880 920 0 0 {name=l_PAIR2_GB lab=E3}
C {lab_pin.sym} 1080 980 0 1 {name=l_PAIR2_S lab=TS2}
C {lab_pin.sym} 1080 840 0 1 {name=l_PAIR2_NW lab=TS2}
