v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
T {VDD} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=GATE dir=inout}
T {GATE} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBG dir=inout}
T {VBG} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TREF dir=inout}
T {TREF} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A2REF dir=inout}
T {A2REF} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SENSE dir=inout}
T {SENSE} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=LD dir=inout}
T {LD} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=A2D dir=inout}
T {A2D} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=A2OUT dir=inout}
T {A2OUT} -55 74 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 62 -120 0 0 0.2 0.2 {}
