v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VDD dir=inout}
T {VDD} -55 -96 0 0 0.2 0.2 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VSS dir=inout}
T {VSS} -55 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=GATE dir=inout}
T {GATE} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VREF dir=inout}
T {VREF} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VA dir=inout}
T {VA} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A2REF dir=inout}
T {A2REF} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=SENSE dir=inout}
T {SENSE} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=A2D dir=inout}
T {A2D} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=A2S dir=inout}
T {A2S} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=A2OUT dir=inout}
T {A2OUT} -55 84 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} 62 -130 0 0 0.2 0.2 {}
