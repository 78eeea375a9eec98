v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 0 -20 0 {lab=VSS}
N -40 0 -40 80 {lab=VSS}
N 20 30 20 80 {lab=VSS}
N 200 0 220 0 {lab=VSS}
N 200 0 200 80 {lab=VSS}
N 260 30 260 80 {lab=VSS}
N -120 80 260 80 {lab=VSS}
N 20 -80 20 -30 {lab=E1}
N -120 -80 20 -80 {lab=E1}
N 260 -120 260 -30 {lab=E2}
N -120 -120 260 -120 {lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1[3:0]
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 240 0 0 0 {name=Q2[31:0]
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/iopin.sym} -120 -80 0 1 {name=p1 lab=E1}
C {devices/iopin.sym} -120 -120 0 1 {name=p2 lab=E2}
C {devices/iopin.sym} -120 80 0 1 {name=p3 lab=VSS}
