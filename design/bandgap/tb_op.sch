v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_op: operating point, supply current and the levels of the labelled nets} -200 -260 0 0 0.5 0.5 {}
T {The bench reads only nets labelled in the top cell, so the same deck runs on the extracted
netlist. It prints no figure when the operating point fails or when VREF or a labelled net lies
more than 0.5 V outside the rails, because a false solution can converge without an error.
make branches gives the current of every VDD branch by device, on the schematic.} -200 -210 0 0 0.25 0.25 {}
C {bandgap.sym} 160 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {vsource.sym} -100 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -100 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 30 0 0 {name=l5 lab=GND}
C {code_shown.sym} 300 -100 0 0 {name=bench only_toplevel=false value="
* Newton starts from VBG and VREF at 1.2 V, near the working point and away from
* the core's zero-current state.
.nodeset v(xdut.vbg)=1.2 v(vref)=1.2
.control
* A failed op must not fall back on ngspice's short transient, whose end state
* would pass as an operating point: tstep 0 turns that fallback off.
optran 1 1 1 0 10u 0
op
if $sim_status > 0
  echo \\"op: the operating point failed, so no figure is printed\\"
  quit 1
end
let vref = v(vref)
let idd_ua = -i(vdd) * 1e6
let vbg = v(xdut.vbg)
let va = v(xdut.va)
let x = v(xdut.x)
let y = v(xdut.y)
let gate = v(xdut.gate)
let a2out = v(xdut.a2out)
echo \\"op: operating point VBG $&vbg V, VA $&va V, X $&x V, Y $&y V, gate bus $&gate V, A2 output $&a2out V, VREF $&vref V\\"

* rails check of every level
let levels = vector(7)
let levels[0] = vref
let levels[1] = vbg
let levels[2] = va
let levels[3] = x
let levels[4] = y
let levels[5] = gate
let levels[6] = a2out
if (minimum(levels) < -0.5) | (maximum(levels) > v(vdd) + 0.5)
  echo \\"op: a node lies more than 0.5 V outside the rails, so no figure is printed\\"
else
  echo \\"vref = $&vref\\"
  echo \\"idd_ua = $&idd_ua\\"
  echo \\"vbg = $&vbg\\"
  echo \\"va = $&va\\"
  echo \\"x = $&x\\"
  echo \\"y = $&y\\"
  echo \\"gate = $&gate\\"
  echo \\"a2out = $&a2out\\"
end
.endc
"}
