v {xschem version=3.4.7 file_version=1.2
* comp: written by views/symbols.py from the pins of comp.sch, which it netlists into.
}
G {}
K {type=subcircuit
format="X@name @pinlist @symname"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -40 120 -40 {}
L 4 120 -40 120 80 {}
L 4 120 80 0 80 {}
L 4 0 80 0 -40 {}
L 4 -20 0 0 0 {}
L 4 -20 20 0 20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 100 -60 100 -40 {}
L 4 100 80 100 100 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=VREF1 dir=in sim_pinnumber=1}
B 5 -22.5 17.5 -17.5 22.5 {name=EN dir=in sim_pinnumber=2}
B 5 137.5 -2.5 142.5 2.5 {name=I1 dir=out sim_pinnumber=3}
B 5 137.5 17.5 142.5 22.5 {name=I2 dir=out sim_pinnumber=4}
B 5 137.5 37.5 142.5 42.5 {name=G7F dir=out sim_pinnumber=5}
B 5 97.5 -62.5 102.5 -57.5 {name=VDD dir=inout sim_pinnumber=6}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout sim_pinnumber=7}
T {VREF1} 5 0 0 0 0.2 0.2 {vcenter=true}
T {EN} 5 20 0 0 0.2 0.2 {vcenter=true}
T {I1} 115 0 0 1 0.2 0.2 {vcenter=true}
T {I2} 115 20 0 1 0.2 0.2 {vcenter=true}
T {G7F} 115 40 0 1 0.2 0.2 {vcenter=true}
T {VDD} 100 -30 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {VSS} 100 70 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -50 0 0 0.2 0.2 {vcenter=true}
T {comp} 0 90 0 0 0.2 0.2 {vcenter=true}
