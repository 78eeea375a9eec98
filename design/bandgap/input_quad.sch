v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_quad: A1's nfet_01v8_lvt quad and its 1 : 4 tail mirror} 0 -160 0 0 0.5 0.5 {}
T {written by design/bandgap/schematics.py from sizes.py; edit those, not this file} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 L=8 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MA1_D sig_type=std_logic lab=LD}
C {lab_pin.sym} -20 0 0 0 {name=l_MA1_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l_MA1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l_MA1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MB1 L=8 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_MB1_D sig_type=std_logic lab=GATE}
C {lab_pin.sym} 140 0 0 0 {name=l_MB1_G sig_type=std_logic lab=X}
C {lab_pin.sym} 180 30 0 1 {name=l_MB1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 0 0 1 {name=l_MB1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MB2 L=8 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_MB2_D sig_type=std_logic lab=GATE}
C {lab_pin.sym} 300 0 0 0 {name=l_MB2_G sig_type=std_logic lab=X}
C {lab_pin.sym} 340 30 0 1 {name=l_MB2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l_MB2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MA2 L=8 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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
C {iopin.sym} -300 0 0 1 {name=p1 lab=X}
C {iopin.sym} -300 40 0 1 {name=p2 lab=Y}
C {iopin.sym} -300 80 0 1 {name=p3 lab=LD}
C {iopin.sym} -300 120 0 1 {name=p4 lab=GATE}
C {iopin.sym} -300 160 0 1 {name=p5 lab=TREF}
C {iopin.sym} -300 200 0 1 {name=p6 lab=TAIL}
C {iopin.sym} -300 240 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 1 {name=p8 lab=VSS}
