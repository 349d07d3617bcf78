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
C {devices/capa.sym} 300 0 0 0 {name=Cw_top
m=1
value=10f
lvs_ignore=open}
N 300 -30 300 -50 {lab=TOP}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l5 sig_type=std_logic lab=TOP}
N 300 30 300 50 {lab=0}
C {devices/lab_pin.sym} 300 50 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/capa.sym} 420 0 0 0 {name=Cw_bot
m=1
value=100f
lvs_ignore=open}
N 420 -30 420 -50 {lab=BOT}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l7 sig_type=std_logic lab=BOT}
N 420 30 420 50 {lab=0}
C {devices/lab_pin.sym} 420 50 0 0 {name=l8 sig_type=std_logic lab=0}
T {bottom plate to substrate, estimated.
the cell has no vss pin, so both
loads go to ground} 380 50 0 0 0.25 0.25 {}
