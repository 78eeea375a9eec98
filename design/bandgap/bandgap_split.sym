v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bandgap_split"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
T {VDD} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
T {VSS} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREF dir=inout}
T {VREF} -55 -6 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=GATE dir=inout}
T {GATE} 55 -26 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=GATE_B dir=inout}
T {GATE_B} 55 14 0 1 0.2 0.2 {}
T {bandgap with its gate bus split} -60 -90 0 0 0.3 0.3 {}
T {@name} 62 -90 0 0 0.2 0.2 {}
T {GATE keeps A1's output and every drain on the bus,
GATE_B takes every gate on it. python3 -m zebkit.loop
writes the subcircuit from the top cell's netlist.} -60 80 0 0 0.15 0.15 {}
