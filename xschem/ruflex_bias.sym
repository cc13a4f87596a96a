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
L 4 -100 1140 100 1140 {}
L 4 -100 -20 -100 1140 {}
L 4 100 -20 100 1140 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VB dir=in}
L 4 -120 40 -100 40 {}
T {VB} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=RFIN dir=inout}
L 4 -120 60 -100 60 {}
T {RFIN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=RFOUT dir=inout}
L 4 -120 80 -100 80 {}
T {RFOUT} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=MID dir=inout}
L 4 -120 100 -100 100 {}
T {MID} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=SRI dir=inout}
L 4 -120 120 -100 120 {}
T {SRI} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=SRO dir=inout}
L 4 -120 140 -100 140 {}
T {SRO} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=DBYP dir=in}
L 4 -120 160 -100 160 {}
T {DBYP} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=DBYPB dir=in}
L 4 -120 180 -100 180 {}
T {DBYPB} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=DSH6 dir=in}
L 4 -120 200 -100 200 {}
T {DSH6} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=DSER6 dir=in}
L 4 -120 220 -100 220 {}
T {DSER6} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=DSEG6_0 dir=in}
L 4 -120 240 -100 240 {}
T {DSEG6_0} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=DSEG6_1 dir=in}
L 4 -120 260 -100 260 {}
T {DSEG6_1} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=DSEG6_2 dir=in}
L 4 -120 280 -100 280 {}
T {DSEG6_2} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=DSH12 dir=in}
L 4 -120 300 -100 300 {}
T {DSH12} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=DSER12 dir=in}
L 4 -120 320 -100 320 {}
T {DSER12} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=DSEG12_0 dir=in}
L 4 -120 340 -100 340 {}
T {DSEG12_0} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=DSEG12_1 dir=in}
L 4 -120 360 -100 360 {}
T {DSEG12_1} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=DSEG12_2 dir=in}
L 4 -120 380 -100 380 {}
T {DSEG12_2} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=DSH18 dir=in}
L 4 -120 400 -100 400 {}
T {DSH18} -95 394 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=DSER18 dir=in}
L 4 -120 420 -100 420 {}
T {DSER18} -95 414 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=DSEG18_0 dir=in}
L 4 -120 440 -100 440 {}
T {DSEG18_0} -95 434 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=DSEG18_1 dir=in}
L 4 -120 460 -100 460 {}
T {DSEG18_1} -95 454 0 0 0.15 0.15 {}
B 5 -122.5 477.5 -117.5 482.5 {name=DSEG18_2 dir=in}
L 4 -120 480 -100 480 {}
T {DSEG18_2} -95 474 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=DSH24 dir=in}
L 4 -120 500 -100 500 {}
T {DSH24} -95 494 0 0 0.15 0.15 {}
B 5 -122.5 517.5 -117.5 522.5 {name=DSER24 dir=in}
L 4 -120 520 -100 520 {}
T {DSER24} -95 514 0 0 0.15 0.15 {}
B 5 -122.5 537.5 -117.5 542.5 {name=DSEG24_0 dir=in}
L 4 -120 540 -100 540 {}
T {DSEG24_0} -95 534 0 0 0.15 0.15 {}
B 5 -122.5 557.5 -117.5 562.5 {name=DSEG24_1 dir=in}
L 4 -120 560 -100 560 {}
T {DSEG24_1} -95 554 0 0 0.15 0.15 {}
B 5 -122.5 577.5 -117.5 582.5 {name=DSEG24_2 dir=in}
L 4 -120 580 -100 580 {}
T {DSEG24_2} -95 574 0 0 0.15 0.15 {}
B 5 -122.5 597.5 -117.5 602.5 {name=GS1 dir=out}
L 4 -120 600 -100 600 {}
T {GS1} -95 594 0 0 0.15 0.15 {}
B 5 -122.5 617.5 -117.5 622.5 {name=GS2 dir=out}
L 4 -120 620 -100 620 {}
T {GS2} -95 614 0 0 0.15 0.15 {}
B 5 -122.5 637.5 -117.5 642.5 {name=GS3 dir=out}
L 4 -120 640 -100 640 {}
T {GS3} -95 634 0 0 0.15 0.15 {}
B 5 -122.5 657.5 -117.5 662.5 {name=GSER6 dir=out}
L 4 -120 660 -100 660 {}
T {GSER6} -95 654 0 0 0.15 0.15 {}
B 5 -122.5 677.5 -117.5 682.5 {name=GSEG6_0 dir=out}
L 4 -120 680 -100 680 {}
T {GSEG6_0} -95 674 0 0 0.15 0.15 {}
B 5 -122.5 697.5 -117.5 702.5 {name=GSEG6_1 dir=out}
L 4 -120 700 -100 700 {}
T {GSEG6_1} -95 694 0 0 0.15 0.15 {}
B 5 -122.5 717.5 -117.5 722.5 {name=GSEG6_2 dir=out}
L 4 -120 720 -100 720 {}
T {GSEG6_2} -95 714 0 0 0.15 0.15 {}
B 5 -122.5 737.5 -117.5 742.5 {name=GSHI6 dir=out}
L 4 -120 740 -100 740 {}
T {GSHI6} -95 734 0 0 0.15 0.15 {}
B 5 -122.5 757.5 -117.5 762.5 {name=GSHO6 dir=out}
L 4 -120 760 -100 760 {}
T {GSHO6} -95 754 0 0 0.15 0.15 {}
B 5 -122.5 777.5 -117.5 782.5 {name=GSER12 dir=out}
L 4 -120 780 -100 780 {}
T {GSER12} -95 774 0 0 0.15 0.15 {}
B 5 -122.5 797.5 -117.5 802.5 {name=GSEG12_0 dir=out}
L 4 -120 800 -100 800 {}
T {GSEG12_0} -95 794 0 0 0.15 0.15 {}
B 5 -122.5 817.5 -117.5 822.5 {name=GSEG12_1 dir=out}
L 4 -120 820 -100 820 {}
T {GSEG12_1} -95 814 0 0 0.15 0.15 {}
B 5 -122.5 837.5 -117.5 842.5 {name=GSEG12_2 dir=out}
L 4 -120 840 -100 840 {}
T {GSEG12_2} -95 834 0 0 0.15 0.15 {}
B 5 -122.5 857.5 -117.5 862.5 {name=GSHI12 dir=out}
L 4 -120 860 -100 860 {}
T {GSHI12} -95 854 0 0 0.15 0.15 {}
B 5 -122.5 877.5 -117.5 882.5 {name=GSHO12 dir=out}
L 4 -120 880 -100 880 {}
T {GSHO12} -95 874 0 0 0.15 0.15 {}
B 5 -122.5 897.5 -117.5 902.5 {name=GSER18 dir=out}
L 4 -120 900 -100 900 {}
T {GSER18} -95 894 0 0 0.15 0.15 {}
B 5 -122.5 917.5 -117.5 922.5 {name=GSEG18_0 dir=out}
L 4 -120 920 -100 920 {}
T {GSEG18_0} -95 914 0 0 0.15 0.15 {}
B 5 -122.5 937.5 -117.5 942.5 {name=GSEG18_1 dir=out}
L 4 -120 940 -100 940 {}
T {GSEG18_1} -95 934 0 0 0.15 0.15 {}
B 5 -122.5 957.5 -117.5 962.5 {name=GSEG18_2 dir=out}
L 4 -120 960 -100 960 {}
T {GSEG18_2} -95 954 0 0 0.15 0.15 {}
B 5 -122.5 977.5 -117.5 982.5 {name=GSHI18 dir=out}
L 4 -120 980 -100 980 {}
T {GSHI18} -95 974 0 0 0.15 0.15 {}
B 5 -122.5 997.5 -117.5 1002.5 {name=GSHO18 dir=out}
L 4 -120 1000 -100 1000 {}
T {GSHO18} -95 994 0 0 0.15 0.15 {}
B 5 -122.5 1017.5 -117.5 1022.5 {name=GSER24 dir=out}
L 4 -120 1020 -100 1020 {}
T {GSER24} -95 1014 0 0 0.15 0.15 {}
B 5 -122.5 1037.5 -117.5 1042.5 {name=GSEG24_0 dir=out}
L 4 -120 1040 -100 1040 {}
T {GSEG24_0} -95 1034 0 0 0.15 0.15 {}
B 5 -122.5 1057.5 -117.5 1062.5 {name=GSEG24_1 dir=out}
L 4 -120 1060 -100 1060 {}
T {GSEG24_1} -95 1054 0 0 0.15 0.15 {}
B 5 -122.5 1077.5 -117.5 1082.5 {name=GSEG24_2 dir=out}
L 4 -120 1080 -100 1080 {}
T {GSEG24_2} -95 1074 0 0 0.15 0.15 {}
B 5 -122.5 1097.5 -117.5 1102.5 {name=GSHI24 dir=out}
L 4 -120 1100 -100 1100 {}
T {GSHI24} -95 1094 0 0 0.15 0.15 {}
B 5 -122.5 1117.5 -117.5 1122.5 {name=GSHO24 dir=out}
L 4 -120 1120 -100 1120 {}
T {GSHO24} -95 1114 0 0 0.15 0.15 {}
T {@symname} -60 1145 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
