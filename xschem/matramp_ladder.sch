v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1400 0 0 {name=p1001 lab=VREF}
C {ipin.sym} -400 -1360 0 0 {name=p1002 lab=TAPSEL}
C {opin.sym} -400 -1320 0 0 {name=p1003 lab=CREF}
C {opin.sym} -400 -1280 0 0 {name=p1004 lab=VG}
C {iopin.sym} -400 -1240 0 0 {name=p1005 lab=VDD}
C {iopin.sym} -400 -1200 0 0 {name=p1006 lab=VSS}
T {comparator ladder, 24 x 12.5k} -200 -1560 0 0 0.3 0.3 {}
T {12.5k rather than 25k: cref settles to 0.1 mv within 1.3 us of a tap change at every corner} -200 -1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1400 0 0 {name=R24
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -1430 0 -1450 {lab=VREF}
C {lab_pin.sym} 0 -1450 0 1 {name=p1 sig_type=std_logic lab=VREF}
N 0 -1370 0 -1350 {lab=tap23}
C {lab_pin.sym} 0 -1350 0 1 {name=p2 sig_type=std_logic lab=tap23}
N -20 -1400 -40 -1400 {lab=VSS}
C {lab_pin.sym} -40 -1400 0 0 {name=p3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1260 0 0 {name=R23
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -1290 0 -1310 {lab=tap23}
C {lab_pin.sym} 0 -1310 0 1 {name=p4 sig_type=std_logic lab=tap23}
N 0 -1230 0 -1210 {lab=tap22}
C {lab_pin.sym} 0 -1210 0 1 {name=p5 sig_type=std_logic lab=tap22}
N -20 -1260 -40 -1260 {lab=VSS}
C {lab_pin.sym} -40 -1260 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1120 0 0 {name=R22
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -1150 0 -1170 {lab=tap22}
C {lab_pin.sym} 0 -1170 0 1 {name=p7 sig_type=std_logic lab=tap22}
N 0 -1090 0 -1070 {lab=tap21}
C {lab_pin.sym} 0 -1070 0 1 {name=p8 sig_type=std_logic lab=tap21}
N -20 -1120 -40 -1120 {lab=VSS}
C {lab_pin.sym} -40 -1120 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -980 0 0 {name=R21
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -1010 0 -1030 {lab=tap21}
C {lab_pin.sym} 0 -1030 0 1 {name=p10 sig_type=std_logic lab=tap21}
N 0 -950 0 -930 {lab=tap20}
C {lab_pin.sym} 0 -930 0 1 {name=p11 sig_type=std_logic lab=tap20}
N -20 -980 -40 -980 {lab=VSS}
C {lab_pin.sym} -40 -980 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -840 0 0 {name=R20
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -870 0 -890 {lab=tap20}
C {lab_pin.sym} 0 -890 0 1 {name=p13 sig_type=std_logic lab=tap20}
N 0 -810 0 -790 {lab=tap19}
C {lab_pin.sym} 0 -790 0 1 {name=p14 sig_type=std_logic lab=tap19}
N -20 -840 -40 -840 {lab=VSS}
C {lab_pin.sym} -40 -840 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -700 0 0 {name=R19
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -730 0 -750 {lab=tap19}
C {lab_pin.sym} 0 -750 0 1 {name=p16 sig_type=std_logic lab=tap19}
N 0 -670 0 -650 {lab=tap18}
C {lab_pin.sym} 0 -650 0 1 {name=p17 sig_type=std_logic lab=tap18}
N -20 -700 -40 -700 {lab=VSS}
C {lab_pin.sym} -40 -700 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -560 0 0 {name=R18
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -590 0 -610 {lab=tap18}
C {lab_pin.sym} 0 -610 0 1 {name=p19 sig_type=std_logic lab=tap18}
N 0 -530 0 -510 {lab=tap17}
C {lab_pin.sym} 0 -510 0 1 {name=p20 sig_type=std_logic lab=tap17}
N -20 -560 -40 -560 {lab=VSS}
C {lab_pin.sym} -40 -560 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -420 0 0 {name=R17
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 0 -450 0 -470 {lab=tap17}
C {lab_pin.sym} 0 -470 0 1 {name=p22 sig_type=std_logic lab=tap17}
N 0 -390 0 -370 {lab=tap16}
C {lab_pin.sym} 0 -370 0 1 {name=p23 sig_type=std_logic lab=tap16}
N -20 -420 -40 -420 {lab=VSS}
C {lab_pin.sym} -40 -420 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -1400 0 0 {name=R16
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -1430 160 -1450 {lab=tap16}
C {lab_pin.sym} 160 -1450 0 1 {name=p25 sig_type=std_logic lab=tap16}
N 160 -1370 160 -1350 {lab=tap15}
C {lab_pin.sym} 160 -1350 0 1 {name=p26 sig_type=std_logic lab=tap15}
N 140 -1400 120 -1400 {lab=VSS}
C {lab_pin.sym} 120 -1400 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -1260 0 0 {name=R15
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -1290 160 -1310 {lab=tap15}
C {lab_pin.sym} 160 -1310 0 1 {name=p28 sig_type=std_logic lab=tap15}
N 160 -1230 160 -1210 {lab=tap14}
C {lab_pin.sym} 160 -1210 0 1 {name=p29 sig_type=std_logic lab=tap14}
N 140 -1260 120 -1260 {lab=VSS}
C {lab_pin.sym} 120 -1260 0 0 {name=p30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -1120 0 0 {name=R14
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -1150 160 -1170 {lab=tap14}
C {lab_pin.sym} 160 -1170 0 1 {name=p31 sig_type=std_logic lab=tap14}
N 160 -1090 160 -1070 {lab=tap13}
C {lab_pin.sym} 160 -1070 0 1 {name=p32 sig_type=std_logic lab=tap13}
N 140 -1120 120 -1120 {lab=VSS}
C {lab_pin.sym} 120 -1120 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -980 0 0 {name=R13
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -1010 160 -1030 {lab=tap13}
C {lab_pin.sym} 160 -1030 0 1 {name=p34 sig_type=std_logic lab=tap13}
N 160 -950 160 -930 {lab=tap12}
C {lab_pin.sym} 160 -930 0 1 {name=p35 sig_type=std_logic lab=tap12}
N 140 -980 120 -980 {lab=VSS}
C {lab_pin.sym} 120 -980 0 0 {name=p36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -840 0 0 {name=R12
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -870 160 -890 {lab=tap12}
C {lab_pin.sym} 160 -890 0 1 {name=p37 sig_type=std_logic lab=tap12}
N 160 -810 160 -790 {lab=tap11}
C {lab_pin.sym} 160 -790 0 1 {name=p38 sig_type=std_logic lab=tap11}
N 140 -840 120 -840 {lab=VSS}
C {lab_pin.sym} 120 -840 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -700 0 0 {name=R11
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -730 160 -750 {lab=tap11}
C {lab_pin.sym} 160 -750 0 1 {name=p40 sig_type=std_logic lab=tap11}
N 160 -670 160 -650 {lab=tap10}
C {lab_pin.sym} 160 -650 0 1 {name=p41 sig_type=std_logic lab=tap10}
N 140 -700 120 -700 {lab=VSS}
C {lab_pin.sym} 120 -700 0 0 {name=p42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -560 0 0 {name=R10
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -590 160 -610 {lab=tap10}
C {lab_pin.sym} 160 -610 0 1 {name=p43 sig_type=std_logic lab=tap10}
N 160 -530 160 -510 {lab=tap9}
C {lab_pin.sym} 160 -510 0 1 {name=p44 sig_type=std_logic lab=tap9}
N 140 -560 120 -560 {lab=VSS}
C {lab_pin.sym} 120 -560 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -420 0 0 {name=R9
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 160 -450 160 -470 {lab=tap9}
C {lab_pin.sym} 160 -470 0 1 {name=p46 sig_type=std_logic lab=tap9}
N 160 -390 160 -370 {lab=tap8}
C {lab_pin.sym} 160 -370 0 1 {name=p47 sig_type=std_logic lab=tap8}
N 140 -420 120 -420 {lab=VSS}
C {lab_pin.sym} 120 -420 0 0 {name=p48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -1400 0 0 {name=R8
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -1430 320 -1450 {lab=tap8}
C {lab_pin.sym} 320 -1450 0 1 {name=p49 sig_type=std_logic lab=tap8}
N 320 -1370 320 -1350 {lab=tap7}
C {lab_pin.sym} 320 -1350 0 1 {name=p50 sig_type=std_logic lab=tap7}
N 300 -1400 280 -1400 {lab=VSS}
C {lab_pin.sym} 280 -1400 0 0 {name=p51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -1260 0 0 {name=R7
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -1290 320 -1310 {lab=tap7}
C {lab_pin.sym} 320 -1310 0 1 {name=p52 sig_type=std_logic lab=tap7}
N 320 -1230 320 -1210 {lab=tap6}
C {lab_pin.sym} 320 -1210 0 1 {name=p53 sig_type=std_logic lab=tap6}
N 300 -1260 280 -1260 {lab=VSS}
C {lab_pin.sym} 280 -1260 0 0 {name=p54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -1120 0 0 {name=R6
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -1150 320 -1170 {lab=tap6}
C {lab_pin.sym} 320 -1170 0 1 {name=p55 sig_type=std_logic lab=tap6}
N 320 -1090 320 -1070 {lab=tap5}
C {lab_pin.sym} 320 -1070 0 1 {name=p56 sig_type=std_logic lab=tap5}
N 300 -1120 280 -1120 {lab=VSS}
C {lab_pin.sym} 280 -1120 0 0 {name=p57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -980 0 0 {name=R5
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -1010 320 -1030 {lab=tap5}
C {lab_pin.sym} 320 -1030 0 1 {name=p58 sig_type=std_logic lab=tap5}
N 320 -950 320 -930 {lab=tap4}
C {lab_pin.sym} 320 -930 0 1 {name=p59 sig_type=std_logic lab=tap4}
N 300 -980 280 -980 {lab=VSS}
C {lab_pin.sym} 280 -980 0 0 {name=p60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -840 0 0 {name=R4
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -870 320 -890 {lab=tap4}
C {lab_pin.sym} 320 -890 0 1 {name=p61 sig_type=std_logic lab=tap4}
N 320 -810 320 -790 {lab=tap3}
C {lab_pin.sym} 320 -790 0 1 {name=p62 sig_type=std_logic lab=tap3}
N 300 -840 280 -840 {lab=VSS}
C {lab_pin.sym} 280 -840 0 0 {name=p63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -700 0 0 {name=R3
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -730 320 -750 {lab=tap3}
C {lab_pin.sym} 320 -750 0 1 {name=p64 sig_type=std_logic lab=tap3}
N 320 -670 320 -650 {lab=tap2}
C {lab_pin.sym} 320 -650 0 1 {name=p65 sig_type=std_logic lab=tap2}
N 300 -700 280 -700 {lab=VSS}
C {lab_pin.sym} 280 -700 0 0 {name=p66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -560 0 0 {name=R2
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -590 320 -610 {lab=tap2}
C {lab_pin.sym} 320 -610 0 1 {name=p67 sig_type=std_logic lab=tap2}
N 320 -530 320 -510 {lab=tap1}
C {lab_pin.sym} 320 -510 0 1 {name=p68 sig_type=std_logic lab=tap1}
N 300 -560 280 -560 {lab=VSS}
C {lab_pin.sym} 280 -560 0 0 {name=p69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -420 0 0 {name=R1
L=108.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 320 -450 320 -470 {lab=tap1}
C {lab_pin.sym} 320 -470 0 1 {name=p70 sig_type=std_logic lab=tap1}
N 320 -390 320 -370 {lab=VSS}
C {lab_pin.sym} 320 -370 0 1 {name=p71 sig_type=std_logic lab=VSS}
N 300 -420 280 -420 {lab=VSS}
C {lab_pin.sym} 280 -420 0 0 {name=p72 sig_type=std_logic lab=VSS}
T {tap select} 600 -1560 0 0 0.3 0.3 {}
T {tap 23 is passed by the pmos alone: an lvt pmos, since pfet_01v8 has 190k there at ss_cold. off switches sit reverse biased} 600 -1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -1400 0 0 {name=M1
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 700 -1370 700 -1350 {lab=tapsel_b}
C {lab_pin.sym} 700 -1350 0 1 {name=p73 sig_type=std_logic lab=tapsel_b}
N 660 -1400 640 -1400 {lab=TAPSEL}
C {lab_pin.sym} 640 -1400 0 0 {name=p74 sig_type=std_logic lab=TAPSEL}
N 700 -1430 700 -1450 {lab=VDD}
C {lab_pin.sym} 700 -1450 0 1 {name=p75 sig_type=std_logic lab=VDD}
N 700 -1400 720 -1400 {lab=VDD}
C {lab_pin.sym} 720 -1400 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 -1260 0 0 {name=M2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 700 -1290 700 -1310 {lab=tapsel_b}
C {lab_pin.sym} 700 -1310 0 1 {name=p77 sig_type=std_logic lab=tapsel_b}
N 660 -1260 640 -1260 {lab=TAPSEL}
C {lab_pin.sym} 640 -1260 0 0 {name=p78 sig_type=std_logic lab=TAPSEL}
N 700 -1230 700 -1210 {lab=VSS}
C {lab_pin.sym} 700 -1210 0 1 {name=p79 sig_type=std_logic lab=VSS}
N 700 -1260 720 -1260 {lab=VSS}
C {lab_pin.sym} 720 -1260 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1400 0 0 {name=M3
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 900 -1370 900 -1350 {lab=tapsel_i}
C {lab_pin.sym} 900 -1350 0 1 {name=p81 sig_type=std_logic lab=tapsel_i}
N 860 -1400 840 -1400 {lab=tapsel_b}
C {lab_pin.sym} 840 -1400 0 0 {name=p82 sig_type=std_logic lab=tapsel_b}
N 900 -1430 900 -1450 {lab=VDD}
C {lab_pin.sym} 900 -1450 0 1 {name=p83 sig_type=std_logic lab=VDD}
N 900 -1400 920 -1400 {lab=VDD}
C {lab_pin.sym} 920 -1400 0 1 {name=p84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1260 0 0 {name=M4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 900 -1290 900 -1310 {lab=tapsel_i}
C {lab_pin.sym} 900 -1310 0 1 {name=p85 sig_type=std_logic lab=tapsel_i}
N 860 -1260 840 -1260 {lab=tapsel_b}
C {lab_pin.sym} 840 -1260 0 0 {name=p86 sig_type=std_logic lab=tapsel_b}
N 900 -1230 900 -1210 {lab=VSS}
C {lab_pin.sym} 900 -1210 0 1 {name=p87 sig_type=std_logic lab=VSS}
N 900 -1260 920 -1260 {lab=VSS}
C {lab_pin.sym} 920 -1260 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -1080 0 0 {name=M5
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 700 -1110 700 -1130 {lab=tap9}
C {lab_pin.sym} 700 -1130 0 1 {name=p89 sig_type=std_logic lab=tap9}
N 660 -1080 640 -1080 {lab=tapsel_b}
C {lab_pin.sym} 640 -1080 0 0 {name=p90 sig_type=std_logic lab=tapsel_b}
N 700 -1050 700 -1030 {lab=CREF}
C {lab_pin.sym} 700 -1030 0 1 {name=p91 sig_type=std_logic lab=CREF}
N 700 -1080 720 -1080 {lab=VSS}
C {lab_pin.sym} 720 -1080 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -1080 0 0 {name=M6
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 900 -1050 900 -1030 {lab=tap9}
C {lab_pin.sym} 900 -1030 0 1 {name=p93 sig_type=std_logic lab=tap9}
N 860 -1080 840 -1080 {lab=tapsel_i}
C {lab_pin.sym} 840 -1080 0 0 {name=p94 sig_type=std_logic lab=tapsel_i}
N 900 -1110 900 -1130 {lab=CREF}
C {lab_pin.sym} 900 -1130 0 1 {name=p95 sig_type=std_logic lab=CREF}
N 900 -1080 920 -1080 {lab=VDD}
C {lab_pin.sym} 920 -1080 0 1 {name=p96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 -920 0 0 {name=M7
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 700 -950 700 -970 {lab=tap23}
C {lab_pin.sym} 700 -970 0 1 {name=p97 sig_type=std_logic lab=tap23}
N 660 -920 640 -920 {lab=tapsel_i}
C {lab_pin.sym} 640 -920 0 0 {name=p98 sig_type=std_logic lab=tapsel_i}
N 700 -890 700 -870 {lab=CREF}
C {lab_pin.sym} 700 -870 0 1 {name=p99 sig_type=std_logic lab=CREF}
N 700 -920 720 -920 {lab=VSS}
C {lab_pin.sym} 720 -920 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -920 0 0 {name=M8
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 900 -890 900 -870 {lab=tap23}
C {lab_pin.sym} 900 -870 0 1 {name=p101 sig_type=std_logic lab=tap23}
N 860 -920 840 -920 {lab=tapsel_b}
C {lab_pin.sym} 840 -920 0 0 {name=p102 sig_type=std_logic lab=tapsel_b}
N 900 -950 900 -970 {lab=CREF}
C {lab_pin.sym} 900 -970 0 1 {name=p103 sig_type=std_logic lab=CREF}
N 900 -920 920 -920 {lab=VDD}
C {lab_pin.sym} 920 -920 0 1 {name=p104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N 1080 -1030 1080 -1050 {lab=CREF}
C {lab_pin.sym} 1080 -1050 0 1 {name=p105 sig_type=std_logic lab=CREF}
N 1080 -970 1080 -950 {lab=VSS}
C {lab_pin.sym} 1080 -950 0 1 {name=p106 sig_type=std_logic lab=VSS}
T {1 pf} 1120 -1060 0 0 0.25 0.25 {}
T {vg divider, 12 x 100k, 1 ua from vref} 600 -760 0 0 0.3 0.3 {}
T {its own 267k thevenin with 4.6 pf sets the 1.2 us filter, kT/C 30 uv at 27 c} 600 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -600 0 0 {name=R36
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 -630 600 -650 {lab=VREF}
C {lab_pin.sym} 600 -650 0 1 {name=p107 sig_type=std_logic lab=VREF}
N 600 -570 600 -550 {lab=vgdiv11}
C {lab_pin.sym} 600 -550 0 1 {name=p108 sig_type=std_logic lab=vgdiv11}
N 580 -600 560 -600 {lab=VSS}
C {lab_pin.sym} 560 -600 0 0 {name=p109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -460 0 0 {name=R35
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 -490 600 -510 {lab=vgdiv11}
C {lab_pin.sym} 600 -510 0 1 {name=p110 sig_type=std_logic lab=vgdiv11}
N 600 -430 600 -410 {lab=vgdiv10}
C {lab_pin.sym} 600 -410 0 1 {name=p111 sig_type=std_logic lab=vgdiv10}
N 580 -460 560 -460 {lab=VSS}
C {lab_pin.sym} 560 -460 0 0 {name=p112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -320 0 0 {name=R34
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 -350 600 -370 {lab=vgdiv10}
C {lab_pin.sym} 600 -370 0 1 {name=p113 sig_type=std_logic lab=vgdiv10}
N 600 -290 600 -270 {lab=vgdiv9}
C {lab_pin.sym} 600 -270 0 1 {name=p114 sig_type=std_logic lab=vgdiv9}
N 580 -320 560 -320 {lab=VSS}
C {lab_pin.sym} 560 -320 0 0 {name=p115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -180 0 0 {name=R33
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 -210 600 -230 {lab=vgdiv9}
C {lab_pin.sym} 600 -230 0 1 {name=p116 sig_type=std_logic lab=vgdiv9}
N 600 -150 600 -130 {lab=vgdiv8}
C {lab_pin.sym} 600 -130 0 1 {name=p117 sig_type=std_logic lab=vgdiv8}
N 580 -180 560 -180 {lab=VSS}
C {lab_pin.sym} 560 -180 0 0 {name=p118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -40 0 0 {name=R32
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 -70 600 -90 {lab=vgdiv8}
C {lab_pin.sym} 600 -90 0 1 {name=p119 sig_type=std_logic lab=vgdiv8}
N 600 -10 600 10 {lab=vgdiv7}
C {lab_pin.sym} 600 10 0 1 {name=p120 sig_type=std_logic lab=vgdiv7}
N 580 -40 560 -40 {lab=VSS}
C {lab_pin.sym} 560 -40 0 0 {name=p121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 100 0 0 {name=R31
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 70 600 50 {lab=vgdiv7}
C {lab_pin.sym} 600 50 0 1 {name=p122 sig_type=std_logic lab=vgdiv7}
N 600 130 600 150 {lab=vgdiv6}
C {lab_pin.sym} 600 150 0 1 {name=p123 sig_type=std_logic lab=vgdiv6}
N 580 100 560 100 {lab=VSS}
C {lab_pin.sym} 560 100 0 0 {name=p124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -600 0 0 {name=R30
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 760 -630 760 -650 {lab=vgdiv6}
C {lab_pin.sym} 760 -650 0 1 {name=p125 sig_type=std_logic lab=vgdiv6}
N 760 -570 760 -550 {lab=vgdiv5}
C {lab_pin.sym} 760 -550 0 1 {name=p126 sig_type=std_logic lab=vgdiv5}
N 740 -600 720 -600 {lab=VSS}
C {lab_pin.sym} 720 -600 0 0 {name=p127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -460 0 0 {name=R29
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 760 -490 760 -510 {lab=vgdiv5}
C {lab_pin.sym} 760 -510 0 1 {name=p128 sig_type=std_logic lab=vgdiv5}
N 760 -430 760 -410 {lab=VG}
C {lab_pin.sym} 760 -410 0 1 {name=p129 sig_type=std_logic lab=VG}
N 740 -460 720 -460 {lab=VSS}
C {lab_pin.sym} 720 -460 0 0 {name=p130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -320 0 0 {name=R28
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 760 -350 760 -370 {lab=VG}
C {lab_pin.sym} 760 -370 0 1 {name=p131 sig_type=std_logic lab=VG}
N 760 -290 760 -270 {lab=vgdiv3}
C {lab_pin.sym} 760 -270 0 1 {name=p132 sig_type=std_logic lab=vgdiv3}
N 740 -320 720 -320 {lab=VSS}
C {lab_pin.sym} 720 -320 0 0 {name=p133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -180 0 0 {name=R27
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 760 -210 760 -230 {lab=vgdiv3}
C {lab_pin.sym} 760 -230 0 1 {name=p134 sig_type=std_logic lab=vgdiv3}
N 760 -150 760 -130 {lab=vgdiv2}
C {lab_pin.sym} 760 -130 0 1 {name=p135 sig_type=std_logic lab=vgdiv2}
N 740 -180 720 -180 {lab=VSS}
C {lab_pin.sym} 720 -180 0 0 {name=p136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -40 0 0 {name=R26
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 760 -70 760 -90 {lab=vgdiv2}
C {lab_pin.sym} 760 -90 0 1 {name=p137 sig_type=std_logic lab=vgdiv2}
N 760 -10 760 10 {lab=vgdiv1}
C {lab_pin.sym} 760 10 0 1 {name=p138 sig_type=std_logic lab=vgdiv1}
N 740 -40 720 -40 {lab=VSS}
C {lab_pin.sym} 720 -40 0 0 {name=p139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 100 0 0 {name=R25
L=99.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 760 70 760 50 {lab=vgdiv1}
C {lab_pin.sym} 760 50 0 1 {name=p140 sig_type=std_logic lab=vgdiv1}
N 760 130 760 150 {lab=VSS}
C {lab_pin.sym} 760 150 0 1 {name=p141 sig_type=std_logic lab=VSS}
N 740 100 720 100 {lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=p142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=C2 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1000 -630 1000 -650 {lab=VG}
C {lab_pin.sym} 1000 -650 0 1 {name=p143 sig_type=std_logic lab=VG}
N 1000 -570 1000 -550 {lab=VSS}
C {lab_pin.sym} 1000 -550 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -600 0 0 {name=C3 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1120 -630 1120 -650 {lab=VG}
C {lab_pin.sym} 1120 -650 0 1 {name=p145 sig_type=std_logic lab=VG}
N 1120 -570 1120 -550 {lab=VSS}
C {lab_pin.sym} 1120 -550 0 1 {name=p146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -600 0 0 {name=C4 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1240 -630 1240 -650 {lab=VG}
C {lab_pin.sym} 1240 -650 0 1 {name=p147 sig_type=std_logic lab=VG}
N 1240 -570 1240 -550 {lab=VSS}
C {lab_pin.sym} 1240 -550 0 1 {name=p148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -600 0 0 {name=C5 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1360 -630 1360 -650 {lab=VG}
C {lab_pin.sym} 1360 -650 0 1 {name=p149 sig_type=std_logic lab=VG}
N 1360 -570 1360 -550 {lab=VSS}
C {lab_pin.sym} 1360 -550 0 1 {name=p150 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 -300 0 0 {name=Cw_cref
m=1
value=30f
lvs_ignore=open}
N 1000 -330 1000 -350 {lab=CREF}
C {lab_pin.sym} 1000 -350 0 1 {name=p151 sig_type=std_logic lab=CREF}
N 1000 -270 1000 -250 {lab=VSS}
C {lab_pin.sym} 1000 -250 0 1 {name=p152 sig_type=std_logic lab=VSS}
C {capa.sym} 1120 -300 0 0 {name=Cw_vg
m=1
value=100f
lvs_ignore=open}
N 1120 -330 1120 -350 {lab=VG}
C {lab_pin.sym} 1120 -350 0 1 {name=p153 sig_type=std_logic lab=VG}
N 1120 -270 1120 -250 {lab=VSS}
C {lab_pin.sym} 1120 -250 0 1 {name=p154 sig_type=std_logic lab=VSS}
C {capa.sym} 1240 -300 0 0 {name=Cw_vref
m=1
value=30f
lvs_ignore=open}
N 1240 -330 1240 -350 {lab=VREF}
C {lab_pin.sym} 1240 -350 0 1 {name=p155 sig_type=std_logic lab=VREF}
N 1240 -270 1240 -250 {lab=VSS}
C {lab_pin.sym} 1240 -250 0 1 {name=p156 sig_type=std_logic lab=VSS}
C {capa.sym} 1360 -300 0 0 {name=Cw_tapsel
m=1
value=10f
lvs_ignore=open}
N 1360 -330 1360 -350 {lab=TAPSEL}
C {lab_pin.sym} 1360 -350 0 1 {name=p157 sig_type=std_logic lab=TAPSEL}
N 1360 -270 1360 -250 {lab=VSS}
C {lab_pin.sym} 1360 -250 0 1 {name=p158 sig_type=std_logic lab=VSS}
