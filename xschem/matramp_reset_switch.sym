v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SUM dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VG dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=RST dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VDD dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=VSS dir=inout}
P 4 5 -100 -20 100 -20 100 120 -100 120 -100 -20 {}
L 4 -120 0 -100 0 {}
T {SUM} -95 -6 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {VG} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {RST} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {VDD} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {VSS} -95 74 0 0 0.2 0.2 {}
T {@symname} -100 -45 0 0 0.3 0.3 {}
T {@name} -100 125 0 0 0.2 0.2 {}
