v {xschem version=3.4.7 file_version=1.2
* res_w573_rtemp_4u: written by views/symbols.py from the cell's parameter set. The subcircuit is
* the library cell netlist, so this symbol has no schematic of its own.
}
G {}
K {type=primitive
format="X@name @pinlist res_w573_rtemp_4u"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -20 200 -20 {}
L 4 200 -20 200 160 {}
L 4 200 160 0 160 {}
L 4 0 160 0 -20 {}
L 4 -20 0 0 0 {}
L 4 -20 20 0 20 {}
L 4 -20 40 0 40 {}
L 4 -20 60 0 60 {}
L 4 -20 80 0 80 {}
L 4 -20 100 0 100 {}
L 4 -20 120 0 120 {}
L 4 200 0 220 0 {}
L 4 200 20 220 20 {}
L 4 200 40 220 40 {}
L 4 200 60 220 60 {}
L 4 200 80 220 80 {}
L 4 200 100 220 100 {}
L 4 200 120 220 120 {}
L 4 180 160 180 180 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=A0 dir=inout sim_pinnumber=1}
B 5 217.5 -2.5 222.5 2.5 {name=B0 dir=inout sim_pinnumber=2}
B 5 -22.5 17.5 -17.5 22.5 {name=A1 dir=inout sim_pinnumber=3}
B 5 217.5 17.5 222.5 22.5 {name=B1 dir=inout sim_pinnumber=4}
B 5 -22.5 37.5 -17.5 42.5 {name=A2 dir=inout sim_pinnumber=5}
B 5 217.5 37.5 222.5 42.5 {name=B2 dir=inout sim_pinnumber=6}
B 5 -22.5 57.5 -17.5 62.5 {name=A3 dir=inout sim_pinnumber=7}
B 5 217.5 57.5 222.5 62.5 {name=B3 dir=inout sim_pinnumber=8}
B 5 -22.5 77.5 -17.5 82.5 {name=A4 dir=inout sim_pinnumber=9}
B 5 217.5 77.5 222.5 82.5 {name=B4 dir=inout sim_pinnumber=10}
B 5 -22.5 97.5 -17.5 102.5 {name=A5 dir=inout sim_pinnumber=11}
B 5 217.5 97.5 222.5 102.5 {name=B5 dir=inout sim_pinnumber=12}
B 5 -22.5 117.5 -17.5 122.5 {name=A6 dir=inout sim_pinnumber=13}
B 5 217.5 117.5 222.5 122.5 {name=B6 dir=inout sim_pinnumber=14}
B 5 177.5 177.5 182.5 182.5 {name=VSS dir=inout sim_pinnumber=15}
T {A0} 5 0 0 0 0.2 0.2 {vcenter=true}
T {A1} 5 20 0 0 0.2 0.2 {vcenter=true}
T {A2} 5 40 0 0 0.2 0.2 {vcenter=true}
T {A3} 5 60 0 0 0.2 0.2 {vcenter=true}
T {A4} 5 80 0 0 0.2 0.2 {vcenter=true}
T {A5} 5 100 0 0 0.2 0.2 {vcenter=true}
T {A6} 5 120 0 0 0.2 0.2 {vcenter=true}
T {B0} 195 0 0 1 0.2 0.2 {vcenter=true}
T {B1} 195 20 0 1 0.2 0.2 {vcenter=true}
T {B2} 195 40 0 1 0.2 0.2 {vcenter=true}
T {B3} 195 60 0 1 0.2 0.2 {vcenter=true}
T {B4} 195 80 0 1 0.2 0.2 {vcenter=true}
T {B5} 195 100 0 1 0.2 0.2 {vcenter=true}
T {B6} 195 120 0 1 0.2 0.2 {vcenter=true}
T {VSS} 180 150 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {vcenter=true}
T {res_w573_rtemp_4u} 0 170 0 0 0.2 0.2 {vcenter=true}
