v {xschem version=3.4.7 file_version=1.2
* res_w573_r4_4u: written by views/symbols.py from the cell's parameter set. The subcircuit is
* the library cell netlist, so this symbol has no schematic of its own.
}
G {}
K {type=primitive
format="X@name @pinlist res_w573_r4_4u"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -20 200 -20 {}
L 4 200 -20 200 40 {}
L 4 200 40 0 40 {}
L 4 0 40 0 -20 {}
L 4 -20 0 0 0 {}
L 4 200 0 220 0 {}
L 4 180 40 180 60 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=A0 dir=inout sim_pinnumber=1}
B 5 217.5 -2.5 222.5 2.5 {name=B0 dir=inout sim_pinnumber=2}
B 5 177.5 57.5 182.5 62.5 {name=VSS dir=inout sim_pinnumber=3}
T {A0} 5 0 0 0 0.2 0.2 {vcenter=true}
T {B0} 195 0 0 1 0.2 0.2 {vcenter=true}
T {VSS} 180 30 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {vcenter=true}
T {res_w573_r4_4u} 0 50 0 0 0.2 0.2 {vcenter=true}
