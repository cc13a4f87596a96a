v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=in}
L 4 -120 0 -100 0 {}
T {IN} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=OUT dir=out}
L 4 -120 20 -100 20 {}
T {OUT} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=OUTB dir=out}
L 4 -120 40 -100 40 {}
T {OUTB} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VDD dir=inout}
L 4 -120 60 -100 60 {}
T {VDD} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VDDH dir=inout}
L 4 -120 80 -100 80 {}
T {VDDH} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VSS dir=inout}
L 4 -120 100 -100 100 {}
T {VSS} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VCN dir=in}
L 4 -120 120 -100 120 {}
T {VCN} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VCP dir=in}
L 4 -120 140 -100 140 {}
T {VCP} -95 134 0 0 0.15 0.15 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
