v {xschem version=3.4.7 file_version=1.2
* pmir_lvt_w4l1_1x1: written by views/symbols.py from the cell's parameter set. The subcircuit is
* the library cell netlist, so this symbol has no schematic of its own.
}
G {}
K {type=primitive
format="X@name @pinlist pmir_lvt_w4l1_1x1"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -40 160 -40 {}
L 4 160 -40 160 20 {}
L 4 160 20 0 20 {}
L 4 0 20 0 -40 {}
L 4 -20 0 0 0 {}
L 4 160 0 180 0 {}
L 4 140 -60 140 -40 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=IN dir=in sim_pinnumber=1}
B 5 177.5 -2.5 182.5 2.5 {name=OUT1 dir=out sim_pinnumber=2}
B 5 137.5 -62.5 142.5 -57.5 {name=VDD dir=inout sim_pinnumber=3}
T {IN} 5 0 0 0 0.2 0.2 {vcenter=true}
T {OUT1} 155 0 0 1 0.2 0.2 {vcenter=true}
T {VDD} 140 -30 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -50 0 0 0.2 0.2 {vcenter=true}
T {pmir_lvt_w4l1_1x1} 0 30 0 0 0.2 0.2 {vcenter=true}
