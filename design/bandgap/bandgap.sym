v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
T {VDD} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
T {VSS} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VREF dir=inout}
T {VREF} -55 14 0 0 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.3 0.3 {}
T {@name} 62 -60 0 0 0.2 0.2 {}
