v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=CORE}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RISO
L=11.9
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=CORE}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=CORE}
N 0 30 0 50 {lab=OUT}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=OUT}
N -20 0 -40 0 {lab=VSS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {about 3 kohm. with cres it keeps
each sampling kick off the core node} 40 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CRES[7:0] model=cap_mim_m3_1 W=24.82 L=24.82 MF=1 spiceprefix=X}
N 300 -30 300 -50 {lab=OUT}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l4 sig_type=std_logic lab=OUT}
N 300 30 300 50 {lab=VSS}
C {devices/lab_pin.sym} 300 50 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {reservoir for the adc's 2 pf sampler,
the same 24.82 um units as cf. bottom
plate on vss} 340 -40 0 0 0.25 0.25 {}
