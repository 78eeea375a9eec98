v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VBG dir=inout}
T {VBG} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VA dir=inout}
T {VA} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=X dir=inout}
T {X} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=Y dir=inout}
T {Y} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=E2 dir=inout}
T {E2} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {VSS} -55 44 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} 62 -90 0 0 0.2 0.2 {}
