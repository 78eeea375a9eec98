v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_tc: VREF and supply current over temperature} -200 -260 0 0 0.5 0.5 {}
T {DC sweep from -40 to 125 C in 5 C steps, one operating point per step. No figure is printed when VBG
falls below 1.0 V anywhere in the sweep, because the core has then dropped
into its zero-current state at that temperature.} -200 -210 0 0 0.25 0.25 {}
C {bandgap.sym} 160 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {vsource.sym} -100 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -100 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 30 0 0 {name=l5 lab=GND}
C {code_shown.sym} 300 -100 0 0 {name=bench only_toplevel=false value="
* One operating point per temperature, each started from VBG and VREF at 1.2 V, near
* the working point. A continued dc sweep of temp can fall into the core's
* zero-current state at one temperature and climb out at the next.
.nodeset v(xdut.vbg)=1.2 v(vref)=1.2
.control
* A failed op must not fall back on ngspice's short transient, whose end state
* would pass as an operating point: tstep 0 turns that fallback off.
optran 1 1 1 0 10u 0
let failed = 0
let vref_pts = vector(34)
let vbg_pts = vector(34)
let idd_pts = vector(34)
let k = 0
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  * a point hundreds of volts outside the rails is a false solution, not an operating point
  if ($sim_status > 0) | (v(xdut.vbg) < -0.5) | (v(xdut.vbg) > vdd + 0.5) | (v(vref) < -0.5) | (v(vref) > vdd + 0.5)
    let const.failed = const.failed + 1
  end
  let const.vref_pts[const.k] = v(vref)
  let const.vbg_pts[const.k] = v(xdut.vbg)
  let const.idd_pts[const.k] = -i(vdd)
  let const.k = const.k + 1
  destroy
end
setplot const
let vbg_lowest = minimum(vbg_pts)
if failed > 0
  echo \\"tc: the operating point failed or lay outside the rails at $&failed temperatures, so no figure is printed\\"
else
  if vbg_lowest < 1.0
    echo \\"tc: VBG fell to $&vbg_lowest V in the sweep, so the core stalled and no figure is printed\\"
  else
    let vref_min = minimum(vref_pts)
    let vref_max = maximum(vref_pts)
    let tc_ppm = (vref_max - vref_min) / (mean(vref_pts) * 165) * 1e6
    let idd_max_ua = maximum(idd_pts) * 1e6
    echo \\"vref_min = $&vref_min\\"
    echo \\"vref_max = $&vref_max\\"
    echo \\"tc_ppm = $&tc_ppm\\"
    echo \\"idd_max_ua = $&idd_max_ua\\"
  end
end
.endc
"}
