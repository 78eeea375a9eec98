v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_quad: A1's nfet_01v8_lvt quad and its 1 : 14 tail mirror} 0 -160 0 0 0.5 0.5 {}
T {written by design/bandgap/schematics.py from sizes.py; edit those, not this file} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 L=8 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MA1_D sig_type=std_logic lab=LD}
C {lab_pin.sym} -20 0 0 0 {name=l_MA1_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l_MA1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l_MA1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MB1 L=8 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_MB1_D sig_type=std_logic lab=GATE}
C {lab_pin.sym} 140 0 0 0 {name=l_MB1_G sig_type=std_logic lab=X}
C {lab_pin.sym} 180 30 0 1 {name=l_MB1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 0 0 1 {name=l_MB1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MB2 L=8 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MB2_D sig_type=std_logic lab=GATE}
C {lab_pin.sym} 300 0 0 0 {name=l_MB2_G sig_type=std_logic lab=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MB2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l_MB2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MA2 L=8 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l_MA2_D sig_type=std_logic lab=LD}
C {lab_pin.sym} 460 0 0 0 {name=l_MA2_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 30 0 1 {name=l_MA2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 0 0 1 {name=l_MA2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MLIM L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_MLIM_D sig_type=std_logic lab=TREF}
C {lab_pin.sym} 620 0 0 0 {name=l_MLIM_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l_MLIM_S sig_type=std_logic lab=TB}
C {lab_pin.sym} 660 0 0 1 {name=l_MLIM_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT0 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l_MT0_D sig_type=std_logic lab=TB}
C {lab_pin.sym} 780 0 0 0 {name=l_MT0_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 820 30 0 1 {name=l_MT0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l_MT0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MT1 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_MT1_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=l_MT1_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 980 30 0 1 {name=l_MT1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l_MT1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MT2 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l_MT2_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 0 0 0 {name=l_MT2_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 1140 30 0 1 {name=l_MT2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l_MT2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MT3 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l_MT3_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1260 0 0 0 {name=l_MT3_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 1300 30 0 1 {name=l_MT3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l_MT3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MT4 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l_MT4_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1420 0 0 0 {name=l_MT4_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 1460 30 0 1 {name=l_MT4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l_MT4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT5 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_MT5_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l_MT5_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 1620 30 0 1 {name=l_MT5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l_MT5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MT6 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l_MT6_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1740 0 0 0 {name=l_MT6_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 1780 30 0 1 {name=l_MT6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l_MT6_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT7 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MT7_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l_MT7_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 230 0 1 {name=l_MT7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_MT7_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MT8 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 170 0 1 {name=l_MT8_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 200 0 0 {name=l_MT8_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 180 230 0 1 {name=l_MT8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 1 {name=l_MT8_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MT9 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_MT9_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 200 0 0 {name=l_MT9_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 340 230 0 1 {name=l_MT9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l_MT9_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MT10 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l_MT10_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 460 200 0 0 {name=l_MT10_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 500 230 0 1 {name=l_MT10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l_MT10_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MT11 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_MT11_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 200 0 0 {name=l_MT11_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 660 230 0 1 {name=l_MT11_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l_MT11_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MT12 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_MT12_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 200 0 0 {name=l_MT12_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 820 230 0 1 {name=l_MT12_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l_MT12_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MT13 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MT13_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 940 200 0 0 {name=l_MT13_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 980 230 0 1 {name=l_MT13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_MT13_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MT14 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l_MT14_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 200 0 0 {name=l_MT14_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 1140 230 0 1 {name=l_MT14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 200 0 1 {name=l_MT14_B sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 1 {name=p1 lab=X}
C {iopin.sym} -300 40 0 1 {name=p2 lab=Y}
C {iopin.sym} -300 80 0 1 {name=p3 lab=LD}
C {iopin.sym} -300 120 0 1 {name=p4 lab=GATE}
C {iopin.sym} -300 160 0 1 {name=p5 lab=TREF}
C {iopin.sym} -300 200 0 1 {name=p6 lab=TAIL}
C {iopin.sym} -300 240 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 1 {name=p8 lab=VSS}
