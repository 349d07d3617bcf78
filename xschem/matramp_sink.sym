v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 -120 110 120 110 {}
L 4 -120 -110 -120 110 {}
L 4 120 -110 120 110 {}
T {@symname} -120 -135 0 0 0.3 0.3 {}
T {@name} 80 115 0 0 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=OUT dir=inout}
L 4 120 -90 140 -90 {}
T {OUT} 115 -96 0 1 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=NBIAS dir=in}
L 4 -140 -90 -120 -90 {}
T {NBIAS} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=NCAS dir=in}
L 4 -140 -70 -120 -70 {}
T {NCAS} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=TRIM5 dir=in}
L 4 -140 -50 -120 -50 {}
T {TRIM5} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=TRIM4 dir=in}
L 4 -140 -30 -120 -30 {}
T {TRIM4} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=TRIM3 dir=in}
L 4 -140 -10 -120 -10 {}
T {TRIM3} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=TRIM2 dir=in}
L 4 -140 10 -120 10 {}
T {TRIM2} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=TRIM1 dir=in}
L 4 -140 30 -120 30 {}
T {TRIM1} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=TRIM0 dir=in}
L 4 -140 50 -120 50 {}
T {TRIM0} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=VDD dir=inout}
L 4 -140 70 -120 70 {}
T {VDD} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=VSS dir=inout}
L 4 -140 90 -120 90 {}
T {VSS} -115 84 0 0 0.2 0.2 {}
