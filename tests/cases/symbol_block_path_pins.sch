v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 100 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 100 30 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 100 60 0 0 {name=p4}
