v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -560 -760 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -560 -730 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -560 -700 0 0 {name=p3 lab=PBIAS}
C {devices/opin.sym} -560 -670 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -560 -640 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -560 -610 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MT[3:0]
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -590 20 -610 {lab=VDD}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l7 sig_type=std_logic lab=VDD}
N -20 -560 -40 -560 {lab=PBIAS}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l8 sig_type=std_logic lab=PBIAS}
N 20 -530 20 -510 {lab=tail}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l9 sig_type=std_logic lab=tail}
N 20 -560 40 -560 {lab=VDD}
C {devices/lab_pin.sym} 40 -560 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -360 0 0 {name=M1
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -100 -390 -100 -410 {lab=tail}
C {devices/lab_pin.sym} -100 -410 0 0 {name=l11 sig_type=std_logic lab=tail}
N -140 -360 -160 -360 {lab=INN}
C {devices/lab_pin.sym} -160 -360 0 0 {name=l12 sig_type=std_logic lab=INN}
N -100 -330 -100 -310 {lab=cg}
C {devices/lab_pin.sym} -100 -310 0 0 {name=l13 sig_type=std_logic lab=cg}
N -100 -360 -80 -360 {lab=tail}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l14 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -360 0 0 {name=M2
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 180 -390 180 -410 {lab=tail}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l15 sig_type=std_logic lab=tail}
N 140 -360 120 -360 {lab=INP}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l16 sig_type=std_logic lab=INP}
N 180 -330 180 -310 {lab=o1}
C {devices/lab_pin.sym} 180 -310 0 0 {name=l17 sig_type=std_logic lab=o1}
N 180 -360 200 -360 {lab=tail}
C {devices/lab_pin.sym} 200 -360 0 1 {name=l18 sig_type=std_logic lab=tail}
T {lvt pair with its well on tail. a well on vdd
would couple the supply into sum through cgb} -300 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -180 -160 0 0 {name=R1
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -180 -190 -180 -210 {lab=cg}
C {devices/lab_pin.sym} -180 -210 0 0 {name=l19 sig_type=std_logic lab=cg}
N -180 -130 -180 -110 {lab=ng}
C {devices/lab_pin.sym} -180 -110 0 0 {name=l20 sig_type=std_logic lab=ng}
N -200 -160 -220 -160 {lab=VSS}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {about 0.14 v of cascode
headroom at 4 ua} -420 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -60 0 0 {name=MC1
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -20 -90 -20 -110 {lab=ng}
C {devices/lab_pin.sym} -20 -110 0 0 {name=l22 sig_type=std_logic lab=ng}
N -60 -60 -80 -60 {lab=cg}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l23 sig_type=std_logic lab=cg}
N -20 -30 -20 -10 {lab=s1}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l24 sig_type=std_logic lab=s1}
N -20 -60 0 -60 {lab=VSS}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -60 0 0 {name=MC2
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -90 220 -110 {lab=o1}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l26 sig_type=std_logic lab=o1}
N 180 -60 160 -60 {lab=cg}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l27 sig_type=std_logic lab=cg}
N 220 -30 220 -10 {lab=s2}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l28 sig_type=std_logic lab=s2}
N 220 -60 240 -60 {lab=VSS}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 160 0 0 {name=MB1
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -20 130 -20 110 {lab=s1}
C {devices/lab_pin.sym} -20 110 0 0 {name=l30 sig_type=std_logic lab=s1}
N -60 160 -80 160 {lab=ng}
C {devices/lab_pin.sym} -80 160 0 0 {name=l31 sig_type=std_logic lab=ng}
N -20 190 -20 210 {lab=VSS}
C {devices/lab_pin.sym} -20 210 0 0 {name=l32 sig_type=std_logic lab=VSS}
N -20 160 0 160 {lab=VSS}
C {devices/lab_pin.sym} 0 160 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MB2
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 130 220 110 {lab=s2}
C {devices/lab_pin.sym} 220 110 0 0 {name=l34 sig_type=std_logic lab=s2}
N 180 160 160 160 {lab=ng}
C {devices/lab_pin.sym} 160 160 0 0 {name=l35 sig_type=std_logic lab=ng}
N 220 190 220 210 {lab=VSS}
C {devices/lab_pin.sym} 220 210 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 220 160 240 160 {lab=VSS}
C {devices/lab_pin.sym} 240 160 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=ML[11:0]
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 720 -590 720 -610 {lab=VDD}
C {devices/lab_pin.sym} 720 -610 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 680 -560 660 -560 {lab=PBIAS}
C {devices/lab_pin.sym} 660 -560 0 0 {name=l39 sig_type=std_logic lab=PBIAS}
N 720 -530 720 -510 {lab=OUT}
C {devices/lab_pin.sym} 720 -510 0 0 {name=l40 sig_type=std_logic lab=OUT}
N 720 -560 740 -560 {lab=VDD}
C {devices/lab_pin.sym} 740 -560 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -60 0 0 {name=M7[5:0]
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 -90 720 -110 {lab=OUT}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l42 sig_type=std_logic lab=OUT}
N 680 -60 660 -60 {lab=vcas}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l43 sig_type=std_logic lab=vcas}
N 720 -30 720 -10 {lab=s6}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l44 sig_type=std_logic lab=s6}
N 720 -60 740 -60 {lab=VSS}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=M6[5:0]
W=16.0
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 130 720 110 {lab=s6}
C {devices/lab_pin.sym} 720 110 0 0 {name=l46 sig_type=std_logic lab=s6}
N 680 160 660 160 {lab=o1}
C {devices/lab_pin.sym} 660 160 0 0 {name=l47 sig_type=std_logic lab=o1}
N 720 190 720 210 {lab=VSS}
C {devices/lab_pin.sym} 720 210 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 720 160 740 160 {lab=VSS}
C {devices/lab_pin.sym} 740 160 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=MBP
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 -590 480 -610 {lab=VDD}
C {devices/lab_pin.sym} 480 -610 0 0 {name=l50 sig_type=std_logic lab=VDD}
N 440 -560 420 -560 {lab=PBIAS}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l51 sig_type=std_logic lab=PBIAS}
N 480 -530 480 -510 {lab=vcas}
C {devices/lab_pin.sym} 480 -510 0 0 {name=l52 sig_type=std_logic lab=vcas}
N 480 -560 500 -560 {lab=VDD}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 -160 0 0 {name=MBN
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 480 -190 480 -210 {lab=vcas}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l54 sig_type=std_logic lab=vcas}
N 440 -160 420 -160 {lab=vcas}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l55 sig_type=std_logic lab=vcas}
N 480 -130 480 -110 {lab=VSS}
C {devices/lab_pin.sym} 480 -110 0 0 {name=l56 sig_type=std_logic lab=VSS}
N 480 -160 500 -160 {lab=VSS}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {own bias for the output cascode,
so the stage still pulls down
while the mirror is starved} 380 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -260 0 0 {name=RZ
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1000 -290 1000 -310 {lab=o1}
C {devices/lab_pin.sym} 1000 -310 0 0 {name=l58 sig_type=std_logic lab=o1}
N 1000 -230 1000 -210 {lab=cz}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l59 sig_type=std_logic lab=cz}
N 980 -260 960 -260 {lab=VSS}
C {devices/lab_pin.sym} 960 -260 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -60 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
N 1000 -90 1000 -110 {lab=cz}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l61 sig_type=std_logic lab=cz}
N 1000 -30 1000 -10 {lab=OUT}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l62 sig_type=std_logic lab=OUT}
T {lhp zero near 12 mhz} 1060 -300 0 0 0.25 0.25 {}
C {devices/capa.sym} 1300 200 0 0 {name=Cw_out
m=1
value=10f
lvs_ignore=open}
N 1300 170 1300 150 {lab=OUT}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l63 sig_type=std_logic lab=OUT}
N 1300 230 1300 250 {lab=VSS}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1420 200 0 0 {name=Cw_o1
m=1
value=5f
lvs_ignore=open}
N 1420 170 1420 150 {lab=o1}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l65 sig_type=std_logic lab=o1}
N 1420 230 1420 250 {lab=VSS}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1540 200 0 0 {name=Cw_pbias
m=1
value=5f
lvs_ignore=open}
N 1540 170 1540 150 {lab=PBIAS}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l67 sig_type=std_logic lab=PBIAS}
N 1540 230 1540 250 {lab=VSS}
C {devices/lab_pin.sym} 1540 250 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1660 200 0 0 {name=Cw_tail
m=1
value=3f
lvs_ignore=open}
N 1660 170 1660 150 {lab=tail}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l69 sig_type=std_logic lab=tail}
N 1660 230 1660 250 {lab=VSS}
C {devices/lab_pin.sym} 1660 250 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1780 200 0 0 {name=Cw_inn
m=1
value=2f
lvs_ignore=open}
N 1780 170 1780 150 {lab=INN}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l71 sig_type=std_logic lab=INN}
N 1780 230 1780 250 {lab=VSS}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1900 200 0 0 {name=Cw_inp
m=1
value=2f
lvs_ignore=open}
N 1900 170 1900 150 {lab=INP}
C {devices/lab_pin.sym} 1900 150 0 0 {name=l73 sig_type=std_logic lab=INP}
N 1900 230 1900 250 {lab=VSS}
C {devices/lab_pin.sym} 1900 250 0 0 {name=l74 sig_type=std_logic lab=VSS}
