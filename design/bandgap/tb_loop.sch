v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_loop: loop gain of the core by Tian's method at the mirror gates} -200 -300 0 0 0.5 0.5 {}
T {The gate bus is split between A1's output (GATE) and the gates of M1 to M4 and
every other gate on it (GATE_B). Vi injects a voltage and Ii a current at the break
in two AC runs, and the return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2). No figure is
printed unless T at 1 Hz is positive, real within 5 degrees and above 20 dB, because a
core wired with the wrong polarity still has a DC solution that the other benches accept.} -200 -250 0 0 0.25 0.25 {}
C {bandgap_split.sym} 160 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -40 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 240 -20 0 1 {name=l4 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 20 0 1 {name=l5 sig_type=std_logic lab=GATE_B}
C {vsource.sym} -100 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -100 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 30 0 0 {name=l7 lab=GND}
C {vsource.sym} 360 0 0 0 {name=Vi value="dc 0 ac 1"}
C {lab_pin.sym} 360 -30 0 0 {name=l8 sig_type=std_logic lab=GATE_B}
C {lab_pin.sym} 360 30 0 0 {name=l9 sig_type=std_logic lab=GATE}
C {isource.sym} 480 0 0 0 {name=Ii value="dc 0 ac 0"}
C {gnd.sym} 480 -30 2 0 {name=l10 lab=GND}
C {lab_pin.sym} 480 30 0 0 {name=l11 sig_type=std_logic lab=GATE}
C {code_shown.sym} 600 -100 0 0 {name=bench only_toplevel=false value="
* Newton starts from VBG and VREF at 1.2 V, near the working point and away from
* the core's zero-current state.
.nodeset v(xdut.vbg)=1.2 v(vref)=1.2
.control
ac dec 20 1 100meg
let v_gate = v(gate)
let v_gate_b = v(gate_b)
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 1 100meg
let i_probe = i(vi)
let tv = -ac1.v_gate / ac1.v_gate_b
let ti = -(1 + i_probe) / i_probe
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let t_low = t[0]
let t_low_re = real(t_low)
let t_low_im = imag(t_low)
if (t_low_re > 10) & (abs(t_low_im) < 0.0875 * t_low_re)
  meas ac ugf when t_db=0 fall=1
  meas ac phase_at_ugf find t_deg when t_db=0 fall=1
  let pm_deg = 180 + phase_at_ugf
  let ugf_khz = ugf / 1000
  let gain_lf_db = t_db[0]
  * |1 + T| at 10 kHz, the loop's share of the rejection of VDD at VBG
  let t_re = real(t)
  let t_im = imag(t)
  meas ac t_re_10k find t_re at=10k
  meas ac t_im_10k find t_im at=10k
  let loop_10k_db = db(sqrt((1 + t_re_10k)^2 + t_im_10k^2))
  echo \\"pm_deg = $&pm_deg\\"
  echo \\"ugf_khz = $&ugf_khz\\"
  echo \\"gain_lf_db = $&gain_lf_db\\"
  echo \\"loop_10k_db = $&loop_10k_db\\"
else
  echo \\"loop: the loop gain at 1 Hz is not positive, real and above 20 dB, so no figure is printed\\"
end
.endc
"}
