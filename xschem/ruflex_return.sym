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
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SRI dir=inout}
L 4 -120 0 -100 0 {}
T {SRI} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SRO dir=inout}
L 4 -120 20 -100 20 {}
T {SRO} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.15 0.15 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
