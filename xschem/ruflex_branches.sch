v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -700 -670 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -700 -640 0 0 {name=p3 lab=SRI}
C {iopin.sym} -700 -610 0 0 {name=p4 lab=SRO}
C {ipin.sym} -700 -580 0 0 {name=p5 lab=GSER6}
C {ipin.sym} -700 -550 0 0 {name=p6 lab=GSEG6_0}
C {ipin.sym} -700 -520 0 0 {name=p7 lab=GSEG6_1}
C {ipin.sym} -700 -490 0 0 {name=p8 lab=GSEG6_2}
C {ipin.sym} -700 -460 0 0 {name=p9 lab=GSHI6}
C {ipin.sym} -700 -430 0 0 {name=p10 lab=GSHO6}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=GSER12}
C {ipin.sym} -700 -370 0 0 {name=p12 lab=GSEG12_0}
C {ipin.sym} -700 -340 0 0 {name=p13 lab=GSEG12_1}
C {ipin.sym} -700 -310 0 0 {name=p14 lab=GSEG12_2}
C {ipin.sym} -700 -280 0 0 {name=p15 lab=GSHI12}
C {ipin.sym} -700 -250 0 0 {name=p16 lab=GSHO12}
C {ipin.sym} -700 -220 0 0 {name=p17 lab=GSER18}
C {ipin.sym} -700 -190 0 0 {name=p18 lab=GSEG18_0}
C {ipin.sym} -700 -160 0 0 {name=p19 lab=GSEG18_1}
C {ipin.sym} -700 -130 0 0 {name=p20 lab=GSEG18_2}
C {ipin.sym} -700 -100 0 0 {name=p21 lab=GSHI18}
C {ipin.sym} -700 -70 0 0 {name=p22 lab=GSHO18}
C {ipin.sym} -700 -40 0 0 {name=p23 lab=GSER24}
C {ipin.sym} -700 -10 0 0 {name=p24 lab=GSEG24_0}
C {ipin.sym} -700 20 0 0 {name=p25 lab=GSEG24_1}
C {ipin.sym} -700 50 0 0 {name=p26 lab=GSEG24_2}
C {ipin.sym} -700 80 0 0 {name=p27 lab=GSHI24}
C {ipin.sym} -700 110 0 0 {name=p28 lab=GSHO24}
C {iopin.sym} -700 140 0 0 {name=p29 lab=VSS}
T {One Pi branch per lossy step. Series arm: half of R1, the switch, half of R1. Shunt arms return to SRI and SRO.} -700 -800 0 0 0.3 0.3 {}
T {6 dB branch: R1 40.2 ohm, Rsh 122.6 ohm at tt} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A6 w=20e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=S6A}
T {half of R1 less the switch share (80 %)} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1B6 w=20e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l3 lab=S6B}
C {lab_pin.sym} 0 430 0 1 {name=l4 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M16 l=0.45u w=215u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=S6A}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=GSER6}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=S6B}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {base: 3/4 of W1, W1 sized for 20 % of R1 at tt} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 100 0 0 {name=M16T0 l=0.45u w=17.9u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l9 lab=S6A}
C {lab_pin.sym} 430 100 0 0 {name=l10 lab=GSEG6_0}
C {lab_pin.sym} 470 130 0 1 {name=l11 lab=S6B}
C {lab_pin.sym} 470 100 0 1 {name=l12 lab=VSS}
T {trim segment 1/16 of W1} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 200 0 0 {name=M16T1 l=0.45u w=35.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l13 lab=S6A}
C {lab_pin.sym} 430 200 0 0 {name=l14 lab=GSEG6_1}
C {lab_pin.sym} 470 230 0 1 {name=l15 lab=S6B}
C {lab_pin.sym} 470 200 0 1 {name=l16 lab=VSS}
T {trim segment 2/16 of W1} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {name=M16T2 l=0.45u w=71.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l17 lab=S6A}
C {lab_pin.sym} 430 300 0 0 {name=l18 lab=GSEG6_2}
C {lab_pin.sym} 470 330 0 1 {name=l19 lab=S6B}
C {lab_pin.sym} 470 300 0 1 {name=l20 lab=VSS}
T {trim segment 4/16 of W1} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R26 w=6e-6 l=2.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l21 lab=RFIN}
C {lab_pin.sym} 0 630 0 1 {name=l22 lab=H6I}
T {shunt resistor, Rsh less the switch} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M26 l=0.45u w=119u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l23 lab=H6I}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=GSHI6}
C {lab_pin.sym} 20 730 0 1 {name=l25 lab=SRI}
C {lab_pin.sym} 20 700 0 1 {name=l26 lab=VSS}
T {Wsh/W1 from the IM3 cancellation condition} 90 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 600 0 0 {name=R36 w=6e-6 l=2.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 570 0 1 {name=l27 lab=RFOUT}
C {lab_pin.sym} 450 630 0 1 {name=l28 lab=H6O}
T {same as R2} 540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 700 0 0 {name=M36 l=0.45u w=119u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=l29 lab=H6O}
C {lab_pin.sym} 430 700 0 0 {name=l30 lab=GSHO6}
C {lab_pin.sym} 470 730 0 1 {name=l31 lab=SRO}
C {lab_pin.sym} 470 700 0 1 {name=l32 lab=VSS}
T {same as M2} 540 690 0 0 0.2 0.2 {}
T {12 dB branch: R1 95.7 ohm, Rsh 73.1 ohm at tt} 1100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R1A12 w=8e-6 l=0.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l33 lab=RFIN}
C {lab_pin.sym} 1100 30 0 1 {name=l34 lab=S12A}
T {half of R1 less the switch share (80 %)} 1190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=R1B12 w=8e-6 l=0.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 1 {name=l35 lab=S12B}
C {lab_pin.sym} 1100 430 0 1 {name=l36 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 1190 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M112 l=0.45u w=90u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l37 lab=S12A}
C {lab_pin.sym} 1080 100 0 0 {name=l38 lab=GSER12}
C {lab_pin.sym} 1120 130 0 1 {name=l39 lab=S12B}
C {lab_pin.sym} 1120 100 0 1 {name=l40 lab=VSS}
T {base: 3/4 of W1, W1 sized for 20 % of R1 at tt} 1190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 100 0 0 {name=M112T0 l=0.45u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 70 0 1 {name=l41 lab=S12A}
C {lab_pin.sym} 1530 100 0 0 {name=l42 lab=GSEG12_0}
C {lab_pin.sym} 1570 130 0 1 {name=l43 lab=S12B}
C {lab_pin.sym} 1570 100 0 1 {name=l44 lab=VSS}
T {trim segment 1/16 of W1} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 200 0 0 {name=M112T1 l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 170 0 1 {name=l45 lab=S12A}
C {lab_pin.sym} 1530 200 0 0 {name=l46 lab=GSEG12_1}
C {lab_pin.sym} 1570 230 0 1 {name=l47 lab=S12B}
C {lab_pin.sym} 1570 200 0 1 {name=l48 lab=VSS}
T {trim segment 2/16 of W1} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 300 0 0 {name=M112T2 l=0.45u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=l49 lab=S12A}
C {lab_pin.sym} 1530 300 0 0 {name=l50 lab=GSEG12_2}
C {lab_pin.sym} 1570 330 0 1 {name=l51 lab=S12B}
C {lab_pin.sym} 1570 300 0 1 {name=l52 lab=VSS}
T {trim segment 4/16 of W1} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=R212 w=10e-6 l=1.96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 1 {name=l53 lab=RFIN}
C {lab_pin.sym} 1100 630 0 1 {name=l54 lab=H12I}
T {shunt resistor, Rsh less the switch} 1190 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=M212 l=0.45u w=151u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l55 lab=H12I}
C {lab_pin.sym} 1080 700 0 0 {name=l56 lab=GSHI12}
C {lab_pin.sym} 1120 730 0 1 {name=l57 lab=SRI}
C {lab_pin.sym} 1120 700 0 1 {name=l58 lab=VSS}
T {Wsh/W1 from the IM3 cancellation condition} 1190 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 600 0 0 {name=R312 w=10e-6 l=1.96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 570 0 1 {name=l59 lab=RFOUT}
C {lab_pin.sym} 1550 630 0 1 {name=l60 lab=H12O}
T {same as R2} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 700 0 0 {name=M312 l=0.45u w=151u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 670 0 1 {name=l61 lab=H12O}
C {lab_pin.sym} 1530 700 0 0 {name=l62 lab=GSHO12}
C {lab_pin.sym} 1570 730 0 1 {name=l63 lab=SRO}
C {lab_pin.sym} 1570 700 0 1 {name=l64 lab=VSS}
T {same as M2} 1640 690 0 0 0.2 0.2 {}
T {18 dB branch: R1 198.9 ohm, Rsh 57.9 ohm at tt} 2200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R1A18 w=8e-6 l=2.18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l65 lab=RFIN}
C {lab_pin.sym} 2200 30 0 1 {name=l66 lab=S18A}
T {half of R1 less the switch share (80 %)} 2290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=R1B18 w=8e-6 l=2.18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 1 {name=l67 lab=S18B}
C {lab_pin.sym} 2200 430 0 1 {name=l68 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 2290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=M118 l=0.45u w=43.4u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l69 lab=S18A}
C {lab_pin.sym} 2180 100 0 0 {name=l70 lab=GSER18}
C {lab_pin.sym} 2220 130 0 1 {name=l71 lab=S18B}
C {lab_pin.sym} 2220 100 0 1 {name=l72 lab=VSS}
T {base: 3/4 of W1, W1 sized for 20 % of R1 at tt} 2290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 100 0 0 {name=M118T0 l=0.45u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 70 0 1 {name=l73 lab=S18A}
C {lab_pin.sym} 2630 100 0 0 {name=l74 lab=GSEG18_0}
C {lab_pin.sym} 2670 130 0 1 {name=l75 lab=S18B}
C {lab_pin.sym} 2670 100 0 1 {name=l76 lab=VSS}
T {trim segment 1/16 of W1} 2740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 200 0 0 {name=M118T1 l=0.45u w=7.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 170 0 1 {name=l77 lab=S18A}
C {lab_pin.sym} 2630 200 0 0 {name=l78 lab=GSEG18_1}
C {lab_pin.sym} 2670 230 0 1 {name=l79 lab=S18B}
C {lab_pin.sym} 2670 200 0 1 {name=l80 lab=VSS}
T {trim segment 2/16 of W1} 2740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 300 0 0 {name=M118T2 l=0.45u w=14.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 270 0 1 {name=l81 lab=S18A}
C {lab_pin.sym} 2630 300 0 0 {name=l82 lab=GSEG18_2}
C {lab_pin.sym} 2670 330 0 1 {name=l83 lab=S18B}
C {lab_pin.sym} 2670 300 0 1 {name=l84 lab=VSS}
T {trim segment 4/16 of W1} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=R218 w=10e-6 l=1.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 1 {name=l85 lab=RFIN}
C {lab_pin.sym} 2200 630 0 1 {name=l86 lab=H18I}
T {shunt resistor, Rsh less the switch} 2290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 700 0 0 {name=M218 l=0.45u w=172u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l87 lab=H18I}
C {lab_pin.sym} 2180 700 0 0 {name=l88 lab=GSHI18}
C {lab_pin.sym} 2220 730 0 1 {name=l89 lab=SRI}
C {lab_pin.sym} 2220 700 0 1 {name=l90 lab=VSS}
T {Wsh/W1 from the IM3 cancellation condition} 2290 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2650 600 0 0 {name=R318 w=10e-6 l=1.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2650 570 0 1 {name=l91 lab=RFOUT}
C {lab_pin.sym} 2650 630 0 1 {name=l92 lab=H18O}
T {same as R2} 2740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 700 0 0 {name=M318 l=0.45u w=172u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 670 0 1 {name=l93 lab=H18O}
C {lab_pin.sym} 2630 700 0 0 {name=l94 lab=GSHO18}
C {lab_pin.sym} 2670 730 0 1 {name=l95 lab=SRO}
C {lab_pin.sym} 2670 700 0 1 {name=l96 lab=VSS}
T {same as M2} 2740 690 0 0 0.2 0.2 {}
T {24 dB branch: R1 400.7 ohm, Rsh 51.6 ohm at tt} 3300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=R1A24 w=4e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -30 0 1 {name=l97 lab=RFIN}
C {lab_pin.sym} 3300 30 0 1 {name=l98 lab=S24A}
T {half of R1 less the switch share (80 %)} 3390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 400 0 0 {name=R1B24 w=4e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 370 0 1 {name=l99 lab=S24B}
C {lab_pin.sym} 3300 430 0 1 {name=l100 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 3390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=M124 l=0.45u w=21.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=l101 lab=S24A}
C {lab_pin.sym} 3280 100 0 0 {name=l102 lab=GSER24}
C {lab_pin.sym} 3320 130 0 1 {name=l103 lab=S24B}
C {lab_pin.sym} 3320 100 0 1 {name=l104 lab=VSS}
T {base: 3/4 of W1, W1 sized for 20 % of R1 at tt} 3390 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 100 0 0 {name=M124T0 l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 70 0 1 {name=l105 lab=S24A}
C {lab_pin.sym} 3730 100 0 0 {name=l106 lab=GSEG24_0}
C {lab_pin.sym} 3770 130 0 1 {name=l107 lab=S24B}
C {lab_pin.sym} 3770 100 0 1 {name=l108 lab=VSS}
T {trim segment 1/16 of W1} 3840 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 200 0 0 {name=M124T1 l=0.45u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 170 0 1 {name=l109 lab=S24A}
C {lab_pin.sym} 3730 200 0 0 {name=l110 lab=GSEG24_1}
C {lab_pin.sym} 3770 230 0 1 {name=l111 lab=S24B}
C {lab_pin.sym} 3770 200 0 1 {name=l112 lab=VSS}
T {trim segment 2/16 of W1} 3840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 300 0 0 {name=M124T2 l=0.45u w=7.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 270 0 1 {name=l113 lab=S24A}
C {lab_pin.sym} 3730 300 0 0 {name=l114 lab=GSEG24_2}
C {lab_pin.sym} 3770 330 0 1 {name=l115 lab=S24B}
C {lab_pin.sym} 3770 300 0 1 {name=l116 lab=VSS}
T {trim segment 4/16 of W1} 3840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 600 0 0 {name=R224 w=10e-6 l=1.24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 570 0 1 {name=l117 lab=RFIN}
C {lab_pin.sym} 3300 630 0 1 {name=l118 lab=H24I}
T {shunt resistor, Rsh less the switch} 3390 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 700 0 0 {name=M224 l=0.45u w=184u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 670 0 1 {name=l119 lab=H24I}
C {lab_pin.sym} 3280 700 0 0 {name=l120 lab=GSHI24}
C {lab_pin.sym} 3320 730 0 1 {name=l121 lab=SRI}
C {lab_pin.sym} 3320 700 0 1 {name=l122 lab=VSS}
T {Wsh/W1 from the IM3 cancellation condition} 3390 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3750 600 0 0 {name=R324 w=10e-6 l=1.24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3750 570 0 1 {name=l123 lab=RFOUT}
C {lab_pin.sym} 3750 630 0 1 {name=l124 lab=H24O}
T {same as R2} 3840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 700 0 0 {name=M324 l=0.45u w=184u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 670 0 1 {name=l125 lab=H24O}
C {lab_pin.sym} 3730 700 0 0 {name=l126 lab=GSHO24}
C {lab_pin.sym} 3770 730 0 1 {name=l127 lab=SRO}
C {lab_pin.sym} 3770 700 0 1 {name=l128 lab=VSS}
T {same as M2} 3840 690 0 0 0.2 0.2 {}
C {capa.sym} -400 0 0 0 {name=CW1 m=1 value=30f}
C {lab_pin.sym} -400 -30 0 1 {name=l129 lab=RFIN}
C {lab_pin.sym} -400 30 0 1 {name=l130 lab=VSS}
T {wire-load estimate} -360 -10 0 0 0.2 0.2 {}
C {capa.sym} -400 200 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} -400 170 0 1 {name=l131 lab=RFOUT}
C {lab_pin.sym} -400 230 0 1 {name=l132 lab=VSS}
T {wire-load estimate} -360 190 0 0 0.2 0.2 {}
C {capa.sym} -400 400 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} -400 370 0 1 {name=l133 lab=SRI}
C {lab_pin.sym} -400 430 0 1 {name=l134 lab=VSS}
T {wire-load estimate} -360 390 0 0 0.2 0.2 {}
C {capa.sym} -400 600 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} -400 570 0 1 {name=l135 lab=SRO}
C {lab_pin.sym} -400 630 0 1 {name=l136 lab=VSS}
T {wire-load estimate} -360 590 0 0 0.2 0.2 {}
