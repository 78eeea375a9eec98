v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap: top cell of the reference} 0 -160 0 0 0.5 0.5 {}
T {written by design/bandgap/schematics.py from sizes.py; edit those, not this file} 0 -110 0 0 0.25 0.25 {}
C {pnp_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -80 -20 0 0 {name=l_xcore_E1 sig_type=std_logic lab=X}
C {lab_pin.sym} -80 20 0 0 {name=l_xcore_E2 sig_type=std_logic lab=E2}
C {lab_pin.sym} 0 60 0 0 {name=l_xcore_VSS sig_type=std_logic lab=VSS}
C {rstring.sym} 400 0 0 0 {name=xres}
C {lab_pin.sym} 320 -50 0 0 {name=l_xres_VBG sig_type=std_logic lab=VBG}
C {lab_pin.sym} 320 -30 0 0 {name=l_xres_VA sig_type=std_logic lab=VA}
C {lab_pin.sym} 320 -10 0 0 {name=l_xres_X sig_type=std_logic lab=X}
C {lab_pin.sym} 320 10 0 0 {name=l_xres_Y sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 30 0 0 {name=l_xres_E2 sig_type=std_logic lab=E2}
C {lab_pin.sym} 320 50 0 0 {name=l_xres_VSS sig_type=std_logic lab=VSS}
C {rc_filter.sym} 800 0 0 0 {name=xfilt}
C {lab_pin.sym} 720 -20 0 0 {name=l_xfilt_VBG sig_type=std_logic lab=VBG}
C {lab_pin.sym} 720 0 0 0 {name=l_xfilt_VREF sig_type=std_logic lab=VREF}
C {lab_pin.sym} 720 20 0 0 {name=l_xfilt_VSS sig_type=std_logic lab=VSS}
C {pmos_mirror.sym} 1200 0 0 0 {name=xmir}
C {lab_pin.sym} 1120 -90 0 0 {name=l_xmir_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -70 0 0 {name=l_xmir_GATE sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1120 -50 0 0 {name=l_xmir_VBG sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1120 -30 0 0 {name=l_xmir_TREF sig_type=std_logic lab=TREF}
C {lab_pin.sym} 1120 -10 0 0 {name=l_xmir_A2REF sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 1120 10 0 0 {name=l_xmir_SENSE sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1120 30 0 0 {name=l_xmir_LD sig_type=std_logic lab=LD}
C {lab_pin.sym} 1120 50 0 0 {name=l_xmir_A2D sig_type=std_logic lab=A2D}
C {lab_pin.sym} 1120 70 0 0 {name=l_xmir_A2S sig_type=std_logic lab=A2S}
C {lab_pin.sym} 1120 90 0 0 {name=l_xmir_A2OUT sig_type=std_logic lab=A2OUT}
C {input_quad.sym} 1600 0 0 0 {name=xquad}
C {lab_pin.sym} 1520 -70 0 0 {name=l_xquad_X sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 -50 0 0 {name=l_xquad_Y sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 -30 0 0 {name=l_xquad_LD sig_type=std_logic lab=LD}
C {lab_pin.sym} 1520 -10 0 0 {name=l_xquad_GATE sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1520 10 0 0 {name=l_xquad_TREF sig_type=std_logic lab=TREF}
C {lab_pin.sym} 1520 30 0 0 {name=l_xquad_TAIL sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1520 50 0 0 {name=l_xquad_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 70 0 0 {name=l_xquad_VSS sig_type=std_logic lab=VSS}
C {turnon.sym} 2000 0 0 0 {name=xton}
C {lab_pin.sym} 1920 -90 0 0 {name=l_xton_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -70 0 0 {name=l_xton_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -50 0 0 {name=l_xton_GATE sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1920 -30 0 0 {name=l_xton_VREF sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1920 -10 0 0 {name=l_xton_VA sig_type=std_logic lab=VA}
C {lab_pin.sym} 1920 10 0 0 {name=l_xton_A2REF sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 1920 30 0 0 {name=l_xton_SENSE sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1920 50 0 0 {name=l_xton_A2D sig_type=std_logic lab=A2D}
C {lab_pin.sym} 1920 70 0 0 {name=l_xton_A2S sig_type=std_logic lab=A2S}
C {lab_pin.sym} 1920 90 0 0 {name=l_xton_A2OUT sig_type=std_logic lab=A2OUT}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 1 {name=p3 lab=VREF}
