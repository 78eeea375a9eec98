v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_tran: power-up, VDD from 0 V to its corner value in 1 us, VREF loaded by 1 pF} -200 -260 0 0 0.5 0.5 {}
T {t_settle_us is the last time that VREF lies more than 1 % from its value at the end of the 400 us run,
and overshoot_mv how far VREF rises above that value. t_core_us (VBG first within 1 % of its end
value) and t_release_us (VREF last rising through VA) split the time into the phases of the settling
budget. The run starts from every node at 0 V.
The guard prints no settling figure unless the run ends in a running core: VBG above 1.0 V, M1's
current above 1 uA, A2's output within 0.1 V of VDD and VREF within 2 mV of VBG at the end, and
VBG moving by less than 1 mV peak to peak over the last 50 us. A stalled core would otherwise settle
onto a wrong value, and an oscillating loop would pass as settled (design review, R2-1 and DR-16).
M1's current is read across R4 with R4's nominal 6.0 kohm, so the bench reads only labelled nets.} -200 -210 0 0 0.25 0.25 {}
C {bandgap.sym} 160 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {vsource.sym} -100 0 0 0 {name=Vdd value="pwl(0 0 1u \{vdd\})"}
C {lab_pin.sym} -100 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 30 0 0 {name=l5 lab=GND}
C {capa.sym} 240 60 0 0 {name=Cl value=1p}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {gnd.sym} 240 90 0 0 {name=l7 lab=GND}
C {code_shown.sym} 400 -100 0 0 {name=bench only_toplevel=false value="
.control
* uic: the supply and every node start at 0 V, as at a real power-up
tran 20n 400u 0 20n uic
if $sim_status > 0
  echo \\"tran: the transient failed, so no figure is printed\\"
  quit 1
end

* end state
* meas keeps seven digits, so the small differences are measured as vectors of their own
meas tran vref_end find v(vref) at=400u
meas tran vbg_end find v(xdut.vbg) at=400u
meas tran a2out_end find v(xdut.a2out) at=400u
meas tran vdd_end find v(vdd) at=400u
let vbg_over_va = v(xdut.vbg) - v(xdut.va)
meas tran gap_end find vbg_over_va at=400u
let vref_over_vbg = v(vref) - v(xdut.vbg)
meas tran vref_off_end find vref_over_vbg at=400u
let vbg_moving = v(xdut.vbg) - vbg_end
meas tran vbg_top max vbg_moving from=350u to=400u
meas tran vbg_bottom min vbg_moving from=350u to=400u
* M1's whole current flows through R4, three res_high_po units at tt and 27 C
let r4_ohm = 6.0e3
let i_m1_end = gap_end / r4_ohm
let i_m1_ua = i_m1_end * 1e6
let vbg_pp_mv = (vbg_top - vbg_bottom) * 1e3
let vref_off_mv = vref_off_end * 1e3
echo \\"tran: end state VBG $&vbg_end V, VREF $&vref_end V, M1 $&i_m1_ua uA, A2 output $&a2out_end V, VBG $&vbg_pp_mv mV peak to peak over the last 50 us\\"

* running core, settled and steady
if (vbg_end > 1.0) & (vbg_end < vdd_end + 0.5) & (i_m1_end > 1e-6) & (a2out_end > vdd_end - 0.1) & (abs(vref_off_mv) < 2) & (vbg_pp_mv < 1)
  let vref_error = abs(v(vref) - vref_end)
  let band = 0.01 * vref_end
  meas tran t_settle when vref_error=band cross=last
  let t_settle_us = t_settle * 1e6
  meas tran vref_peak max v(vref)
  let overshoot_mv = (vref_peak - vref_end) * 1e3
  let gap_mv = gap_end * 1e3

  * phases of the settling budget: core up, A2 releasing the turn-on source
  let vbg_up = 0.99 * vbg_end
  meas tran t_core when v(xdut.vbg)=vbg_up rise=1
  let vref_over_va = v(vref) - v(xdut.va)
  meas tran t_release when vref_over_va=0 rise=last
  let t_core_us = t_core * 1e6
  let t_release_us = t_release * 1e6
  echo \\"t_settle_us = $&t_settle_us\\"
  echo \\"overshoot_mv = $&overshoot_mv\\"
  echo \\"gap_mv = $&gap_mv\\"
  echo \\"t_core_us = $&t_core_us\\"
  echo \\"t_release_us = $&t_release_us\\"
else
  echo \\"tran: the run does not end in a running, steady core, so no settling figure is printed\\"
end
.endc
"}
