v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_gate: operating points of the core, found by forcing the gate bus} -200 -300 0 0 0.5 0.5 {}
T {Vg holds the gate bus from 0 to 1.8 V. The current that the circuit pushes into Vg
tells which way the loop would move the gates, and each fall of that current through
zero is a stable operating point. A working core has exactly one, and a second one
is a latched state that a DC sweep or a power-up can fall into.} -200 -250 0 0 0.25 0.25 {}
C {bandgap.sym} 160 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {vsource.sym} -100 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -100 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 30 0 0 {name=l5 lab=GND}
C {code_shown.sym} 300 -100 0 0 {name=bench only_toplevel=false value="
* Vg reaches the gate bus inside the cell by its flattened name.
Vg xdut.gate 0 0
* Newton starts from VBG and VREF at 1.2 V, near the working point and away from
* the core's zero-current state.
.nodeset v(xdut.vbg)=1.2 v(vref)=1.2
.control
dc vg 0 1.8 0.01
let push = i(vg)
let pushing_up = push gt 0
let n = length(pushing_up)
let m = n - 1
let m1 = n - 2
let step = pushing_up[0,$&m1] - pushing_up[1,$&m]
let stable_points = mean(step * (step + 1) / 2) * m
let unstable_points = mean(step * (step - 1) / 2) * m
meas dc gate_stable_v when push=0 fall=1
echo \\"stable_points = $&stable_points\\"
echo \\"unstable_points = $&unstable_points\\"
.endc
"}
