v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -900 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -900 -870 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -900 -840 0 0 {name=p3 lab=PBIAS}
C {devices/opin.sym} -900 -810 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -900 -780 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -750 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MT[9:0] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {20 ua tail, 10 pbias units} 60 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=M1 L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l7 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l8 sig_type=std_logic lab=tail}
T {weak inversion for gm and noise.\nwell on tail, so vdd cannot reach sum} 60 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -560 0 0 {name=M2 L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l11 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MS1[5:0] L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {long folding sinks keep their noise\nbelow the pair. f1 and f2 sit near 0.25 v,\nunder the tail even at ff and 125 c} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MS2[7:0] L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l17 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {two more units carry the\nfloating class-ab current} 360 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -430 0 0 {name=MK1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l21 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 -430 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l23 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -430 0 0 {name=MK2[2:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l25 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l27 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -820 0 0 {name=MPL1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -820 0 0 {name=l30 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 -790 0 1 {name=l31 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 -820 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -820 0 0 {name=MPL2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l34 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l35 sig_type=std_logic lab=o1}
T {lvt loads: x1 sits near 0.7 v at ss and -40 c,\nso mk1 keeps 0.4 v and f1 does not follow vdd} 360 -880 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -820 0 0 {name=MNB0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -850 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l38 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l39 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -820 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MNB1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l41 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -820 0 0 {name=MKB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -850 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -820 0 0 {name=l46 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l47 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 -820 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -700 0 0 {name=MKR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l49 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l51 sig_type=std_logic lab=kr}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {replica of mk1} 1060 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -580 0 0 {name=RKB
L=137
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -610 0 0 {name=l53 sig_type=std_logic lab=kr}
C {devices/lab_pin.sym} 1000 -550 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -580 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {about 125 kohm: 0.25 v under the\nreplica puts the folding nodes there} 1060 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -820 0 0 {name=MP[11:0] L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -850 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -820 0 0 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 -790 0 1 {name=l58 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 -820 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {lvt: vsg plus the nmos vgs must fit\nunder 1.57 v at ss and -40 c} 1560 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -560 0 0 {name=MKN[3:0] L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l60 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 -560 0 0 {name=l61 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l62 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {cascode for gain down to 0.40 v} 1560 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -430 0 0 {name=MN[11:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l64 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l65 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -820 0 0 {name=MKNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -850 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -820 0 0 {name=l69 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1920 -790 0 1 {name=l70 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1920 -820 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -700 0 0 {name=MKND L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l72 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l73 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -430 0 0 {name=MFP L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l76 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=l77 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l78 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l79 sig_type=std_logic lab=pg}
T {floating pair: pg and o1 move together,\nand neither output device turns off} 1160 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=MFN L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l80 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l82 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -560 0 0 {name=MA[1:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l85 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l86 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {wide, low vdsat: pg is only about\n0.15 v under vdd at ff and 125 c} 1160 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=MAD L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l89 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l90 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -430 0 0 {name=MBA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l92 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 680 -430 0 0 {name=l93 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -430 0 0 {name=MPR L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -430 0 0 {name=l97 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l98 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {one unit of mp: mp and mn idle at\ntwelve times the 2 ua of each stack} 1960 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=MFPR L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l100 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l103 sig_type=std_logic lab=pr}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -170 0 0 {name=MSBP L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l104 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1880 -170 0 0 {name=l105 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1920 -140 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=MNS0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l109 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l110 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -430 0 0 {name=MFNR L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l112 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 -430 0 0 {name=l113 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l114 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -300 0 0 {name=MNR L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l116 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l117 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {one unit of mn} 2260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -700 0 0 {name=RZ
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -730 0 0 {name=l120 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2600 -670 0 0 {name=l121 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 2580 -700 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -560 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -590 0 0 {name=l123 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=l124 sig_type=std_logic lab=OUT}
T {miller cap on the nmos side only. one on pg\nalso sped up the kick response, but pg follows\nvdd, and the cap put 5 mV of a 1 mhz supply\nsine on core} 2660 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -820 0 0 {name=MCVN L=8 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -850 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 -820 0 0 {name=l201 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3020 -790 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -820 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {about 2 pf: the cascode gate holds still against\na 1 to 10 mhz supply ripple instead of following\nit through wiring and overlap} 3060 -860 0 0 0.25 0.25 {}
