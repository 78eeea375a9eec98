v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_op: operating point and the current of every VDD branch} -200 -260 0 0 0.5 0.5 {}
T {Each branch is the sum of the drain currents of the pfets that feed it from VDD.
i_branches_ua adds them up and must equal idd_ua, so a branch left out shows.} -200 -210 0 0 0.25 0.25 {}
C {bandgap.sym} 160 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {vsource.sym} -100 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -100 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 30 0 0 {name=l5 lab=GND}
C {code_shown.sym} 300 -100 0 0 {name=bench only_toplevel=false value="
.option savecurrents
* Newton starts from VBG and VREF at 1.2 V: from an all-zero start its steps can
* reach hundreds of volts, where the kit's res_xhigh_po body overflows.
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
let i_core_ua = ((@m.xdut.xmir.xm1_1.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xm1_2.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xm1_3.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xm1_4.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xm1_5.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xm1_6.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xm1_7.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xm1_8.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_tailref_ua = ((@m.xdut.xmir.xm2.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_a1_ua = ((@m.xdut.xmir.xml1.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xml2.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_a2ref_ua = ((@m.xdut.xmir.xm3.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_a2_ua = ((@m.xdut.xmir.xml3.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xmir.xml4.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_sense_ua = ((@m.xdut.xmir.xm4.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_startup_ua = ((@m.xdut.xton.xmr1.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_turnon_ua = ((@m.xdut.xton.xm10_1.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xton.xm10_2.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xton.xm10_3.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xton.xm10_4.msky130_fd_pr__pfet_01v8[id]) + (@m.xdut.xton.xm10_5.msky130_fd_pr__pfet_01v8[id])) * 1e6
let i_branches_ua = i_core_ua + i_tailref_ua + i_a1_ua + i_a2ref_ua + i_a2_ua + i_sense_ua + i_startup_ua + i_turnon_ua
let gate_v = v(xdut.gate)
let tail_v = v(xdut.tail)
let vbg = v(xdut.vbg)
let va = v(xdut.va)
let x = v(xdut.x)
let y = v(xdut.y)
let a2out_v = v(xdut.a2out)
echo \\"vref = $&vref\\"
echo \\"idd_ua = $&idd_ua\\"
echo \\"i_core_ua = $&i_core_ua\\"
echo \\"i_tailref_ua = $&i_tailref_ua\\"
echo \\"i_a1_ua = $&i_a1_ua\\"
echo \\"i_a2ref_ua = $&i_a2ref_ua\\"
echo \\"i_a2_ua = $&i_a2_ua\\"
echo \\"i_sense_ua = $&i_sense_ua\\"
echo \\"i_startup_ua = $&i_startup_ua\\"
echo \\"i_turnon_ua = $&i_turnon_ua\\"
echo \\"i_branches_ua = $&i_branches_ua\\"
echo \\"gate_v = $&gate_v\\"
echo \\"tail_v = $&tail_v\\"
echo \\"vbg = $&vbg\\"
echo \\"va = $&va\\"
echo \\"x = $&x\\"
echo \\"y = $&y\\"
echo \\"a2out_v = $&a2out_v\\"
.endc
"}
