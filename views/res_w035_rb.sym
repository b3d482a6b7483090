v {xschem version=3.4.7 file_version=1.2
* res_w035_rb: written by views/symbols.py from the cell's parameter set. The subcircuit is
* the library cell netlist, so this symbol has no schematic of its own.
}
G {}
K {type=primitive
format="X@name @pinlist res_w035_rb"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -20 160 -20 {}
L 4 160 -20 160 40 {}
L 4 160 40 0 40 {}
L 4 0 40 0 -20 {}
L 4 -20 0 0 0 {}
L 4 160 0 180 0 {}
L 4 140 40 140 60 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=A0 dir=inout sim_pinnumber=1}
B 5 177.5 -2.5 182.5 2.5 {name=B0 dir=inout sim_pinnumber=2}
B 5 137.5 57.5 142.5 62.5 {name=VSS dir=inout sim_pinnumber=3}
T {A0} 5 0 0 0 0.2 0.2 {vcenter=true}
T {B0} 155 0 0 1 0.2 0.2 {vcenter=true}
T {VSS} 140 30 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {vcenter=true}
T {res_w035_rb} 0 50 0 0 0.2 0.2 {vcenter=true}
