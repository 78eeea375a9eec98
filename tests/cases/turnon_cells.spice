* cells of a bandgap, cut down for the turn-on study's tests
.subckt bandgap VDD VSS VREF
xres VBG VA X Y E2 VSS rstring
xquad X Y LD GATE TREF TAIL VDD VSS input_quad
xton VDD VSS GATE VREF VA A2REF SENSE A2D A2OUT turnon
.ends

.subckt turnon VDD VSS GATE VREF VA A2REF SENSE A2D A2OUT
XMP1 A2D VREF A2T VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
XM11 VREF A2OUT ON VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad='W * 0.29'
+ as='W * 0.29' m=1
XMPD GATE ST VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends

.subckt input_quad X Y LD GATE TREF TAIL VDD VSS
XMA1 LD Y TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=60 nf=1 m=1
.ends
