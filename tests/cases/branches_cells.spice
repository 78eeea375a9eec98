* Stand-in cells for the branch search. VDD reaches devices one and two levels below the
* top cell through ports of other names, and A1's tail node is the TAIL port of input_quad.
* At 1.8 V rtop draws 10 uA, ibias 2 uA and each unit of r1 5 uA, 22 uA in all.
.subckt bandgap VDD VSS VREF
bvbg VBG 0 V=1.2
bva VA 0 V=1.152
bx X 0 V=0.75
by Y 0 V=0.75
bgate GATE 0 V=0.6
ba2 A2OUT 0 V=1.78
rfilt VBG VREF 1k
rtop VDD VSS 180k
xmir VDD GATE mirror
xquad GATE TAIL VSS input_quad
.ends

.subckt mirror SUPPLY BUS
ibias SUPPLY 0 dc 2u
xleg SUPPLY leg
rbus BUS 0 1meg
.ends

.subckt leg TOP
r1_1 TOP 0 360k
r1_2 TOP 0 360k
.ends

.subckt input_quad IN TAIL VSS
btail TAIL 0 V=0.3
rin IN VSS 1meg
.ends
