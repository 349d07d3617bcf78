v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -370 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -400 -340 0 0 {name=p3 lab=NCAS}
C {opin.sym} -400 -310 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0[19:0] L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {20 units take the 1 uA, 50 nA each} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1[3:0] L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 180 0 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {four units, 200 nA for the sink branch,
so that the chain's mismatch averages} 260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2[39:0] L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {40 units, 2 uA for the pbias replica} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l20 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 -220 0 1 {name=l21 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 -250 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {pbias replica, 2 uA} 460 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MPA[7:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=l24 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 -220 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 -250 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 -250 0 0 {name=MPB[7:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -280 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 -250 0 0 {name=l28 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 670 -220 0 1 {name=l29 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 670 -250 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {eight long units a side, ratio 1.
single devices here moved every trim
code together by 3.5 percent} 710 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MPC[1:0] L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -250 0 0 {name=l32 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -220 0 1 {name=l33 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 920 -250 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=MNRC L=4 W=254 nf=127 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=l35 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 630 0 0 0 {name=l36 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 670 30 0 1 {name=l37 sig_type=std_logic lab=replica}
C {lab_pin.sym} 670 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {cascode as in the sink} 710 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 200 0 0 {name=MNR[126:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 170 0 1 {name=l39 sig_type=std_logic lab=replica}
C {lab_pin.sym} 630 200 0 0 {name=l40 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 670 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {127 sink units at 200 nA give 1.57 nA a unit,
which centres the trim range over the corners} 710 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNC L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l43 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 880 0 0 0 {name=l44 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 920 30 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {long and narrow: about 0.2 V across the sink units} 960 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -250 0 0 {name=MCP[11:0] L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -280 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -250 0 0 {name=l48 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1170 -220 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -250 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {about 10 pf to vdd: pbias follows a 1 mhz\nsupply ripple, and the pmos sources keep their vsg} 1210 -210 0 0 0.25 0.25 {}
