v {xschem version=3.4.7 file_version=1.2
* res_w035_div: written by views/symbols.py from the cell's parameter set. The subcircuit is
* the library cell netlist, so this symbol has no schematic of its own.
}
G {}
K {type=primitive
format="X@name @pinlist res_w035_div"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -20 160 -20 {}
L 4 160 -20 160 80 {}
L 4 160 80 0 80 {}
L 4 0 80 0 -20 {}
L 4 -20 0 0 0 {}
L 4 -20 20 0 20 {}
L 4 -20 40 0 40 {}
L 4 160 0 180 0 {}
L 4 160 20 180 20 {}
L 4 160 40 180 40 {}
L 4 140 80 140 100 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=A0 dir=inout sim_pinnumber=1}
B 5 177.5 -2.5 182.5 2.5 {name=B0 dir=inout sim_pinnumber=2}
B 5 -22.5 17.5 -17.5 22.5 {name=A1 dir=inout sim_pinnumber=3}
B 5 177.5 17.5 182.5 22.5 {name=B1 dir=inout sim_pinnumber=4}
B 5 -22.5 37.5 -17.5 42.5 {name=A2 dir=inout sim_pinnumber=5}
B 5 177.5 37.5 182.5 42.5 {name=B2 dir=inout sim_pinnumber=6}
B 5 137.5 97.5 142.5 102.5 {name=VSS dir=inout sim_pinnumber=7}
T {A0} 5 0 0 0 0.2 0.2 {vcenter=true}
T {A1} 5 20 0 0 0.2 0.2 {vcenter=true}
T {A2} 5 40 0 0 0.2 0.2 {vcenter=true}
T {B0} 155 0 0 1 0.2 0.2 {vcenter=true}
T {B1} 155 20 0 1 0.2 0.2 {vcenter=true}
T {B2} 155 40 0 1 0.2 0.2 {vcenter=true}
T {VSS} 140 70 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {vcenter=true}
T {res_w035_div} 0 90 0 0 0.2 0.2 {vcenter=true}
