v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=SUM}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS[7:0] model=cap_mim_m3_1 W=24.82 L=24.82 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=SUM}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=SUM}
N 0 30 0 50 {lab=VSS}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {as large as cf, so that a sampling kick on the
core node reaches sum at half its size and sum
stays above the sink's 0.35 v. top plate on sum} 60 -40 0 0 0.25 0.25 {}
