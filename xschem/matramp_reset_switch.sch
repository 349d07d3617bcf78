v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -460 0 0 {name=p1 lab=SUM}
C {devices/iopin.sym} -560 -430 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -560 -400 0 0 {name=p3 lab=VG}
C {devices/ipin.sym} -560 -370 0 0 {name=p4 lab=RST}
C {devices/iopin.sym} -560 -340 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -560 -310 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MI1P
W=0.84
L=0.15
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
N -280 -230 -280 -250 {lab=VDD}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l7 sig_type=std_logic lab=VDD}
N -320 -200 -340 -200 {lab=RST}
C {devices/lab_pin.sym} -340 -200 0 0 {name=l8 sig_type=std_logic lab=RST}
N -280 -170 -280 -150 {lab=rstb}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l9 sig_type=std_logic lab=rstb}
N -280 -200 -260 -200 {lab=VDD}
C {devices/lab_pin.sym} -260 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MI1N
W=0.42
L=0.15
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
N -280 -30 -280 -50 {lab=rstb}
C {devices/lab_pin.sym} -280 -50 0 0 {name=l11 sig_type=std_logic lab=rstb}
N -320 0 -340 0 {lab=RST}
C {devices/lab_pin.sym} -340 0 0 0 {name=l12 sig_type=std_logic lab=RST}
N -280 30 -280 50 {lab=VSS}
C {devices/lab_pin.sym} -280 50 0 0 {name=l13 sig_type=std_logic lab=VSS}
N -280 0 -260 0 {lab=VSS}
C {devices/lab_pin.sym} -260 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MI2P
W=0.84
L=0.15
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
N -80 -230 -80 -250 {lab=VDD}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -120 -200 -140 -200 {lab=rstb}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l16 sig_type=std_logic lab=rstb}
N -80 -170 -80 -150 {lab=rsth}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l17 sig_type=std_logic lab=rsth}
N -80 -200 -60 -200 {lab=VDD}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MI2N
W=0.42
L=0.15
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
N -80 -30 -80 -50 {lab=rsth}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l19 sig_type=std_logic lab=rsth}
N -120 0 -140 0 {lab=rstb}
C {devices/lab_pin.sym} -140 0 0 0 {name=l20 sig_type=std_logic lab=rstb}
N -80 30 -80 50 {lab=VSS}
C {devices/lab_pin.sym} -80 50 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -80 0 -60 0 {lab=VSS}
C {devices/lab_pin.sym} -60 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MS1N
W=0.42
L=0.15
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
N 220 -30 220 -50 {lab=SUM}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l23 sig_type=std_logic lab=SUM}
N 180 0 160 0 {lab=rsth}
C {devices/lab_pin.sym} 160 0 0 0 {name=l24 sig_type=std_logic lab=rsth}
N 220 30 220 50 {lab=mid}
C {devices/lab_pin.sym} 220 50 0 0 {name=l25 sig_type=std_logic lab=mid}
N 220 0 240 0 {lab=VSS}
C {devices/lab_pin.sym} 240 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MS1P
W=0.42
L=0.15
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
N 220 -170 220 -150 {lab=SUM}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l27 sig_type=std_logic lab=SUM}
N 180 -200 160 -200 {lab=rstb}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l28 sig_type=std_logic lab=rstb}
N 220 -230 220 -250 {lab=mid}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l29 sig_type=std_logic lab=mid}
N 220 -200 240 -200 {lab=VDD}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {minimum devices on sum, whose
junctions leak into sum at 125 c.
an lvt nfet, so that it still closes
at ss and -40 c with sum at 0.4 v} 120 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MS2N
W=1
L=0.15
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
N 440 -30 440 -50 {lab=OUT}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l31 sig_type=std_logic lab=OUT}
N 400 0 380 0 {lab=rsth}
C {devices/lab_pin.sym} 380 0 0 0 {name=l32 sig_type=std_logic lab=rsth}
N 440 30 440 50 {lab=mid}
C {devices/lab_pin.sym} 440 50 0 0 {name=l33 sig_type=std_logic lab=mid}
N 440 0 460 0 {lab=VSS}
C {devices/lab_pin.sym} 460 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 0 {name=MS2P
W=2
L=0.15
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
N 440 -170 440 -150 {lab=OUT}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l35 sig_type=std_logic lab=OUT}
N 400 -200 380 -200 {lab=rstb}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l36 sig_type=std_logic lab=rstb}
N 440 -230 440 -250 {lab=mid}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l37 sig_type=std_logic lab=mid}
N 440 -200 460 -200 {lab=VDD}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MS3N
W=0.42
L=0.15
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
N 660 -30 660 -50 {lab=VG}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l39 sig_type=std_logic lab=VG}
N 620 0 600 0 {lab=rstb}
C {devices/lab_pin.sym} 600 0 0 0 {name=l40 sig_type=std_logic lab=rstb}
N 660 30 660 50 {lab=mid}
C {devices/lab_pin.sym} 660 50 0 0 {name=l41 sig_type=std_logic lab=mid}
N 660 0 680 0 {lab=VSS}
C {devices/lab_pin.sym} 680 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MS3P
W=0.42
L=0.15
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
N 660 -170 660 -150 {lab=VG}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l43 sig_type=std_logic lab=VG}
N 620 -200 600 -200 {lab=rsth}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l44 sig_type=std_logic lab=rsth}
N 660 -230 660 -250 {lab=mid}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l45 sig_type=std_logic lab=mid}
N 660 -200 680 -200 {lab=VDD}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {holds mid at vg while open,
so the sum side sees no voltage} 560 -320 0 0 0.25 0.25 {}
