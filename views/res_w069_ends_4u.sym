v {xschem version=3.4.7 file_version=1.2
* res_w069_ends_4u: written by views/symbols.py from the cell's parameter set. The subcircuit is
* the library cell netlist, so this symbol has no schematic of its own.
}
G {}
K {type=primitive
format="X@name @pinlist res_w069_ends_4u"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -20 200 -20 {}
L 4 200 -20 200 60 {}
L 4 200 60 0 60 {}
L 4 0 60 0 -20 {}
L 4 -20 0 0 0 {}
L 4 -20 20 0 20 {}
L 4 200 0 220 0 {}
L 4 200 20 220 20 {}
L 4 180 60 180 80 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=A0 dir=inout sim_pinnumber=1}
B 5 217.5 -2.5 222.5 2.5 {name=B0 dir=inout sim_pinnumber=2}
B 5 -22.5 17.5 -17.5 22.5 {name=A1 dir=inout sim_pinnumber=3}
B 5 217.5 17.5 222.5 22.5 {name=B1 dir=inout sim_pinnumber=4}
B 5 177.5 77.5 182.5 82.5 {name=VSS dir=inout sim_pinnumber=5}
T {A0} 5 0 0 0 0.2 0.2 {vcenter=true}
T {A1} 5 20 0 0 0.2 0.2 {vcenter=true}
T {B0} 195 0 0 1 0.2 0.2 {vcenter=true}
T {B1} 195 20 0 1 0.2 0.2 {vcenter=true}
T {VSS} 180 50 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {vcenter=true}
T {res_w069_ends_4u} 0 70 0 0 0.2 0.2 {vcenter=true}
