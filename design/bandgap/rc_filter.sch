v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rc_filter: Rc in res_high_po units and C0 in cap_mim_m3_1 units} 0 -160 0 0 0.5 0.5 {}
T {written by design/bandgap/schematics.py from sizes.py; edit those, not this file} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RC_1 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_RC_1_P sig_type=std_logic lab=VBG}
C {lab_pin.sym} 0 30 0 0 {name=l_RC_1_M sig_type=std_logic lab=NRC_1}
C {lab_pin.sym} -20 0 0 0 {name=l_RC_1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 0 0 0 {name=RC_2 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l_RC_2_P sig_type=std_logic lab=NRC_1}
C {lab_pin.sym} 160 30 0 0 {name=l_RC_2_M sig_type=std_logic lab=NRC_2}
C {lab_pin.sym} 140 0 0 0 {name=l_RC_2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 0 0 0 {name=RC_3 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l_RC_3_P sig_type=std_logic lab=NRC_2}
C {lab_pin.sym} 320 30 0 0 {name=l_RC_3_M sig_type=std_logic lab=NRC_3}
C {lab_pin.sym} 300 0 0 0 {name=l_RC_3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=RC_4 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l_RC_4_P sig_type=std_logic lab=NRC_3}
C {lab_pin.sym} 480 30 0 0 {name=l_RC_4_M sig_type=std_logic lab=NRC_4}
C {lab_pin.sym} 460 0 0 0 {name=l_RC_4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 0 0 0 {name=RC_5 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_RC_5_P sig_type=std_logic lab=NRC_4}
C {lab_pin.sym} 640 30 0 0 {name=l_RC_5_M sig_type=std_logic lab=NRC_5}
C {lab_pin.sym} 620 0 0 0 {name=l_RC_5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RC_6 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l_RC_6_P sig_type=std_logic lab=NRC_5}
C {lab_pin.sym} 800 30 0 0 {name=l_RC_6_M sig_type=std_logic lab=NRC_6}
C {lab_pin.sym} 780 0 0 0 {name=l_RC_6_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 0 0 0 {name=RC_7 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l_RC_7_P sig_type=std_logic lab=NRC_6}
C {lab_pin.sym} 960 30 0 0 {name=l_RC_7_M sig_type=std_logic lab=NRC_7}
C {lab_pin.sym} 940 0 0 0 {name=l_RC_7_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 0 0 0 {name=RC_8 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l_RC_8_P sig_type=std_logic lab=NRC_7}
C {lab_pin.sym} 1120 30 0 0 {name=l_RC_8_M sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1100 0 0 0 {name=l_RC_8_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C0_1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_C0_1_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1280 30 0 0 {name=l_C0_1_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C0_2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l_C0_2_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1440 30 0 0 {name=l_C0_2_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C0_3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l_C0_3_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 30 0 0 {name=l_C0_3_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=C0_4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l_C0_4_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1760 30 0 0 {name=l_C0_4_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C0_5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l_C0_5_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 230 0 0 {name=l_C0_5_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=C0_6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l_C0_6_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 160 230 0 0 {name=l_C0_6_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C0_7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l_C0_7_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 230 0 0 {name=l_C0_7_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=C0_8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l_C0_8_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 230 0 0 {name=l_C0_8_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=C0_9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l_C0_9_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 230 0 0 {name=l_C0_9_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C0_10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l_C0_10_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 230 0 0 {name=l_C0_10_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=C0_11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l_C0_11_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 960 230 0 0 {name=l_C0_11_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 0 0 {name=C0_12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l_C0_12_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1120 230 0 0 {name=l_C0_12_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 200 0 0 {name=C0_13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l_C0_13_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1280 230 0 0 {name=l_C0_13_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=C0_14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l_C0_14_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1440 230 0 0 {name=l_C0_14_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C0_15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l_C0_15_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 230 0 0 {name=l_C0_15_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=C0_16 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l_C0_16_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1760 230 0 0 {name=l_C0_16_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C0_17 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l_C0_17_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 430 0 0 {name=l_C0_17_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=C0_18 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l_C0_18_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 160 430 0 0 {name=l_C0_18_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=C0_19 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l_C0_19_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 430 0 0 {name=l_C0_19_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=C0_20 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l_C0_20_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 430 0 0 {name=l_C0_20_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=C0_21 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l_C0_21_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 430 0 0 {name=l_C0_21_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C0_22 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l_C0_22_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 430 0 0 {name=l_C0_22_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=C0_23 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l_C0_23_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 960 430 0 0 {name=l_C0_23_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 400 0 0 {name=C0_24 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l_C0_24_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1120 430 0 0 {name=l_C0_24_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 400 0 0 {name=C0_25 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l_C0_25_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1280 430 0 0 {name=l_C0_25_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 400 0 0 {name=C0_26 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l_C0_26_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1440 430 0 0 {name=l_C0_26_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C0_27 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l_C0_27_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 430 0 0 {name=l_C0_27_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C0_28 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l_C0_28_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1760 430 0 0 {name=l_C0_28_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C0_29 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l_C0_29_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 630 0 0 {name=l_C0_29_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 600 0 0 {name=C0_30 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=l_C0_30_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 160 630 0 0 {name=l_C0_30_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=C0_31 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_C0_31_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 630 0 0 {name=l_C0_31_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=C0_32 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l_C0_32_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 630 0 0 {name=l_C0_32_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=C0_33 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l_C0_33_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 630 0 0 {name=l_C0_33_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C0_34 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l_C0_34_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 630 0 0 {name=l_C0_34_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=C0_35 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l_C0_35_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 960 630 0 0 {name=l_C0_35_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 600 0 0 {name=C0_36 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l_C0_36_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1120 630 0 0 {name=l_C0_36_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 600 0 0 {name=C0_37 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l_C0_37_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1280 630 0 0 {name=l_C0_37_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 600 0 0 {name=C0_38 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l_C0_38_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1440 630 0 0 {name=l_C0_38_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C0_39 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l_C0_39_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 630 0 0 {name=l_C0_39_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 600 0 0 {name=C0_40 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l_C0_40_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1760 630 0 0 {name=l_C0_40_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C0_41 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l_C0_41_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 830 0 0 {name=l_C0_41_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 800 0 0 {name=C0_42 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l_C0_42_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 160 830 0 0 {name=l_C0_42_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 800 0 0 {name=C0_43 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l_C0_43_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 830 0 0 {name=l_C0_43_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 800 0 0 {name=C0_44 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l_C0_44_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 830 0 0 {name=l_C0_44_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 800 0 0 {name=C0_45 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l_C0_45_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 830 0 0 {name=l_C0_45_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C0_46 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l_C0_46_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 830 0 0 {name=l_C0_46_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 800 0 0 {name=C0_47 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l_C0_47_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 960 830 0 0 {name=l_C0_47_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 800 0 0 {name=C0_48 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l_C0_48_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1120 830 0 0 {name=l_C0_48_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 800 0 0 {name=C0_49 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l_C0_49_c0 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1280 830 0 0 {name=l_C0_49_c1 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VBG}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VREF}
C {iopin.sym} -300 80 0 1 {name=p3 lab=VSS}
