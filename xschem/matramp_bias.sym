v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 -120 40 120 40 {}
L 4 -120 -40 -120 40 {}
L 4 120 -40 120 40 {}
T {@symname} -120 -65 0 0 0.3 0.3 {}
T {@name} 80 45 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IBIAS dir=in}
L 4 -140 -20 -120 -20 {}
T {IBIAS} -115 -26 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=NBIAS dir=out}
L 4 120 -20 140 -20 {}
T {NBIAS} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=NCAS dir=out}
L 4 120 0 140 0 {}
T {NCAS} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=PBIAS dir=out}
L 4 120 20 140 20 {}
T {PBIAS} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
L 4 -140 20 -120 20 {}
T {VSS} -115 14 0 0 0.2 0.2 {}
