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
L 4 -100 580 100 580 {}
L 4 -100 -20 -100 580 {}
L 4 100 -20 100 580 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RFIN dir=inout}
L 4 -120 0 -100 0 {}
T {RFIN} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RFOUT dir=inout}
L 4 -120 20 -100 20 {}
T {RFOUT} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SRI dir=inout}
L 4 -120 40 -100 40 {}
T {SRI} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SRO dir=inout}
L 4 -120 60 -100 60 {}
T {SRO} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=GSER6 dir=in}
L 4 -120 80 -100 80 {}
T {GSER6} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=GSEG6_0 dir=in}
L 4 -120 100 -100 100 {}
T {GSEG6_0} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=GSEG6_1 dir=in}
L 4 -120 120 -100 120 {}
T {GSEG6_1} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=GSEG6_2 dir=in}
L 4 -120 140 -100 140 {}
T {GSEG6_2} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=GSHI6 dir=in}
L 4 -120 160 -100 160 {}
T {GSHI6} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=GSHO6 dir=in}
L 4 -120 180 -100 180 {}
T {GSHO6} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=GSER12 dir=in}
L 4 -120 200 -100 200 {}
T {GSER12} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=GSEG12_0 dir=in}
L 4 -120 220 -100 220 {}
T {GSEG12_0} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=GSEG12_1 dir=in}
L 4 -120 240 -100 240 {}
T {GSEG12_1} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=GSEG12_2 dir=in}
L 4 -120 260 -100 260 {}
T {GSEG12_2} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=GSHI12 dir=in}
L 4 -120 280 -100 280 {}
T {GSHI12} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=GSHO12 dir=in}
L 4 -120 300 -100 300 {}
T {GSHO12} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=GSER18 dir=in}
L 4 -120 320 -100 320 {}
T {GSER18} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=GSEG18_0 dir=in}
L 4 -120 340 -100 340 {}
T {GSEG18_0} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=GSEG18_1 dir=in}
L 4 -120 360 -100 360 {}
T {GSEG18_1} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=GSEG18_2 dir=in}
L 4 -120 380 -100 380 {}
T {GSEG18_2} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=GSHI18 dir=in}
L 4 -120 400 -100 400 {}
T {GSHI18} -95 394 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=GSHO18 dir=in}
L 4 -120 420 -100 420 {}
T {GSHO18} -95 414 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=GSER24 dir=in}
L 4 -120 440 -100 440 {}
T {GSER24} -95 434 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=GSEG24_0 dir=in}
L 4 -120 460 -100 460 {}
T {GSEG24_0} -95 454 0 0 0.15 0.15 {}
B 5 -122.5 477.5 -117.5 482.5 {name=GSEG24_1 dir=in}
L 4 -120 480 -100 480 {}
T {GSEG24_1} -95 474 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=GSEG24_2 dir=in}
L 4 -120 500 -100 500 {}
T {GSEG24_2} -95 494 0 0 0.15 0.15 {}
B 5 -122.5 517.5 -117.5 522.5 {name=GSHI24 dir=in}
L 4 -120 520 -100 520 {}
T {GSHI24} -95 514 0 0 0.15 0.15 {}
B 5 -122.5 537.5 -117.5 542.5 {name=GSHO24 dir=in}
L 4 -120 540 -100 540 {}
T {GSHO24} -95 534 0 0 0.15 0.15 {}
B 5 -122.5 557.5 -117.5 562.5 {name=VSS dir=inout}
L 4 -120 560 -100 560 {}
T {VSS} -95 554 0 0 0.15 0.15 {}
T {@symname} -60 585 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
