v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One bit of a TC stack: the segment between UP and LO is bypassed while C is low} 0 -300 0 0 0.3 0.3 {}
T {Written by bandgap/draft.py} 0 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=C}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=UP}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=LO}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
C {inv_n1_p2.sym} 0 0 0 0 {name=INV}
C {lab_pin.sym} -20 0 0 0 {name=l_INV_A lab=C}
C {lab_pin.sym} 180 0 0 1 {name=l_INV_Y lab=CB}
C {lab_pin.sym} 140 -60 0 1 {name=l_INV_VDD lab=VDD}
C {lab_pin.sym} 140 60 0 1 {name=l_INV_VSS lab=VSS}
C {tg_lvt_n100_p400.sym} 400 0 0 0 {name=SW}
C {lab_pin.sym} 660 0 0 1 {name=l_SW_D lab=UP}
C {lab_pin.sym} 620 80 0 1 {name=l_SW_S lab=LO}
C {lab_pin.sym} 380 0 0 0 {name=l_SW_G lab=CB}
C {lab_pin.sym} 380 20 0 0 {name=l_SW_GB lab=C}
C {lab_pin.sym} 580 80 0 1 {name=l_SW_BODY lab=LO}
C {lab_pin.sym} 620 -60 0 1 {name=l_SW_DNW lab=UP}
