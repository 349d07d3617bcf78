v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CORE dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
P 4 5 -60 -20 60 -20 60 40 -60 40 -60 -20 {}
L 4 -80 0 -60 0 {}
T {CORE} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} 5 25 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
