v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C[7:0] model=cap_mim_m3_1 W=24.82 L=24.82 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=TOP}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l3 sig_type=std_logic lab=TOP}
N 0 30 0 50 {lab=BOT}
C {devices/lab_pin.sym} 0 50 0 0 {name=l4 sig_type=std_logic lab=BOT}
T {eight 24.82 um units, 1.25 pf each,
sized to sit mid-window across corners} 60 -40 0 0 0.25 0.25 {}
