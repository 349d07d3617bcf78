v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 -120 70 120 70 {}
L 4 -120 -70 -120 70 {}
L 4 120 -70 120 70 {}
T {@symname} -120 -95 0 0 0.3 0.3 {}
T {@name} 80 75 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=SINK dir=inout}
L 4 -140 -50 -120 -50 {}
T {SINK} -115 -56 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=SUM dir=inout}
L 4 120 -50 140 -50 {}
T {SUM} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=DUMP dir=inout}
L 4 120 -30 140 -30 {}
T {DUMP} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=SENSE dir=in}
L 4 120 -10 140 -10 {}
T {SENSE} 115 -16 0 1 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VG dir=in}
L 4 -140 -30 -120 -30 {}
T {VG} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=STOP dir=in}
L 4 -140 -10 -120 -10 {}
T {STOP} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=PBIAS dir=in}
L 4 -140 10 -120 10 {}
T {PBIAS} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VDD dir=inout}
L 4 -140 30 -120 30 {}
T {VDD} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VSS dir=inout}
L 4 -140 50 -120 50 {}
T {VSS} -115 44 0 0 0.2 0.2 {}
