v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=SINK}
C {iopin.sym} -600 -470 0 0 {name=p2 lab=SUM}
C {iopin.sym} -600 -290 0 0 {name=p8 lab=DUMP}
C {ipin.sym} -600 -260 0 0 {name=p9 lab=SENSE}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=VG}
C {ipin.sym} -600 -410 0 0 {name=p4 lab=STOP}
C {ipin.sym} -600 -380 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -150 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -150 0 0 {name=l9 sig_type=std_logic lab=STOP}
C {lab_pin.sym} -280 -120 0 1 {name=l10 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} -280 -150 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -50 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l12 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} -320 -50 0 0 {name=l13 sig_type=std_logic lab=STOP}
C {lab_pin.sym} -280 -20 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -150 0 0 {name=MBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -180 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 -150 0 0 {name=l17 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} -130 -120 0 1 {name=l18 sig_type=std_logic lab=stop_p}
C {lab_pin.sym} -130 -150 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -150 -50 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -80 0 1 {name=l20 sig_type=std_logic lab=stop_p}
C {lab_pin.sym} -170 -50 0 0 {name=l21 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} -130 -20 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -50 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l24 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 80 0 0 0 {name=l25 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} 120 30 0 1 {name=l26 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 120 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {minimum size: its junctions leak into sum at 125 C} 160 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l28 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 80 150 0 0 {name=l29 sig_type=std_logic lab=stop_p}
C {lab_pin.sym} 120 180 0 1 {name=l30 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 120 150 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l32 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 330 0 0 0 {name=l33 sig_type=std_logic lab=stop_p}
C {lab_pin.sym} 370 30 0 1 {name=l34 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 370 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 150 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 120 0 1 {name=l36 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 330 150 0 0 {name=l37 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} 370 180 0 1 {name=l38 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 370 150 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -250 0 0 {name=l41 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 720 -220 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -250 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {one pbias unit, 2 uA} 760 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -100 0 0 {name=l45 sig_type=std_logic lab=VG}
C {lab_pin.sym} 620 -70 0 1 {name=l46 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 -100 0 1 {name=l47 sig_type=std_logic lab=tail}
T {lvt pair: the standard pfet leaves the tail no headroom at 0.4 V in} 660 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 -100 0 0 {name=l49 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 -70 0 1 {name=l50 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 820 -100 0 1 {name=l51 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l52 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 100 0 0 {name=l53 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 130 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l56 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 780 100 0 0 {name=l57 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 130 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {the follower sources the 200 nA of a stopped sink.
sense is tied to dump one level up, where
the stability bench breaks the loop} 600 220 0 0 0.25 0.25 {}
