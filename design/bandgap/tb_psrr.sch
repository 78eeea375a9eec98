v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_psrr: rejection of VDD at VREF at 10 kHz, VREF loaded by 1 pF} -200 -260 0 0 0.5 0.5 {}
T {psrr_db = -20 log10 |v(vref) / v(vdd)| at 10 kHz. psrr_vbg_db gives the same at VBG, ahead of
the filter, and gate_follow how closely the mirror gates follow VDD there.
The guard solves the bench's own operating point first and prints no figure unless it is a
running core: VBG above 1.0 V, M1's current above 1 uA and A2's output within 0.1 V of VDD.
M1's current is read across R4 with R4's nominal 6.0 kohm, so the bench reads only labelled nets.
It uses no limit of the specification, so a core that runs but misses a VREF row still gets its
figure (design review, DR-16 and R2-2). No figure is printed either when VREF or a labelled net
lies more than 0.5 V outside the rails.} -200 -210 0 0 0.25 0.25 {}
C {bandgap.sym} 160 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {vsource.sym} -100 0 0 0 {name=Vdd value="dc \{vdd\} ac 1"}
C {lab_pin.sym} -100 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 30 0 0 {name=l5 lab=GND}
C {capa.sym} 240 60 0 0 {name=Cl value=1p}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {gnd.sym} 240 90 0 0 {name=l7 lab=GND}
C {code_shown.sym} 400 -100 0 0 {name=bench only_toplevel=false value="
* Newton starts from VBG and VREF at 1.2 V, near the working point and away from
* the core's zero-current state.
.nodeset v(xdut.vbg)=1.2 v(vref)=1.2
.control
* A failed op must not fall back on ngspice's short transient, whose end state
* would pass as an operating point: tstep 0 turns that fallback off.
optran 1 1 1 0 10u 0
op
if $sim_status > 0
  echo \\"psrr: the operating point failed, so no figure is printed\\"
  quit 1
end
let vbg_op = v(xdut.vbg)
let va_op = v(xdut.va)
let a2out_op = v(xdut.a2out)
let vdd_op = v(vdd)
* M1's whole current flows through R4, three res_high_po units at tt and 27 C
let r4_ohm = 6.0e3
let i_m1_op = (vbg_op - va_op) / r4_ohm
let i_m1_ua = i_m1_op * 1e6
echo \\"psrr: operating point VBG $&vbg_op V, M1 $&i_m1_ua uA, A2 output $&a2out_op V\\"

* rails check of every labelled net and VREF
let levels = vector(7)
let levels[0] = v(vref)
let levels[1] = vbg_op
let levels[2] = va_op
let levels[3] = v(xdut.x)
let levels[4] = v(xdut.y)
let levels[5] = v(xdut.gate)
let levels[6] = a2out_op
if (minimum(levels) < -0.5) | (maximum(levels) > vdd_op + 0.5)
  echo \\"psrr: a node lies more than 0.5 V outside the rails, so no figure is printed\\"
else
  if (vbg_op > 1.0) & (i_m1_op > 1e-6) & (a2out_op > vdd_op - 0.1)
    ac lin 1 10k 10k
    let psrr_db = -db(v(vref))
    let psrr_vbg_db = -db(v(xdut.vbg))
    * 1 when the mirror gates follow VDD exactly, 0 when they stand still
    let gate_follow = mag(v(xdut.gate))
    echo \\"psrr_db = $&psrr_db\\"
    echo \\"psrr_vbg_db = $&psrr_vbg_db\\"
    echo \\"gate_follow = $&gate_follow\\"
  else
    echo \\"psrr: the operating point is not a running core, so no figure is printed\\"
  end
end
.endc
"}
