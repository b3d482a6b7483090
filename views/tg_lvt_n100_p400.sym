v {xschem version=3.4.7 file_version=1.2
* tg_lvt_n100_p400: written by views/symbols.py from the cell's parameter set. The subcircuit is
* the library cell netlist, so this symbol has no schematic of its own.
}
G {}
K {type=primitive
format="X@name @pinlist tg_lvt_n100_p400"
template="name=U1"
}
V {}
S {}
E {}
L 4 0 -40 240 -40 {}
L 4 240 -40 240 60 {}
L 4 240 60 0 60 {}
L 4 0 60 0 -40 {}
L 4 -20 0 0 0 {}
L 4 -20 20 0 20 {}
L 4 240 0 260 0 {}
L 4 220 -60 220 -40 {}
L 4 220 60 220 80 {}
L 4 180 60 180 80 {}
B 5 257.5 -2.5 262.5 2.5 {name=D dir=inout sim_pinnumber=1}
B 5 217.5 77.5 222.5 82.5 {name=S dir=inout sim_pinnumber=2}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=inout sim_pinnumber=3}
B 5 -22.5 17.5 -17.5 22.5 {name=GB dir=inout sim_pinnumber=4}
B 5 177.5 77.5 182.5 82.5 {name=BODY dir=inout sim_pinnumber=5}
B 5 217.5 -62.5 222.5 -57.5 {name=DNW dir=inout sim_pinnumber=6}
T {G} 5 0 0 0 0.2 0.2 {vcenter=true}
T {GB} 5 20 0 0 0.2 0.2 {vcenter=true}
T {D} 235 0 0 1 0.2 0.2 {vcenter=true}
T {DNW} 220 -30 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {S} 220 50 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {BODY} 180 50 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 -50 0 0 0.2 0.2 {vcenter=true}
T {tg_lvt_n100_p400} 0 70 0 0 0.2 0.2 {vcenter=true}
