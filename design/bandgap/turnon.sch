v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {turnon: A2, M10, M11 and the current-sensing start-up} 0 -160 0 0 0.5 0.5 {}
T {written by design/bandgap/schematics.py from sizes.py; edit those, not this file} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MP1_D sig_type=std_logic lab=A2S}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_G sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l_MP1_S sig_type=std_logic lab=A2T}
C {lab_pin.sym} 20 0 0 1 {name=l_MP1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_MN1_D sig_type=std_logic lab=A2D}
C {lab_pin.sym} 140 0 0 0 {name=l_MN1_G sig_type=std_logic lab=VA}
C {lab_pin.sym} 180 30 0 1 {name=l_MN1_S sig_type=std_logic lab=A2T}
C {lab_pin.sym} 180 0 0 1 {name=l_MN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MN2_D sig_type=std_logic lab=A2D}
C {lab_pin.sym} 300 0 0 0 {name=l_MN2_G sig_type=std_logic lab=VA}
C {lab_pin.sym} 340 30 0 1 {name=l_MN2_S sig_type=std_logic lab=A2T}
C {lab_pin.sym} 340 0 0 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MP2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l_MP2_D sig_type=std_logic lab=A2S}
C {lab_pin.sym} 460 0 0 0 {name=l_MP2_G sig_type=std_logic lab=VREF}
C {lab_pin.sym} 500 30 0 1 {name=l_MP2_S sig_type=std_logic lab=A2T}
C {lab_pin.sym} 500 0 0 1 {name=l_MP2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MB0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MB0_D sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 620 0 0 0 {name=l_MB0_G sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 660 30 0 1 {name=l_MB0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l_MB0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l_MB1_D sig_type=std_logic lab=A2T}
C {lab_pin.sym} 780 0 0 0 {name=l_MB1_G sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 820 30 0 1 {name=l_MB1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l_MB1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MB2_D sig_type=std_logic lab=A2T}
C {lab_pin.sym} 940 0 0 0 {name=l_MB2_G sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 980 30 0 1 {name=l_MB2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MB2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MK1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l_MK1_D sig_type=std_logic lab=A2OUT}
C {lab_pin.sym} 1100 0 0 0 {name=l_MK1_G sig_type=std_logic lab=A2REF}
C {lab_pin.sym} 1140 30 0 1 {name=l_MK1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l_MK1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M10_1 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l_M10_1_D sig_type=std_logic lab=ON}
C {lab_pin.sym} 1260 0 0 0 {name=l_M10_1_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1300 -30 0 1 {name=l_M10_1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l_M10_1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M10_2 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l_M10_2_D sig_type=std_logic lab=ON}
C {lab_pin.sym} 1420 0 0 0 {name=l_M10_2_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1460 -30 0 1 {name=l_M10_2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l_M10_2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M10_3 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_M10_3_D sig_type=std_logic lab=ON}
C {lab_pin.sym} 1580 0 0 0 {name=l_M10_3_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 -30 0 1 {name=l_M10_3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l_M10_3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=M10_4 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l_M10_4_D sig_type=std_logic lab=ON}
C {lab_pin.sym} 1740 0 0 0 {name=l_M10_4_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1780 -30 0 1 {name=l_M10_4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l_M10_4_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M10_5 L=16 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_M10_5_D sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 200 0 0 {name=l_M10_5_G sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 170 0 1 {name=l_M10_5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l_M10_5_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=M11 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l_M11_D sig_type=std_logic lab=VREF}
C {lab_pin.sym} 140 200 0 0 {name=l_M11_G sig_type=std_logic lab=A2OUT}
C {lab_pin.sym} 180 170 0 1 {name=l_M11_S sig_type=std_logic lab=ON}
C {lab_pin.sym} 180 200 0 1 {name=l_M11_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MS0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MS0_D sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 300 200 0 0 {name=l_MS0_G sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 340 230 0 1 {name=l_MS0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MS0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MS1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l_MS1_D sig_type=std_logic lab=ST}
C {lab_pin.sym} 460 200 0 0 {name=l_MS1_G sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 500 230 0 1 {name=l_MS1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l_MS1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MS2_D sig_type=std_logic lab=ST}
C {lab_pin.sym} 620 200 0 0 {name=l_MS2_G sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 660 230 0 1 {name=l_MS2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l_MS2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MS3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_MS3_D sig_type=std_logic lab=ST}
C {lab_pin.sym} 780 200 0 0 {name=l_MS3_G sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 230 0 1 {name=l_MS3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l_MS3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MS4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MS4_D sig_type=std_logic lab=ST}
C {lab_pin.sym} 940 200 0 0 {name=l_MS4_G sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 980 230 0 1 {name=l_MS4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MS4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 200 0 0 {name=MR1 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l_MR1_D sig_type=std_logic lab=SR_1}
C {lab_pin.sym} 1100 200 0 0 {name=l_MR1_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 170 0 1 {name=l_MR1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 200 0 1 {name=l_MR1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MR2 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l_MR2_D sig_type=std_logic lab=SR_2}
C {lab_pin.sym} 1260 200 0 0 {name=l_MR2_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 170 0 1 {name=l_MR2_S sig_type=std_logic lab=SR_1}
C {lab_pin.sym} 1300 200 0 1 {name=l_MR2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MR3 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l_MR3_D sig_type=std_logic lab=ST}
C {lab_pin.sym} 1420 200 0 0 {name=l_MR3_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 170 0 1 {name=l_MR3_S sig_type=std_logic lab=SR_2}
C {lab_pin.sym} 1460 200 0 1 {name=l_MR3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MPD L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l_MPD_D sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1580 200 0 0 {name=l_MPD_G sig_type=std_logic lab=ST}
C {lab_pin.sym} 1620 230 0 1 {name=l_MPD_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l_MPD_B sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 1 {name=p3 lab=GATE}
C {iopin.sym} -300 120 0 1 {name=p4 lab=VREF}
C {iopin.sym} -300 160 0 1 {name=p5 lab=VA}
C {iopin.sym} -300 200 0 1 {name=p6 lab=A2REF}
C {iopin.sym} -300 240 0 1 {name=p7 lab=SENSE}
C {iopin.sym} -300 280 0 1 {name=p8 lab=A2D}
C {iopin.sym} -300 320 0 1 {name=p9 lab=A2S}
C {iopin.sym} -300 360 0 1 {name=p10 lab=A2OUT}
