v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap: Brokaw core sensed in the emitter legs, TC stacks, A1, tap string and tree, R_F with its bypass} 0 -300 0 0 0.3 0.3 {}
T {Written by bandgap/draft.py} 0 -340 0 0 0.2 0.2 {}
T {IB biases A1 from the bench until the start-up bias exists; the bypass is held open until the start-up controller drives it} 0 -260 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -140 0 0 {name=p3 lab=VREF}
C {opin.sym} -400 -110 0 0 {name=p4 lab=VREF1}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=TRIM_TC0}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=TRIM_TC1}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=TRIM_TC2}
C {ipin.sym} -400 10 0 0 {name=p8 lab=TRIM_TC3}
C {ipin.sym} -400 40 0 0 {name=p9 lab=TRIM_TC4}
C {ipin.sym} -400 70 0 0 {name=p10 lab=TRIM_TC5}
C {ipin.sym} -400 100 0 0 {name=p11 lab=TRIM_TC6}
C {ipin.sym} -400 130 0 0 {name=p12 lab=TRIM_AMP0}
C {ipin.sym} -200 -200 0 0 {name=p13 lab=TRIM_AMP1}
C {ipin.sym} -200 -170 0 0 {name=p14 lab=TRIM_AMP2}
C {ipin.sym} -200 -140 0 0 {name=p15 lab=TRIM_AMP3}
C {ipin.sym} -200 -110 0 0 {name=p16 lab=TRIM_AMP4}
C {ipin.sym} -200 -80 0 0 {name=p17 lab=IB}
C {res_w573_r4_4u.sym} 400 0 0 0 {name=R4}
C {lab_pin.sym} 380 0 0 0 {name=l_R4_A0 lab=VREF1}
C {lab_pin.sym} 620 0 0 1 {name=l_R4_B0 lab=X}
C {lab_pin.sym} 580 60 0 1 {name=l_R4_VSS lab=VSS}
C {res_w573_rab_4u.sym} 400 300 0 0 {name=RAB}
C {lab_pin.sym} 380 300 0 0 {name=l_RAB_A0 lab=X}
C {lab_pin.sym} 620 300 0 1 {name=l_RAB_B0 lab=A}
C {lab_pin.sym} 380 320 0 0 {name=l_RAB_A1 lab=X}
C {lab_pin.sym} 620 320 0 1 {name=l_RAB_B1 lab=B}
C {lab_pin.sym} 580 380 0 1 {name=l_RAB_VSS lab=VSS}
C {stack.sym} 900 0 0 0 {name=STACKA}
C {lab_pin.sym} 1080 180 0 1 {name=l_STACKA_TOP lab=A}
C {lab_pin.sym} 1040 180 0 1 {name=l_STACKA_BOT lab=SA}
C {lab_pin.sym} 880 0 0 0 {name=l_STACKA_C0 lab=TRIM_TC0}
C {lab_pin.sym} 880 20 0 0 {name=l_STACKA_C1 lab=TRIM_TC1}
C {lab_pin.sym} 880 40 0 0 {name=l_STACKA_C2 lab=TRIM_TC2}
C {lab_pin.sym} 880 60 0 0 {name=l_STACKA_C3 lab=TRIM_TC3}
C {lab_pin.sym} 880 80 0 0 {name=l_STACKA_C4 lab=TRIM_TC4}
C {lab_pin.sym} 880 100 0 0 {name=l_STACKA_C5 lab=TRIM_TC5}
C {lab_pin.sym} 880 120 0 0 {name=l_STACKA_C6 lab=TRIM_TC6}
C {lab_pin.sym} 1080 -60 0 1 {name=l_STACKA_VDD lab=VDD}
C {lab_pin.sym} 1000 180 0 1 {name=l_STACKA_VSS lab=VSS}
C {stack.sym} 900 500 0 0 {name=STACKB}
C {lab_pin.sym} 1080 680 0 1 {name=l_STACKB_TOP lab=B}
C {lab_pin.sym} 1040 680 0 1 {name=l_STACKB_BOT lab=EB}
C {lab_pin.sym} 880 500 0 0 {name=l_STACKB_C0 lab=TRIM_TC0}
C {lab_pin.sym} 880 520 0 0 {name=l_STACKB_C1 lab=TRIM_TC1}
C {lab_pin.sym} 880 540 0 0 {name=l_STACKB_C2 lab=TRIM_TC2}
C {lab_pin.sym} 880 560 0 0 {name=l_STACKB_C3 lab=TRIM_TC3}
C {lab_pin.sym} 880 580 0 0 {name=l_STACKB_C4 lab=TRIM_TC4}
C {lab_pin.sym} 880 600 0 0 {name=l_STACKB_C5 lab=TRIM_TC5}
C {lab_pin.sym} 880 620 0 0 {name=l_STACKB_C6 lab=TRIM_TC6}
C {lab_pin.sym} 1080 440 0 1 {name=l_STACKB_VDD lab=VDD}
C {lab_pin.sym} 1000 680 0 1 {name=l_STACKB_VSS lab=VSS}
C {res_w573_r3_4u.sym} 1400 0 0 0 {name=R3}
C {lab_pin.sym} 1380 0 0 0 {name=l_R3_A0 lab=SA}
C {lab_pin.sym} 1620 0 0 1 {name=l_R3_B0 lab=EA}
C {lab_pin.sym} 1580 60 0 1 {name=l_R3_VSS lab=VSS}
C {pnp_e340.sym} 1400 400 0 0 {name=Q1}
C {lab_pin.sym} 1580 400 0 1 {name=l_Q1_E1 lab=EB}
C {lab_pin.sym} 1580 420 0 1 {name=l_Q1_E8 lab=EA}
C {lab_pin.sym} 1580 440 0 1 {name=l_Q1_B lab=VSS}
C {lab_pin.sym} 1540 500 0 0 {name=l_Q1_VSS lab=VSS}
C {pnp_e340.sym} 1700 400 0 0 {name=Q2}
C {lab_pin.sym} 1880 400 0 1 {name=l_Q2_E1 lab=EB}
C {lab_pin.sym} 1880 420 0 1 {name=l_Q2_E8 lab=EA}
C {lab_pin.sym} 1880 440 0 1 {name=l_Q2_B lab=VSS}
C {lab_pin.sym} 1840 500 0 0 {name=l_Q2_VSS lab=VSS}
C {pnp_e340.sym} 2000 400 0 0 {name=Q3}
C {lab_pin.sym} 2180 400 0 1 {name=l_Q3_E1 lab=EB}
C {lab_pin.sym} 2180 420 0 1 {name=l_Q3_E8 lab=EA}
C {lab_pin.sym} 2180 440 0 1 {name=l_Q3_B lab=VSS}
C {lab_pin.sym} 2140 500 0 0 {name=l_Q3_VSS lab=VSS}
C {pnp_e340.sym} 1400 700 0 0 {name=Q4}
C {lab_pin.sym} 1580 700 0 1 {name=l_Q4_E1 lab=EB}
C {lab_pin.sym} 1580 720 0 1 {name=l_Q4_E8 lab=EA}
C {lab_pin.sym} 1580 740 0 1 {name=l_Q4_B lab=VSS}
C {lab_pin.sym} 1540 800 0 0 {name=l_Q4_VSS lab=VSS}
C {pnp_e340.sym} 1700 700 0 0 {name=Q5}
C {lab_pin.sym} 1880 700 0 1 {name=l_Q5_E1 lab=EB}
C {lab_pin.sym} 1880 720 0 1 {name=l_Q5_E8 lab=EA}
C {lab_pin.sym} 1880 740 0 1 {name=l_Q5_B lab=VSS}
C {lab_pin.sym} 1840 800 0 0 {name=l_Q5_VSS lab=VSS}
C {pnp_e340.sym} 2000 700 0 0 {name=Q6}
C {lab_pin.sym} 2180 700 0 1 {name=l_Q6_E1 lab=EB}
C {lab_pin.sym} 2180 720 0 1 {name=l_Q6_E8 lab=EA}
C {lab_pin.sym} 2180 740 0 1 {name=l_Q6_B lab=VSS}
C {lab_pin.sym} 2140 800 0 0 {name=l_Q6_VSS lab=VSS}
C {pnp_e340.sym} 1400 1000 0 0 {name=Q7}
C {lab_pin.sym} 1580 1000 0 1 {name=l_Q7_E1 lab=EB}
C {lab_pin.sym} 1580 1020 0 1 {name=l_Q7_E8 lab=EA}
C {lab_pin.sym} 1580 1040 0 1 {name=l_Q7_B lab=VSS}
C {lab_pin.sym} 1540 1100 0 0 {name=l_Q7_VSS lab=VSS}
C {pnp_e340.sym} 1700 1000 0 0 {name=Q8}
C {lab_pin.sym} 1880 1000 0 1 {name=l_Q8_E1 lab=EB}
C {lab_pin.sym} 1880 1020 0 1 {name=l_Q8_E8 lab=EA}
C {lab_pin.sym} 1880 1040 0 1 {name=l_Q8_B lab=VSS}
C {lab_pin.sym} 1840 1100 0 0 {name=l_Q8_VSS lab=VSS}
C {pnp_e340.sym} 2000 1000 0 0 {name=Q9}
C {lab_pin.sym} 2180 1000 0 1 {name=l_Q9_E1 lab=EB}
C {lab_pin.sym} 2180 1020 0 1 {name=l_Q9_E8 lab=EA}
C {lab_pin.sym} 2180 1040 0 1 {name=l_Q9_B lab=VSS}
C {lab_pin.sym} 2140 1100 0 0 {name=l_Q9_VSS lab=VSS}
C {res_w069_ends_4u.sym} 0 1200 0 0 {name=ENDS}
C {lab_pin.sym} -20 1200 0 0 {name=l_ENDS_A0 lab=VREF1}
C {lab_pin.sym} 220 1200 0 1 {name=l_ENDS_B0 lab=T31}
C {lab_pin.sym} -20 1220 0 0 {name=l_ENDS_A1 lab=T0}
C {lab_pin.sym} 220 1220 0 1 {name=l_ENDS_B1 lab=VSS}
C {lab_pin.sym} 180 1280 0 1 {name=l_ENDS_VSS lab=VSS}
C {res_w285_l074_s31.sym} 400 1200 0 0 {name=STRING}
C {lab_pin.sym} 380 1200 0 0 {name=l_STRING_A0 lab=T0}
C {lab_pin.sym} 620 1200 0 1 {name=l_STRING_T1 lab=T1}
C {lab_pin.sym} 620 1220 0 1 {name=l_STRING_T2 lab=T2}
C {lab_pin.sym} 620 1240 0 1 {name=l_STRING_T3 lab=T3}
C {lab_pin.sym} 620 1260 0 1 {name=l_STRING_T4 lab=T4}
C {lab_pin.sym} 620 1280 0 1 {name=l_STRING_T5 lab=T5}
C {lab_pin.sym} 620 1300 0 1 {name=l_STRING_T6 lab=T6}
C {lab_pin.sym} 620 1320 0 1 {name=l_STRING_T7 lab=T7}
C {lab_pin.sym} 620 1340 0 1 {name=l_STRING_T8 lab=T8}
C {lab_pin.sym} 620 1360 0 1 {name=l_STRING_T9 lab=T9}
C {lab_pin.sym} 620 1380 0 1 {name=l_STRING_T10 lab=T10}
C {lab_pin.sym} 620 1400 0 1 {name=l_STRING_T11 lab=T11}
C {lab_pin.sym} 620 1420 0 1 {name=l_STRING_T12 lab=T12}
C {lab_pin.sym} 620 1440 0 1 {name=l_STRING_T13 lab=T13}
C {lab_pin.sym} 620 1460 0 1 {name=l_STRING_T14 lab=T14}
C {lab_pin.sym} 620 1480 0 1 {name=l_STRING_T15 lab=T15}
C {lab_pin.sym} 620 1500 0 1 {name=l_STRING_T16 lab=T16}
C {lab_pin.sym} 620 1520 0 1 {name=l_STRING_T17 lab=T17}
C {lab_pin.sym} 620 1540 0 1 {name=l_STRING_T18 lab=T18}
C {lab_pin.sym} 620 1560 0 1 {name=l_STRING_T19 lab=T19}
C {lab_pin.sym} 620 1580 0 1 {name=l_STRING_T20 lab=T20}
C {lab_pin.sym} 620 1600 0 1 {name=l_STRING_T21 lab=T21}
C {lab_pin.sym} 620 1620 0 1 {name=l_STRING_T22 lab=T22}
C {lab_pin.sym} 620 1640 0 1 {name=l_STRING_T23 lab=T23}
C {lab_pin.sym} 620 1660 0 1 {name=l_STRING_T24 lab=T24}
C {lab_pin.sym} 620 1680 0 1 {name=l_STRING_T25 lab=T25}
C {lab_pin.sym} 620 1700 0 1 {name=l_STRING_T26 lab=T26}
C {lab_pin.sym} 620 1720 0 1 {name=l_STRING_T27 lab=T27}
C {lab_pin.sym} 620 1740 0 1 {name=l_STRING_T28 lab=T28}
C {lab_pin.sym} 620 1760 0 1 {name=l_STRING_T29 lab=T29}
C {lab_pin.sym} 620 1780 0 1 {name=l_STRING_T30 lab=T30}
C {lab_pin.sym} 620 1800 0 1 {name=l_STRING_B0 lab=T31}
C {lab_pin.sym} 580 1860 0 1 {name=l_STRING_VSS lab=VSS}
C {tree.sym} 1000 1200 0 0 {name=TREE}
C {lab_pin.sym} 980 1200 0 0 {name=l_TREE_I0 lab=T0}
C {lab_pin.sym} 980 1220 0 0 {name=l_TREE_I1 lab=T1}
C {lab_pin.sym} 980 1240 0 0 {name=l_TREE_I2 lab=T2}
C {lab_pin.sym} 980 1260 0 0 {name=l_TREE_I3 lab=T3}
C {lab_pin.sym} 980 1280 0 0 {name=l_TREE_I4 lab=T4}
C {lab_pin.sym} 980 1300 0 0 {name=l_TREE_I5 lab=T5}
C {lab_pin.sym} 980 1320 0 0 {name=l_TREE_I6 lab=T6}
C {lab_pin.sym} 980 1340 0 0 {name=l_TREE_I7 lab=T7}
C {lab_pin.sym} 980 1360 0 0 {name=l_TREE_I8 lab=T8}
C {lab_pin.sym} 980 1380 0 0 {name=l_TREE_I9 lab=T9}
C {lab_pin.sym} 980 1400 0 0 {name=l_TREE_I10 lab=T10}
C {lab_pin.sym} 980 1420 0 0 {name=l_TREE_I11 lab=T11}
C {lab_pin.sym} 980 1440 0 0 {name=l_TREE_I12 lab=T12}
C {lab_pin.sym} 980 1460 0 0 {name=l_TREE_I13 lab=T13}
C {lab_pin.sym} 980 1480 0 0 {name=l_TREE_I14 lab=T14}
C {lab_pin.sym} 980 1500 0 0 {name=l_TREE_I15 lab=T15}
C {lab_pin.sym} 980 1520 0 0 {name=l_TREE_I16 lab=T16}
C {lab_pin.sym} 980 1540 0 0 {name=l_TREE_I17 lab=T17}
C {lab_pin.sym} 980 1560 0 0 {name=l_TREE_I18 lab=T18}
C {lab_pin.sym} 980 1580 0 0 {name=l_TREE_I19 lab=T19}
C {lab_pin.sym} 980 1600 0 0 {name=l_TREE_I20 lab=T20}
C {lab_pin.sym} 980 1620 0 0 {name=l_TREE_I21 lab=T21}
C {lab_pin.sym} 980 1640 0 0 {name=l_TREE_I22 lab=T22}
C {lab_pin.sym} 980 1660 0 0 {name=l_TREE_I23 lab=T23}
C {lab_pin.sym} 980 1680 0 0 {name=l_TREE_I24 lab=T24}
C {lab_pin.sym} 980 1700 0 0 {name=l_TREE_I25 lab=T25}
C {lab_pin.sym} 980 1720 0 0 {name=l_TREE_I26 lab=T26}
C {lab_pin.sym} 980 1740 0 0 {name=l_TREE_I27 lab=T27}
C {lab_pin.sym} 980 1760 0 0 {name=l_TREE_I28 lab=T28}
C {lab_pin.sym} 980 1780 0 0 {name=l_TREE_I29 lab=T29}
C {lab_pin.sym} 980 1800 0 0 {name=l_TREE_I30 lab=T30}
C {lab_pin.sym} 980 1820 0 0 {name=l_TREE_I31 lab=T31}
C {lab_pin.sym} 980 1840 0 0 {name=l_TREE_S0 lab=TRIM_AMP0}
C {lab_pin.sym} 980 1860 0 0 {name=l_TREE_S1 lab=TRIM_AMP1}
C {lab_pin.sym} 980 1880 0 0 {name=l_TREE_S2 lab=TRIM_AMP2}
C {lab_pin.sym} 980 1900 0 0 {name=l_TREE_S3 lab=TRIM_AMP3}
C {lab_pin.sym} 980 1920 0 0 {name=l_TREE_S4 lab=TRIM_AMP4}
C {lab_pin.sym} 1180 1200 0 1 {name=l_TREE_O lab=TAP}
C {lab_pin.sym} 1140 1980 0 1 {name=l_TREE_WELL lab=VREF1}
C {lab_pin.sym} 1140 1140 0 1 {name=l_TREE_VDD lab=VDD}
C {lab_pin.sym} 1100 1980 0 1 {name=l_TREE_VSS lab=VSS}
C {res_w035_rf40.sym} 1600 1200 0 0 {name=RF}
C {lab_pin.sym} 1580 1200 0 0 {name=l_RF_A0 lab=TAP}
C {lab_pin.sym} 1820 1200 0 1 {name=l_RF_B0 lab=VREF}
C {lab_pin.sym} 1780 1260 0 1 {name=l_RF_VSS lab=VSS}
C {tg_lvt_n2_p6.sym} 1600 1600 0 0 {name=BYPASS}
C {lab_pin.sym} 1820 1600 0 1 {name=l_BYPASS_D lab=VREF}
C {lab_pin.sym} 1780 1680 0 1 {name=l_BYPASS_S lab=TAP}
C {lab_pin.sym} 1580 1600 0 0 {name=l_BYPASS_G lab=VSS}
C {lab_pin.sym} 1580 1620 0 0 {name=l_BYPASS_GB lab=VDD}
C {lab_pin.sym} 1740 1680 0 1 {name=l_BYPASS_BODY lab=VSS}
C {lab_pin.sym} 1780 1540 0 1 {name=l_BYPASS_DNW lab=VREF1}
C {a1.sym} 0 0 0 0 {name=A1}
C {lab_pin.sym} -20 0 0 0 {name=l_A1_INP lab=B}
C {lab_pin.sym} -20 20 0 0 {name=l_A1_INM lab=A}
C {lab_pin.sym} 100 0 0 1 {name=l_A1_OUT lab=VREF1}
C {lab_pin.sym} -20 40 0 0 {name=l_A1_IB lab=IB}
C {lab_pin.sym} 60 -60 0 1 {name=l_A1_VDD lab=VDD}
C {lab_pin.sym} 60 100 0 1 {name=l_A1_VSS lab=VSS}
