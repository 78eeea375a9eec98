v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos_mirror: M1 to M4, the loads of A1 and A2, A2's driver and the dominant-pole capacitor} 0 -160 0 0 0.5 0.5 {}
T {written by design/bandgap/schematics.py from sizes.py; edit those, not this file} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1_1 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_1_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_1_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=M1_2 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l_M1_2_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} 140 0 0 0 {name=l_M1_2_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 180 -30 0 1 {name=l_M1_2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l_M1_2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M1_3 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_M1_3_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} 300 0 0 0 {name=l_M1_3_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 340 -30 0 1 {name=l_M1_3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l_M1_3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M1_4 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l_M1_4_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} 460 0 0 0 {name=l_M1_4_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 500 -30 0 1 {name=l_M1_4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l_M1_4_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M1_5 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_M1_5_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} 620 0 0 0 {name=l_M1_5_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 660 -30 0 1 {name=l_M1_5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_M1_5_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M1_6 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l_M1_6_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} 780 0 0 0 {name=l_M1_6_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 -30 0 1 {name=l_M1_6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l_M1_6_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M1_7 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l_M1_7_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} 940 0 0 0 {name=l_M1_7_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 980 -30 0 1 {name=l_M1_7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l_M1_7_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M1_8 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l_M1_8_D sig_type=std_logic lab=VBG}
C {lab_pin.sym} 1100 0 0 0 {name=l_M1_8_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1140 -30 0 1 {name=l_M1_8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l_M1_8_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M2 L=16 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l_M2_D sig_type=std_logic lab=TREF}
C {lab_pin.sym} 1260 0 0 0 {name=l_M2_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1300 -30 0 1 {name=l_M2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l_M2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M3 L=16 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l_M3_D sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 1420 0 0 0 {name=l_M3_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1460 -30 0 1 {name=l_M3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l_M3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M4 L=16 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_M4_D sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1580 0 0 0 {name=l_M4_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 -30 0 1 {name=l_M4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l_M4_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=ML1 L=8 W=35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l_ML1_D sig_type=std_logic lab=LD}
C {lab_pin.sym} 1740 0 0 0 {name=l_ML1_G sig_type=std_logic lab=LD}
C {lab_pin.sym} 1780 -30 0 1 {name=l_ML1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l_ML1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=ML2 L=8 W=35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_ML2_D sig_type=std_logic lab=GATE}
C {lab_pin.sym} -20 200 0 0 {name=l_ML2_G sig_type=std_logic lab=LD}
C {lab_pin.sym} 20 170 0 1 {name=l_ML2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_ML2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 200 0 0 {name=ML3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l_ML3_D sig_type=std_logic lab=A2D}
C {lab_pin.sym} 140 200 0 0 {name=l_ML3_G sig_type=std_logic lab=A2D}
C {lab_pin.sym} 180 170 0 1 {name=l_ML3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 200 0 1 {name=l_ML3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 200 0 0 {name=ML4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l_ML4_D sig_type=std_logic lab=A2S}
C {lab_pin.sym} 300 200 0 0 {name=l_ML4_G sig_type=std_logic lab=A2D}
C {lab_pin.sym} 340 170 0 1 {name=l_ML4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 200 0 1 {name=l_ML4_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 0 0 {name=MD L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l_MD_D sig_type=std_logic lab=A2OUT}
C {lab_pin.sym} 460 200 0 0 {name=l_MD_G sig_type=std_logic lab=A2S}
C {lab_pin.sym} 500 170 0 1 {name=l_MD_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 200 0 1 {name=l_MD_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 200 0 0 {name=MC_1 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_MC_1_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l_MC_1_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 660 170 0 1 {name=l_MC_1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l_MC_1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MC_2 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l_MC_2_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l_MC_2_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 170 0 1 {name=l_MC_2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l_MC_2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 200 0 0 {name=MC_3 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l_MC_3_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 200 0 0 {name=l_MC_3_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 980 170 0 1 {name=l_MC_3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 200 0 1 {name=l_MC_3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 200 0 0 {name=MC_4 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l_MC_4_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l_MC_4_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1140 170 0 1 {name=l_MC_4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 200 0 1 {name=l_MC_4_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 200 0 0 {name=MC_5 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l_MC_5_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 200 0 0 {name=l_MC_5_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1300 170 0 1 {name=l_MC_5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 200 0 1 {name=l_MC_5_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=MC_6 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l_MC_6_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l_MC_6_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1460 170 0 1 {name=l_MC_6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 200 0 1 {name=l_MC_6_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MC_7 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l_MC_7_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l_MC_7_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 170 0 1 {name=l_MC_7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 200 0 1 {name=l_MC_7_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 200 0 0 {name=MC_8 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 230 0 1 {name=l_MC_8_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 200 0 0 {name=l_MC_8_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1780 170 0 1 {name=l_MC_8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 0 1 {name=l_MC_8_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MC_9 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MC_9_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l_MC_9_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 370 0 1 {name=l_MC_9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MC_9_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 400 0 0 {name=MC_10 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 430 0 1 {name=l_MC_10_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=l_MC_10_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 180 370 0 1 {name=l_MC_10_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 400 0 1 {name=l_MC_10_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 400 0 0 {name=MC_11 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l_MC_11_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=l_MC_11_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 340 370 0 1 {name=l_MC_11_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 400 0 1 {name=l_MC_11_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=MC_12 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 430 0 1 {name=l_MC_12_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 400 0 0 {name=l_MC_12_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 500 370 0 1 {name=l_MC_12_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 400 0 1 {name=l_MC_12_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 400 0 0 {name=MC_13 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l_MC_13_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l_MC_13_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 660 370 0 1 {name=l_MC_13_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 400 0 1 {name=l_MC_13_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MC_14 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l_MC_14_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l_MC_14_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 370 0 1 {name=l_MC_14_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l_MC_14_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 400 0 0 {name=MC_15 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l_MC_15_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l_MC_15_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 980 370 0 1 {name=l_MC_15_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 400 0 1 {name=l_MC_15_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 400 0 0 {name=MC_16 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l_MC_16_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 400 0 0 {name=l_MC_16_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1140 370 0 1 {name=l_MC_16_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 400 0 1 {name=l_MC_16_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 400 0 0 {name=MC_17 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 430 0 1 {name=l_MC_17_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 400 0 0 {name=l_MC_17_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1300 370 0 1 {name=l_MC_17_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 400 0 1 {name=l_MC_17_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 400 0 0 {name=MC_18 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l_MC_18_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l_MC_18_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1460 370 0 1 {name=l_MC_18_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 400 0 1 {name=l_MC_18_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MC_19 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l_MC_19_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l_MC_19_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 370 0 1 {name=l_MC_19_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l_MC_19_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 400 0 0 {name=MC_20 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 430 0 1 {name=l_MC_20_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 400 0 0 {name=l_MC_20_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1780 370 0 1 {name=l_MC_20_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 400 0 1 {name=l_MC_20_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MC_21 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_MC_21_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l_MC_21_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 570 0 1 {name=l_MC_21_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l_MC_21_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 600 0 0 {name=MC_22 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 630 0 1 {name=l_MC_22_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 600 0 0 {name=l_MC_22_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 180 570 0 1 {name=l_MC_22_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 600 0 1 {name=l_MC_22_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 600 0 0 {name=MC_23 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l_MC_23_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 600 0 0 {name=l_MC_23_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 340 570 0 1 {name=l_MC_23_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 600 0 1 {name=l_MC_23_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 600 0 0 {name=MC_24 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l_MC_24_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l_MC_24_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 500 570 0 1 {name=l_MC_24_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 600 0 1 {name=l_MC_24_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 600 0 0 {name=MC_25 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l_MC_25_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l_MC_25_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 660 570 0 1 {name=l_MC_25_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 600 0 1 {name=l_MC_25_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MC_26 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l_MC_26_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l_MC_26_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 570 0 1 {name=l_MC_26_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l_MC_26_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 600 0 0 {name=MC_27 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l_MC_27_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 600 0 0 {name=l_MC_27_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 980 570 0 1 {name=l_MC_27_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 600 0 1 {name=l_MC_27_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 600 0 0 {name=MC_28 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 630 0 1 {name=l_MC_28_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 600 0 0 {name=l_MC_28_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1140 570 0 1 {name=l_MC_28_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 600 0 1 {name=l_MC_28_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 600 0 0 {name=MC_29 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l_MC_29_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 600 0 0 {name=l_MC_29_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1300 570 0 1 {name=l_MC_29_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 600 0 1 {name=l_MC_29_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 600 0 0 {name=MC_30 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l_MC_30_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=l_MC_30_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1460 570 0 1 {name=l_MC_30_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 600 0 1 {name=l_MC_30_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MC_31 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l_MC_31_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l_MC_31_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 570 0 1 {name=l_MC_31_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l_MC_31_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 600 0 0 {name=MC_32 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 630 0 1 {name=l_MC_32_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 600 0 0 {name=l_MC_32_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1780 570 0 1 {name=l_MC_32_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 600 0 1 {name=l_MC_32_B sig_type=std_logic lab=VDD}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 1 {name=p2 lab=GATE}
C {iopin.sym} -300 80 0 1 {name=p3 lab=VBG}
C {iopin.sym} -300 120 0 1 {name=p4 lab=TREF}
C {iopin.sym} -300 160 0 1 {name=p5 lab=A2REF}
C {iopin.sym} -300 200 0 1 {name=p6 lab=SENSE}
C {iopin.sym} -300 240 0 1 {name=p7 lab=LD}
C {iopin.sym} -300 280 0 1 {name=p8 lab=A2D}
C {iopin.sym} -300 320 0 1 {name=p9 lab=A2S}
C {iopin.sym} -300 360 0 1 {name=p10 lab=A2OUT}
