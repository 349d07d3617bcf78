v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=OUT}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=NBIAS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=NCAS}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=TRIM5}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=TRIM4}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=TRIM0}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCF[99:1] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=tailf[99:1]}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {one cascode over each unit} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MLF[99:1] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=tailf[99:1]}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {unit 2/4 in weak inversion, sigma 3 percent a unit} 60 240 0 0 0.25 0.25 {}
T {equal unit instances throughout: the kit model gives one and two finger devices a different current per finger} -100 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC5[31:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l20 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 320 30 0 1 {name=l22 sig_type=std_logic lab=tail5[31:0]}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=ML5[31:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l24 sig_type=std_logic lab=tail5[31:0]}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 230 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MON5 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l28 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 280 -250 0 0 {name=l29 sig_type=std_logic lab=on5}
C {lab_pin.sym} 320 -220 0 1 {name=l30 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 320 -250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -250 0 0 {name=MOFF5 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -280 0 1 {name=l32 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 400 -250 0 0 {name=l33 sig_type=std_logic lab=off5}
C {lab_pin.sym} 440 -220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -250 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -550 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -550 0 0 {name=l37 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 320 -520 0 1 {name=l38 sig_type=std_logic lab=off5}
C {lab_pin.sym} 320 -550 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l40 sig_type=std_logic lab=off5}
C {lab_pin.sym} 280 -450 0 0 {name=l41 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 320 -420 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -450 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -550 0 0 {name=MBP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -580 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -550 0 0 {name=l45 sig_type=std_logic lab=off5}
C {lab_pin.sym} 440 -520 0 1 {name=l46 sig_type=std_logic lab=on5}
C {lab_pin.sym} 440 -550 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 -450 0 0 {name=MBN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -480 0 1 {name=l48 sig_type=std_logic lab=on5}
C {lab_pin.sym} 400 -450 0 0 {name=l49 sig_type=std_logic lab=off5}
C {lab_pin.sym} 440 -420 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -450 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MC4[15:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l52 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l53 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 620 30 0 1 {name=l54 sig_type=std_logic lab=tail4[15:0]}
C {lab_pin.sym} 620 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=ML4[15:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l56 sig_type=std_logic lab=tail4[15:0]}
C {lab_pin.sym} 580 200 0 0 {name=l57 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 620 230 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MON4 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l60 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 580 -250 0 0 {name=l61 sig_type=std_logic lab=on4}
C {lab_pin.sym} 620 -220 0 1 {name=l62 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 620 -250 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -250 0 0 {name=MOFF4 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -280 0 1 {name=l64 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 700 -250 0 0 {name=l65 sig_type=std_logic lab=off4}
C {lab_pin.sym} 740 -220 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -250 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -550 0 0 {name=l69 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 620 -520 0 1 {name=l70 sig_type=std_logic lab=off4}
C {lab_pin.sym} 620 -550 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l72 sig_type=std_logic lab=off4}
C {lab_pin.sym} 580 -450 0 0 {name=l73 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 620 -420 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -450 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -550 0 0 {name=MBP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -580 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -550 0 0 {name=l77 sig_type=std_logic lab=off4}
C {lab_pin.sym} 740 -520 0 1 {name=l78 sig_type=std_logic lab=on4}
C {lab_pin.sym} 740 -550 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -450 0 0 {name=MBN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -480 0 1 {name=l80 sig_type=std_logic lab=on4}
C {lab_pin.sym} 700 -450 0 0 {name=l81 sig_type=std_logic lab=off4}
C {lab_pin.sym} 740 -420 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -450 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MC3[7:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l84 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l85 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 920 30 0 1 {name=l86 sig_type=std_logic lab=tail3[7:0]}
C {lab_pin.sym} 920 0 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=ML3[7:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l88 sig_type=std_logic lab=tail3[7:0]}
C {lab_pin.sym} 880 200 0 0 {name=l89 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 920 230 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MON3 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l92 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 880 -250 0 0 {name=l93 sig_type=std_logic lab=on3}
C {lab_pin.sym} 920 -220 0 1 {name=l94 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 920 -250 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -250 0 0 {name=MOFF3 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -280 0 1 {name=l96 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1000 -250 0 0 {name=l97 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1040 -220 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -250 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -550 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -580 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -550 0 0 {name=l101 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 -520 0 1 {name=l102 sig_type=std_logic lab=off3}
C {lab_pin.sym} 920 -550 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l104 sig_type=std_logic lab=off3}
C {lab_pin.sym} 880 -450 0 0 {name=l105 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 -420 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -450 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -550 0 0 {name=MBP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -580 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -550 0 0 {name=l109 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1040 -520 0 1 {name=l110 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1040 -550 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -450 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -480 0 1 {name=l112 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1000 -450 0 0 {name=l113 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1040 -420 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -450 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MC2[3:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l116 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l117 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1220 30 0 1 {name=l118 sig_type=std_logic lab=tail2[3:0]}
C {lab_pin.sym} 1220 0 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=ML2[3:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l120 sig_type=std_logic lab=tail2[3:0]}
C {lab_pin.sym} 1180 200 0 0 {name=l121 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 230 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=MON2 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l124 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1180 -250 0 0 {name=l125 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1220 -220 0 1 {name=l126 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1220 -250 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -250 0 0 {name=MOFF2 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 1 {name=l128 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1300 -250 0 0 {name=l129 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1340 -220 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -250 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -550 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -550 0 0 {name=l133 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1220 -520 0 1 {name=l134 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1220 -550 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l136 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1180 -450 0 0 {name=l137 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1220 -420 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -450 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -550 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -580 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -550 0 0 {name=l141 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1340 -520 0 1 {name=l142 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1340 -550 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -450 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -480 0 1 {name=l144 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1300 -450 0 0 {name=l145 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1340 -420 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -450 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MC1[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l148 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l149 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1520 30 0 1 {name=l150 sig_type=std_logic lab=tail1[1:0]}
C {lab_pin.sym} 1520 0 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=ML1[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l152 sig_type=std_logic lab=tail1[1:0]}
C {lab_pin.sym} 1480 200 0 0 {name=l153 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1520 230 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MON1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l156 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1480 -250 0 0 {name=l157 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1520 -220 0 1 {name=l158 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1520 -250 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -250 0 0 {name=MOFF1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -280 0 1 {name=l160 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1600 -250 0 0 {name=l161 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1640 -220 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 -250 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -550 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -580 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -550 0 0 {name=l165 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1520 -520 0 1 {name=l166 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1520 -550 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -450 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 1 {name=l168 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1480 -450 0 0 {name=l169 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1520 -420 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -450 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -550 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -580 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 -550 0 0 {name=l173 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1640 -520 0 1 {name=l174 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1640 -550 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -450 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -480 0 1 {name=l176 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1600 -450 0 0 {name=l177 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1640 -420 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 -450 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MC0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l180 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=l181 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1820 30 0 1 {name=l182 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 1820 0 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=ML0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l184 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 1780 200 0 0 {name=l185 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1820 230 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=MON0 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l188 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1780 -250 0 0 {name=l189 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1820 -220 0 1 {name=l190 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1820 -250 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -250 0 0 {name=MOFF0 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -280 0 1 {name=l192 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1900 -250 0 0 {name=l193 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1940 -220 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -250 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -550 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -580 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -550 0 0 {name=l197 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1820 -520 0 1 {name=l198 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1820 -550 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -450 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 1 {name=l200 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1780 -450 0 0 {name=l201 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1820 -420 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -450 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -550 0 0 {name=MBP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -580 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -550 0 0 {name=l205 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1940 -520 0 1 {name=l206 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1940 -550 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -450 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -480 0 1 {name=l208 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1900 -450 0 0 {name=l209 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1940 -420 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -450 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {an off group has its cascode gate at vss} 300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MCF0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l212 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -320 0 0 0 {name=l213 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -280 30 0 1 {name=l214 sig_type=std_logic lab=tailf}
C {lab_pin.sym} -280 0 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MLF0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l216 sig_type=std_logic lab=tailf}
C {lab_pin.sym} -320 200 0 0 {name=l217 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -280 230 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 200 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {unit 0 keeps the probe name tailf} -360 240 0 0 0.25 0.25 {}
