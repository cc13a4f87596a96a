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
T {One Pi branch per lossy step, in unit form so that the layout matches device for device. Series arm: half of R1, the switch, half of R1. Shunt arms return to SRI and SRO.} -700 -800 0 0 0.3 0.3 {}
T {Every resistor of a branch is one rppd unit (b=0), repeated in series or parallel, and every switch is fingers of one width, so arm ratios are unit and finger counts. The layout adds a shorted dummy unit at each end of a row.} -700 -760 0 0 0.3 0.3 {}
T {6 dB branch: R1 42.0 ohm, Rsh 120.1 ohm at tt. Unit 2.5/1.69 um, 203.0 ohm: half of R1 is 12 units in parallel, each shunt resistor 2 in parallel. Fingers 9.0 um.} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A6_0 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=S6A}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R1A6_1 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=RFIN}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=S6A}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R1A6_2 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=RFIN}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=S6A}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R1A6_3 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=RFIN}
C {lab_pin.sym} 360 30 0 1 {name=l8 lab=S6A}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R1A6_4 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=RFIN}
C {lab_pin.sym} 480 30 0 1 {name=l10 lab=S6A}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1A6_5 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l11 lab=RFIN}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=S6A}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1A6_6 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=RFIN}
C {lab_pin.sym} 720 30 0 1 {name=l14 lab=S6A}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1A6_7 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l15 lab=RFIN}
C {lab_pin.sym} 840 30 0 1 {name=l16 lab=S6A}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1A6_8 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l17 lab=RFIN}
C {lab_pin.sym} 960 30 0 1 {name=l18 lab=S6A}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R1A6_9 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l19 lab=RFIN}
C {lab_pin.sym} 1080 30 0 1 {name=l20 lab=S6A}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1A6_10 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 lab=RFIN}
C {lab_pin.sym} 1200 30 0 1 {name=l22 lab=S6A}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=R1A6_11 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=RFIN}
C {lab_pin.sym} 1320 30 0 1 {name=l24 lab=S6A}
T {half of R1 less the switch share (80 %)} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R1B6_0 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l25 lab=S6B}
C {lab_pin.sym} 0 530 0 1 {name=l26 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 120 500 0 0 {name=R1B6_1 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 470 0 1 {name=l27 lab=S6B}
C {lab_pin.sym} 120 530 0 1 {name=l28 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 240 500 0 0 {name=R1B6_2 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 470 0 1 {name=l29 lab=S6B}
C {lab_pin.sym} 240 530 0 1 {name=l30 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 360 500 0 0 {name=R1B6_3 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 470 0 1 {name=l31 lab=S6B}
C {lab_pin.sym} 360 530 0 1 {name=l32 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 480 500 0 0 {name=R1B6_4 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 470 0 1 {name=l33 lab=S6B}
C {lab_pin.sym} 480 530 0 1 {name=l34 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R1B6_5 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l35 lab=S6B}
C {lab_pin.sym} 600 530 0 1 {name=l36 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 720 500 0 0 {name=R1B6_6 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 470 0 1 {name=l37 lab=S6B}
C {lab_pin.sym} 720 530 0 1 {name=l38 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 840 500 0 0 {name=R1B6_7 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 470 0 1 {name=l39 lab=S6B}
C {lab_pin.sym} 840 530 0 1 {name=l40 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 960 500 0 0 {name=R1B6_8 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 470 0 1 {name=l41 lab=S6B}
C {lab_pin.sym} 960 530 0 1 {name=l42 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 1080 500 0 0 {name=R1B6_9 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 470 0 1 {name=l43 lab=S6B}
C {lab_pin.sym} 1080 530 0 1 {name=l44 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R1B6_10 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l45 lab=S6B}
C {lab_pin.sym} 1200 530 0 1 {name=l46 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 1320 500 0 0 {name=R1B6_11 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 470 0 1 {name=l47 lab=S6B}
C {lab_pin.sym} 1320 530 0 1 {name=l48 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 0 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M16A l=0.45u w=108u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=S6A}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=GSER6}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=S6B}
C {lab_pin.sym} 20 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 200 0 0 {name=M16B l=0.45u w=108u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l53 lab=S6A}
C {lab_pin.sym} 230 200 0 0 {name=l54 lab=GSER6}
C {lab_pin.sym} 270 230 0 1 {name=l55 lab=S6B}
C {lab_pin.sym} 270 200 0 1 {name=l56 lab=VSS}
T {base: two halves of 12 fingers, 3/4 of W1, W1 sized for 20 % of R1 at tt} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M16T0 l=0.45u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l57 lab=S6A}
C {lab_pin.sym} 580 200 0 0 {name=l58 lab=GSEG6_0}
C {lab_pin.sym} 620 230 0 1 {name=l59 lab=S6B}
C {lab_pin.sym} 620 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 200 0 0 {name=M16T1 l=0.45u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l61 lab=S6A}
C {lab_pin.sym} 830 200 0 0 {name=l62 lab=GSEG6_1}
C {lab_pin.sym} 870 230 0 1 {name=l63 lab=S6B}
C {lab_pin.sym} 870 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M16T2 l=0.45u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l65 lab=S6A}
C {lab_pin.sym} 1080 200 0 0 {name=l66 lab=GSEG6_2}
C {lab_pin.sym} 1120 230 0 1 {name=l67 lab=S6B}
C {lab_pin.sym} 1120 200 0 1 {name=l68 lab=VSS}
T {trim segments of 1/16, 2/16 and 4/16 of W1 (2, 4 and 8 fingers), placed between the base halves} 600 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R26_0 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l69 lab=RFIN}
C {lab_pin.sym} 0 830 0 1 {name=l70 lab=H6I}
C {sg13g2_pr/rppd.sym} 120 800 0 0 {name=R26_1 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 770 0 1 {name=l71 lab=RFIN}
C {lab_pin.sym} 120 830 0 1 {name=l72 lab=H6I}
T {shunt resistor, Rsh less the switch} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M26 l=0.45u w=117u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l73 lab=H6I}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=GSHI6}
C {lab_pin.sym} 20 1030 0 1 {name=l75 lab=SRI}
C {lab_pin.sym} 20 1000 0 1 {name=l76 lab=VSS}
T {13 fingers: Wsh/W1 from the IM3 cancellation condition} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R36_0 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 1 {name=l77 lab=RFOUT}
C {lab_pin.sym} 1000 830 0 1 {name=l78 lab=H6O}
C {sg13g2_pr/rppd.sym} 1120 800 0 0 {name=R36_1 w=2.5e-6 l=1.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 770 0 1 {name=l79 lab=RFOUT}
C {lab_pin.sym} 1120 830 0 1 {name=l80 lab=H6O}
T {same as R2} 1000 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=M36 l=0.45u w=117u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l81 lab=H6O}
C {lab_pin.sym} 980 1000 0 0 {name=l82 lab=GSHO6}
C {lab_pin.sym} 1020 1030 0 1 {name=l83 lab=SRO}
C {lab_pin.sym} 1020 1000 0 1 {name=l84 lab=VSS}
T {same as M2} 1090 990 0 0 0.2 0.2 {}
T {12 dB branch: R1 98.3 ohm, Rsh 72.2 ohm at tt. Unit 1.2/1.58 um, 397.4 ohm: half of R1 is 10 units in parallel, each shunt resistor 7 in parallel. Fingers 7.5 um.} 2400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1A12_0 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l85 lab=RFIN}
C {lab_pin.sym} 2400 30 0 1 {name=l86 lab=S12A}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R1A12_1 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 1 {name=l87 lab=RFIN}
C {lab_pin.sym} 2520 30 0 1 {name=l88 lab=S12A}
C {sg13g2_pr/rppd.sym} 2640 0 0 0 {name=R1A12_2 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -30 0 1 {name=l89 lab=RFIN}
C {lab_pin.sym} 2640 30 0 1 {name=l90 lab=S12A}
C {sg13g2_pr/rppd.sym} 2760 0 0 0 {name=R1A12_3 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -30 0 1 {name=l91 lab=RFIN}
C {lab_pin.sym} 2760 30 0 1 {name=l92 lab=S12A}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=R1A12_4 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 1 {name=l93 lab=RFIN}
C {lab_pin.sym} 2880 30 0 1 {name=l94 lab=S12A}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R1A12_5 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l95 lab=RFIN}
C {lab_pin.sym} 3000 30 0 1 {name=l96 lab=S12A}
C {sg13g2_pr/rppd.sym} 3120 0 0 0 {name=R1A12_6 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -30 0 1 {name=l97 lab=RFIN}
C {lab_pin.sym} 3120 30 0 1 {name=l98 lab=S12A}
C {sg13g2_pr/rppd.sym} 3240 0 0 0 {name=R1A12_7 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -30 0 1 {name=l99 lab=RFIN}
C {lab_pin.sym} 3240 30 0 1 {name=l100 lab=S12A}
C {sg13g2_pr/rppd.sym} 3360 0 0 0 {name=R1A12_8 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -30 0 1 {name=l101 lab=RFIN}
C {lab_pin.sym} 3360 30 0 1 {name=l102 lab=S12A}
C {sg13g2_pr/rppd.sym} 3480 0 0 0 {name=R1A12_9 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3480 -30 0 1 {name=l103 lab=RFIN}
C {lab_pin.sym} 3480 30 0 1 {name=l104 lab=S12A}
T {half of R1 less the switch share (80 %)} 2400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=R1B12_0 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 1 {name=l105 lab=S12B}
C {lab_pin.sym} 2400 530 0 1 {name=l106 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 2520 500 0 0 {name=R1B12_1 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 470 0 1 {name=l107 lab=S12B}
C {lab_pin.sym} 2520 530 0 1 {name=l108 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 2640 500 0 0 {name=R1B12_2 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 470 0 1 {name=l109 lab=S12B}
C {lab_pin.sym} 2640 530 0 1 {name=l110 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 2760 500 0 0 {name=R1B12_3 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 470 0 1 {name=l111 lab=S12B}
C {lab_pin.sym} 2760 530 0 1 {name=l112 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 2880 500 0 0 {name=R1B12_4 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 470 0 1 {name=l113 lab=S12B}
C {lab_pin.sym} 2880 530 0 1 {name=l114 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 3000 500 0 0 {name=R1B12_5 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 470 0 1 {name=l115 lab=S12B}
C {lab_pin.sym} 3000 530 0 1 {name=l116 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 3120 500 0 0 {name=R1B12_6 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 470 0 1 {name=l117 lab=S12B}
C {lab_pin.sym} 3120 530 0 1 {name=l118 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 3240 500 0 0 {name=R1B12_7 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 470 0 1 {name=l119 lab=S12B}
C {lab_pin.sym} 3240 530 0 1 {name=l120 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 3360 500 0 0 {name=R1B12_8 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 470 0 1 {name=l121 lab=S12B}
C {lab_pin.sym} 3360 530 0 1 {name=l122 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 3480 500 0 0 {name=R1B12_9 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3480 470 0 1 {name=l123 lab=S12B}
C {lab_pin.sym} 3480 530 0 1 {name=l124 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 2400 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=M112A l=0.45u w=45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l125 lab=S12A}
C {lab_pin.sym} 2380 200 0 0 {name=l126 lab=GSER12}
C {lab_pin.sym} 2420 230 0 1 {name=l127 lab=S12B}
C {lab_pin.sym} 2420 200 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 200 0 0 {name=M112B l=0.45u w=45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 170 0 1 {name=l129 lab=S12A}
C {lab_pin.sym} 2630 200 0 0 {name=l130 lab=GSER12}
C {lab_pin.sym} 2670 230 0 1 {name=l131 lab=S12B}
C {lab_pin.sym} 2670 200 0 1 {name=l132 lab=VSS}
T {base: two halves of 6 fingers, 3/4 of W1, W1 sized for 20 % of R1 at tt} 2400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=M112T0 l=0.45u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l133 lab=S12A}
C {lab_pin.sym} 2980 200 0 0 {name=l134 lab=GSEG12_0}
C {lab_pin.sym} 3020 230 0 1 {name=l135 lab=S12B}
C {lab_pin.sym} 3020 200 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 200 0 0 {name=M112T1 l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 170 0 1 {name=l137 lab=S12A}
C {lab_pin.sym} 3230 200 0 0 {name=l138 lab=GSEG12_1}
C {lab_pin.sym} 3270 230 0 1 {name=l139 lab=S12B}
C {lab_pin.sym} 3270 200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 200 0 0 {name=M112T2 l=0.45u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l141 lab=S12A}
C {lab_pin.sym} 3480 200 0 0 {name=l142 lab=GSEG12_2}
C {lab_pin.sym} 3520 230 0 1 {name=l143 lab=S12B}
C {lab_pin.sym} 3520 200 0 1 {name=l144 lab=VSS}
T {trim segments of 1/16, 2/16 and 4/16 of W1 (1, 2 and 4 fingers), placed between the base halves} 3000 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=R212_0 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 1 {name=l145 lab=RFIN}
C {lab_pin.sym} 2400 830 0 1 {name=l146 lab=H12I}
C {sg13g2_pr/rppd.sym} 2520 800 0 0 {name=R212_1 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 770 0 1 {name=l147 lab=RFIN}
C {lab_pin.sym} 2520 830 0 1 {name=l148 lab=H12I}
C {sg13g2_pr/rppd.sym} 2640 800 0 0 {name=R212_2 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 770 0 1 {name=l149 lab=RFIN}
C {lab_pin.sym} 2640 830 0 1 {name=l150 lab=H12I}
C {sg13g2_pr/rppd.sym} 2760 800 0 0 {name=R212_3 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 770 0 1 {name=l151 lab=RFIN}
C {lab_pin.sym} 2760 830 0 1 {name=l152 lab=H12I}
C {sg13g2_pr/rppd.sym} 2880 800 0 0 {name=R212_4 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 770 0 1 {name=l153 lab=RFIN}
C {lab_pin.sym} 2880 830 0 1 {name=l154 lab=H12I}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=R212_5 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 770 0 1 {name=l155 lab=RFIN}
C {lab_pin.sym} 3000 830 0 1 {name=l156 lab=H12I}
C {sg13g2_pr/rppd.sym} 3120 800 0 0 {name=R212_6 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 770 0 1 {name=l157 lab=RFIN}
C {lab_pin.sym} 3120 830 0 1 {name=l158 lab=H12I}
T {shunt resistor, Rsh less the switch} 2400 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=M212 l=0.45u w=150u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l159 lab=H12I}
C {lab_pin.sym} 2380 1000 0 0 {name=l160 lab=GSHI12}
C {lab_pin.sym} 2420 1030 0 1 {name=l161 lab=SRI}
C {lab_pin.sym} 2420 1000 0 1 {name=l162 lab=VSS}
T {20 fingers: Wsh/W1 from the IM3 cancellation condition} 2490 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 800 0 0 {name=R312_0 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 770 0 1 {name=l163 lab=RFOUT}
C {lab_pin.sym} 3400 830 0 1 {name=l164 lab=H12O}
C {sg13g2_pr/rppd.sym} 3520 800 0 0 {name=R312_1 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 770 0 1 {name=l165 lab=RFOUT}
C {lab_pin.sym} 3520 830 0 1 {name=l166 lab=H12O}
C {sg13g2_pr/rppd.sym} 3640 800 0 0 {name=R312_2 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 770 0 1 {name=l167 lab=RFOUT}
C {lab_pin.sym} 3640 830 0 1 {name=l168 lab=H12O}
C {sg13g2_pr/rppd.sym} 3760 800 0 0 {name=R312_3 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 770 0 1 {name=l169 lab=RFOUT}
C {lab_pin.sym} 3760 830 0 1 {name=l170 lab=H12O}
C {sg13g2_pr/rppd.sym} 3880 800 0 0 {name=R312_4 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 770 0 1 {name=l171 lab=RFOUT}
C {lab_pin.sym} 3880 830 0 1 {name=l172 lab=H12O}
C {sg13g2_pr/rppd.sym} 4000 800 0 0 {name=R312_5 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 770 0 1 {name=l173 lab=RFOUT}
C {lab_pin.sym} 4000 830 0 1 {name=l174 lab=H12O}
C {sg13g2_pr/rppd.sym} 4120 800 0 0 {name=R312_6 w=1.2e-6 l=1.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4120 770 0 1 {name=l175 lab=RFOUT}
C {lab_pin.sym} 4120 830 0 1 {name=l176 lab=H12O}
T {same as R2} 3400 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1000 0 0 {name=M312 l=0.45u w=150u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 970 0 1 {name=l177 lab=H12O}
C {lab_pin.sym} 3380 1000 0 0 {name=l178 lab=GSHO12}
C {lab_pin.sym} 3420 1030 0 1 {name=l179 lab=SRO}
C {lab_pin.sym} 3420 1000 0 1 {name=l180 lab=VSS}
T {same as M2} 3490 990 0 0 0.2 0.2 {}
T {18 dB branch: R1 207.7 ohm, Rsh 57.2 ohm at tt. Unit 1.0/2.32 um, 666.1 ohm: half of R1 is 8 units in parallel, each shunt resistor 15 in parallel. Fingers 3.6 um.} 4800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4800 0 0 0 {name=R1A18_0 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -30 0 1 {name=l181 lab=RFIN}
C {lab_pin.sym} 4800 30 0 1 {name=l182 lab=S18A}
C {sg13g2_pr/rppd.sym} 4920 0 0 0 {name=R1A18_1 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4920 -30 0 1 {name=l183 lab=RFIN}
C {lab_pin.sym} 4920 30 0 1 {name=l184 lab=S18A}
C {sg13g2_pr/rppd.sym} 5040 0 0 0 {name=R1A18_2 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -30 0 1 {name=l185 lab=RFIN}
C {lab_pin.sym} 5040 30 0 1 {name=l186 lab=S18A}
C {sg13g2_pr/rppd.sym} 5160 0 0 0 {name=R1A18_3 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5160 -30 0 1 {name=l187 lab=RFIN}
C {lab_pin.sym} 5160 30 0 1 {name=l188 lab=S18A}
C {sg13g2_pr/rppd.sym} 5280 0 0 0 {name=R1A18_4 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5280 -30 0 1 {name=l189 lab=RFIN}
C {lab_pin.sym} 5280 30 0 1 {name=l190 lab=S18A}
C {sg13g2_pr/rppd.sym} 5400 0 0 0 {name=R1A18_5 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 -30 0 1 {name=l191 lab=RFIN}
C {lab_pin.sym} 5400 30 0 1 {name=l192 lab=S18A}
C {sg13g2_pr/rppd.sym} 5520 0 0 0 {name=R1A18_6 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5520 -30 0 1 {name=l193 lab=RFIN}
C {lab_pin.sym} 5520 30 0 1 {name=l194 lab=S18A}
C {sg13g2_pr/rppd.sym} 5640 0 0 0 {name=R1A18_7 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5640 -30 0 1 {name=l195 lab=RFIN}
C {lab_pin.sym} 5640 30 0 1 {name=l196 lab=S18A}
T {half of R1 less the switch share (80 %)} 4800 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 500 0 0 {name=R1B18_0 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 470 0 1 {name=l197 lab=S18B}
C {lab_pin.sym} 4800 530 0 1 {name=l198 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 4920 500 0 0 {name=R1B18_1 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4920 470 0 1 {name=l199 lab=S18B}
C {lab_pin.sym} 4920 530 0 1 {name=l200 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 5040 500 0 0 {name=R1B18_2 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 470 0 1 {name=l201 lab=S18B}
C {lab_pin.sym} 5040 530 0 1 {name=l202 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 5160 500 0 0 {name=R1B18_3 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5160 470 0 1 {name=l203 lab=S18B}
C {lab_pin.sym} 5160 530 0 1 {name=l204 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 5280 500 0 0 {name=R1B18_4 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5280 470 0 1 {name=l205 lab=S18B}
C {lab_pin.sym} 5280 530 0 1 {name=l206 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 5400 500 0 0 {name=R1B18_5 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 470 0 1 {name=l207 lab=S18B}
C {lab_pin.sym} 5400 530 0 1 {name=l208 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 5520 500 0 0 {name=R1B18_6 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5520 470 0 1 {name=l209 lab=S18B}
C {lab_pin.sym} 5520 530 0 1 {name=l210 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 5640 500 0 0 {name=R1B18_7 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5640 470 0 1 {name=l211 lab=S18B}
C {lab_pin.sym} 5640 530 0 1 {name=l212 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 4800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 200 0 0 {name=M118A l=0.45u w=21.6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l213 lab=S18A}
C {lab_pin.sym} 4780 200 0 0 {name=l214 lab=GSER18}
C {lab_pin.sym} 4820 230 0 1 {name=l215 lab=S18B}
C {lab_pin.sym} 4820 200 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5050 200 0 0 {name=M118B l=0.45u w=21.6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5070 170 0 1 {name=l217 lab=S18A}
C {lab_pin.sym} 5030 200 0 0 {name=l218 lab=GSER18}
C {lab_pin.sym} 5070 230 0 1 {name=l219 lab=S18B}
C {lab_pin.sym} 5070 200 0 1 {name=l220 lab=VSS}
T {base: two halves of 6 fingers, 3/4 of W1, W1 sized for 20 % of R1 at tt} 4800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 200 0 0 {name=M118T0 l=0.45u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l221 lab=S18A}
C {lab_pin.sym} 5380 200 0 0 {name=l222 lab=GSEG18_0}
C {lab_pin.sym} 5420 230 0 1 {name=l223 lab=S18B}
C {lab_pin.sym} 5420 200 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5650 200 0 0 {name=M118T1 l=0.45u w=7.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5670 170 0 1 {name=l225 lab=S18A}
C {lab_pin.sym} 5630 200 0 0 {name=l226 lab=GSEG18_1}
C {lab_pin.sym} 5670 230 0 1 {name=l227 lab=S18B}
C {lab_pin.sym} 5670 200 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 200 0 0 {name=M118T2 l=0.45u w=14.4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 170 0 1 {name=l229 lab=S18A}
C {lab_pin.sym} 5880 200 0 0 {name=l230 lab=GSEG18_2}
C {lab_pin.sym} 5920 230 0 1 {name=l231 lab=S18B}
C {lab_pin.sym} 5920 200 0 1 {name=l232 lab=VSS}
T {trim segments of 1/16, 2/16 and 4/16 of W1 (1, 2 and 4 fingers), placed between the base halves} 5400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 800 0 0 {name=R218_0 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 770 0 1 {name=l233 lab=RFIN}
C {lab_pin.sym} 4800 830 0 1 {name=l234 lab=H18I}
C {sg13g2_pr/rppd.sym} 4920 800 0 0 {name=R218_1 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4920 770 0 1 {name=l235 lab=RFIN}
C {lab_pin.sym} 4920 830 0 1 {name=l236 lab=H18I}
C {sg13g2_pr/rppd.sym} 5040 800 0 0 {name=R218_2 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 770 0 1 {name=l237 lab=RFIN}
C {lab_pin.sym} 5040 830 0 1 {name=l238 lab=H18I}
C {sg13g2_pr/rppd.sym} 5160 800 0 0 {name=R218_3 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5160 770 0 1 {name=l239 lab=RFIN}
C {lab_pin.sym} 5160 830 0 1 {name=l240 lab=H18I}
C {sg13g2_pr/rppd.sym} 5280 800 0 0 {name=R218_4 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5280 770 0 1 {name=l241 lab=RFIN}
C {lab_pin.sym} 5280 830 0 1 {name=l242 lab=H18I}
C {sg13g2_pr/rppd.sym} 5400 800 0 0 {name=R218_5 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 770 0 1 {name=l243 lab=RFIN}
C {lab_pin.sym} 5400 830 0 1 {name=l244 lab=H18I}
C {sg13g2_pr/rppd.sym} 5520 800 0 0 {name=R218_6 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5520 770 0 1 {name=l245 lab=RFIN}
C {lab_pin.sym} 5520 830 0 1 {name=l246 lab=H18I}
C {sg13g2_pr/rppd.sym} 5640 800 0 0 {name=R218_7 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5640 770 0 1 {name=l247 lab=RFIN}
C {lab_pin.sym} 5640 830 0 1 {name=l248 lab=H18I}
C {sg13g2_pr/rppd.sym} 4800 900 0 0 {name=R218_8 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 870 0 1 {name=l249 lab=RFIN}
C {lab_pin.sym} 4800 930 0 1 {name=l250 lab=H18I}
C {sg13g2_pr/rppd.sym} 4920 900 0 0 {name=R218_9 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4920 870 0 1 {name=l251 lab=RFIN}
C {lab_pin.sym} 4920 930 0 1 {name=l252 lab=H18I}
C {sg13g2_pr/rppd.sym} 5040 900 0 0 {name=R218_10 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 870 0 1 {name=l253 lab=RFIN}
C {lab_pin.sym} 5040 930 0 1 {name=l254 lab=H18I}
C {sg13g2_pr/rppd.sym} 5160 900 0 0 {name=R218_11 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5160 870 0 1 {name=l255 lab=RFIN}
C {lab_pin.sym} 5160 930 0 1 {name=l256 lab=H18I}
C {sg13g2_pr/rppd.sym} 5280 900 0 0 {name=R218_12 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5280 870 0 1 {name=l257 lab=RFIN}
C {lab_pin.sym} 5280 930 0 1 {name=l258 lab=H18I}
C {sg13g2_pr/rppd.sym} 5400 900 0 0 {name=R218_13 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 870 0 1 {name=l259 lab=RFIN}
C {lab_pin.sym} 5400 930 0 1 {name=l260 lab=H18I}
C {sg13g2_pr/rppd.sym} 5520 900 0 0 {name=R218_14 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5520 870 0 1 {name=l261 lab=RFIN}
C {lab_pin.sym} 5520 930 0 1 {name=l262 lab=H18I}
T {shunt resistor, Rsh less the switch} 4800 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1000 0 0 {name=M218 l=0.45u w=172.8u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 970 0 1 {name=l263 lab=H18I}
C {lab_pin.sym} 4780 1000 0 0 {name=l264 lab=GSHI18}
C {lab_pin.sym} 4820 1030 0 1 {name=l265 lab=SRI}
C {lab_pin.sym} 4820 1000 0 1 {name=l266 lab=VSS}
T {48 fingers: Wsh/W1 from the IM3 cancellation condition} 4890 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 800 0 0 {name=R318_0 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 770 0 1 {name=l267 lab=RFOUT}
C {lab_pin.sym} 5800 830 0 1 {name=l268 lab=H18O}
C {sg13g2_pr/rppd.sym} 5920 800 0 0 {name=R318_1 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5920 770 0 1 {name=l269 lab=RFOUT}
C {lab_pin.sym} 5920 830 0 1 {name=l270 lab=H18O}
C {sg13g2_pr/rppd.sym} 6040 800 0 0 {name=R318_2 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6040 770 0 1 {name=l271 lab=RFOUT}
C {lab_pin.sym} 6040 830 0 1 {name=l272 lab=H18O}
C {sg13g2_pr/rppd.sym} 6160 800 0 0 {name=R318_3 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6160 770 0 1 {name=l273 lab=RFOUT}
C {lab_pin.sym} 6160 830 0 1 {name=l274 lab=H18O}
C {sg13g2_pr/rppd.sym} 6280 800 0 0 {name=R318_4 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6280 770 0 1 {name=l275 lab=RFOUT}
C {lab_pin.sym} 6280 830 0 1 {name=l276 lab=H18O}
C {sg13g2_pr/rppd.sym} 6400 800 0 0 {name=R318_5 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 770 0 1 {name=l277 lab=RFOUT}
C {lab_pin.sym} 6400 830 0 1 {name=l278 lab=H18O}
C {sg13g2_pr/rppd.sym} 6520 800 0 0 {name=R318_6 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6520 770 0 1 {name=l279 lab=RFOUT}
C {lab_pin.sym} 6520 830 0 1 {name=l280 lab=H18O}
C {sg13g2_pr/rppd.sym} 6640 800 0 0 {name=R318_7 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6640 770 0 1 {name=l281 lab=RFOUT}
C {lab_pin.sym} 6640 830 0 1 {name=l282 lab=H18O}
C {sg13g2_pr/rppd.sym} 5800 900 0 0 {name=R318_8 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 870 0 1 {name=l283 lab=RFOUT}
C {lab_pin.sym} 5800 930 0 1 {name=l284 lab=H18O}
C {sg13g2_pr/rppd.sym} 5920 900 0 0 {name=R318_9 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5920 870 0 1 {name=l285 lab=RFOUT}
C {lab_pin.sym} 5920 930 0 1 {name=l286 lab=H18O}
C {sg13g2_pr/rppd.sym} 6040 900 0 0 {name=R318_10 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6040 870 0 1 {name=l287 lab=RFOUT}
C {lab_pin.sym} 6040 930 0 1 {name=l288 lab=H18O}
C {sg13g2_pr/rppd.sym} 6160 900 0 0 {name=R318_11 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6160 870 0 1 {name=l289 lab=RFOUT}
C {lab_pin.sym} 6160 930 0 1 {name=l290 lab=H18O}
C {sg13g2_pr/rppd.sym} 6280 900 0 0 {name=R318_12 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6280 870 0 1 {name=l291 lab=RFOUT}
C {lab_pin.sym} 6280 930 0 1 {name=l292 lab=H18O}
C {sg13g2_pr/rppd.sym} 6400 900 0 0 {name=R318_13 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 870 0 1 {name=l293 lab=RFOUT}
C {lab_pin.sym} 6400 930 0 1 {name=l294 lab=H18O}
C {sg13g2_pr/rppd.sym} 6520 900 0 0 {name=R318_14 w=1e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6520 870 0 1 {name=l295 lab=RFOUT}
C {lab_pin.sym} 6520 930 0 1 {name=l296 lab=H18O}
T {same as R2} 5800 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 1000 0 0 {name=M318 l=0.45u w=172.8u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 970 0 1 {name=l297 lab=H18O}
C {lab_pin.sym} 5780 1000 0 0 {name=l298 lab=GSHO18}
C {lab_pin.sym} 5820 1030 0 1 {name=l299 lab=SRO}
C {lab_pin.sym} 5820 1000 0 1 {name=l300 lab=VSS}
T {same as M2} 5890 990 0 0 0.2 0.2 {}
T {24 dB branch: R1 438.7 ohm, Rsh 51.4 ohm at tt. Unit 2.7/0.97 um, 119.0 ohm: half of R1 is two strings of 3 units in parallel, each shunt resistor 3 in parallel. Fingers 1.8 um.} 7200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 7200 0 0 0 {name=R1A24_0 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 -30 0 1 {name=l301 lab=RFIN}
C {lab_pin.sym} 7200 30 0 1 {name=l302 lab=P1A24_0_1}
C {sg13g2_pr/rppd.sym} 7320 0 0 0 {name=R1A24_1 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7320 -30 0 1 {name=l303 lab=P1A24_0_1}
C {lab_pin.sym} 7320 30 0 1 {name=l304 lab=P1A24_0_2}
C {sg13g2_pr/rppd.sym} 7440 0 0 0 {name=R1A24_2 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7440 -30 0 1 {name=l305 lab=P1A24_0_2}
C {lab_pin.sym} 7440 30 0 1 {name=l306 lab=S24A}
C {sg13g2_pr/rppd.sym} 7560 0 0 0 {name=R1A24_3 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7560 -30 0 1 {name=l307 lab=RFIN}
C {lab_pin.sym} 7560 30 0 1 {name=l308 lab=P1A24_1_1}
C {sg13g2_pr/rppd.sym} 7680 0 0 0 {name=R1A24_4 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7680 -30 0 1 {name=l309 lab=P1A24_1_1}
C {lab_pin.sym} 7680 30 0 1 {name=l310 lab=P1A24_1_2}
C {sg13g2_pr/rppd.sym} 7800 0 0 0 {name=R1A24_5 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7800 -30 0 1 {name=l311 lab=P1A24_1_2}
C {lab_pin.sym} 7800 30 0 1 {name=l312 lab=S24A}
T {half of R1 less the switch share (80 %)} 7200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7200 500 0 0 {name=R1B24_0 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 470 0 1 {name=l313 lab=S24B}
C {lab_pin.sym} 7200 530 0 1 {name=l314 lab=P1B24_0_1}
C {sg13g2_pr/rppd.sym} 7320 500 0 0 {name=R1B24_1 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7320 470 0 1 {name=l315 lab=P1B24_0_1}
C {lab_pin.sym} 7320 530 0 1 {name=l316 lab=P1B24_0_2}
C {sg13g2_pr/rppd.sym} 7440 500 0 0 {name=R1B24_2 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7440 470 0 1 {name=l317 lab=P1B24_0_2}
C {lab_pin.sym} 7440 530 0 1 {name=l318 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 7560 500 0 0 {name=R1B24_3 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7560 470 0 1 {name=l319 lab=S24B}
C {lab_pin.sym} 7560 530 0 1 {name=l320 lab=P1B24_1_1}
C {sg13g2_pr/rppd.sym} 7680 500 0 0 {name=R1B24_4 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7680 470 0 1 {name=l321 lab=P1B24_1_1}
C {lab_pin.sym} 7680 530 0 1 {name=l322 lab=P1B24_1_2}
C {sg13g2_pr/rppd.sym} 7800 500 0 0 {name=R1B24_5 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7800 470 0 1 {name=l323 lab=P1B24_1_2}
C {lab_pin.sym} 7800 530 0 1 {name=l324 lab=RFOUT}
T {same as R1A: keeps the arm symmetric} 7200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 200 0 0 {name=M124A l=0.45u w=10.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 170 0 1 {name=l325 lab=S24A}
C {lab_pin.sym} 7180 200 0 0 {name=l326 lab=GSER24}
C {lab_pin.sym} 7220 230 0 1 {name=l327 lab=S24B}
C {lab_pin.sym} 7220 200 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7450 200 0 0 {name=M124B l=0.45u w=10.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7470 170 0 1 {name=l329 lab=S24A}
C {lab_pin.sym} 7430 200 0 0 {name=l330 lab=GSER24}
C {lab_pin.sym} 7470 230 0 1 {name=l331 lab=S24B}
C {lab_pin.sym} 7470 200 0 1 {name=l332 lab=VSS}
T {base: two halves of 6 fingers, 3/4 of W1, W1 sized for 20 % of R1 at tt} 7200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 200 0 0 {name=M124T0 l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 170 0 1 {name=l333 lab=S24A}
C {lab_pin.sym} 7780 200 0 0 {name=l334 lab=GSEG24_0}
C {lab_pin.sym} 7820 230 0 1 {name=l335 lab=S24B}
C {lab_pin.sym} 7820 200 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8050 200 0 0 {name=M124T1 l=0.45u w=3.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8070 170 0 1 {name=l337 lab=S24A}
C {lab_pin.sym} 8030 200 0 0 {name=l338 lab=GSEG24_1}
C {lab_pin.sym} 8070 230 0 1 {name=l339 lab=S24B}
C {lab_pin.sym} 8070 200 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8300 200 0 0 {name=M124T2 l=0.45u w=7.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8320 170 0 1 {name=l341 lab=S24A}
C {lab_pin.sym} 8280 200 0 0 {name=l342 lab=GSEG24_2}
C {lab_pin.sym} 8320 230 0 1 {name=l343 lab=S24B}
C {lab_pin.sym} 8320 200 0 1 {name=l344 lab=VSS}
T {trim segments of 1/16, 2/16 and 4/16 of W1 (1, 2 and 4 fingers), placed between the base halves} 7800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7200 800 0 0 {name=R224_0 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 770 0 1 {name=l345 lab=RFIN}
C {lab_pin.sym} 7200 830 0 1 {name=l346 lab=H24I}
C {sg13g2_pr/rppd.sym} 7320 800 0 0 {name=R224_1 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7320 770 0 1 {name=l347 lab=RFIN}
C {lab_pin.sym} 7320 830 0 1 {name=l348 lab=H24I}
C {sg13g2_pr/rppd.sym} 7440 800 0 0 {name=R224_2 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7440 770 0 1 {name=l349 lab=RFIN}
C {lab_pin.sym} 7440 830 0 1 {name=l350 lab=H24I}
T {shunt resistor, Rsh less the switch} 7200 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 1000 0 0 {name=M224 l=0.45u w=183.6u ng=102 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 970 0 1 {name=l351 lab=H24I}
C {lab_pin.sym} 7180 1000 0 0 {name=l352 lab=GSHI24}
C {lab_pin.sym} 7220 1030 0 1 {name=l353 lab=SRI}
C {lab_pin.sym} 7220 1000 0 1 {name=l354 lab=VSS}
T {102 fingers: Wsh/W1 from the IM3 cancellation condition} 7290 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8200 800 0 0 {name=R324_0 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8200 770 0 1 {name=l355 lab=RFOUT}
C {lab_pin.sym} 8200 830 0 1 {name=l356 lab=H24O}
C {sg13g2_pr/rppd.sym} 8320 800 0 0 {name=R324_1 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8320 770 0 1 {name=l357 lab=RFOUT}
C {lab_pin.sym} 8320 830 0 1 {name=l358 lab=H24O}
C {sg13g2_pr/rppd.sym} 8440 800 0 0 {name=R324_2 w=2.7e-6 l=0.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8440 770 0 1 {name=l359 lab=RFOUT}
C {lab_pin.sym} 8440 830 0 1 {name=l360 lab=H24O}
T {same as R2} 8200 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8200 1000 0 0 {name=M324 l=0.45u w=183.6u ng=102 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 970 0 1 {name=l361 lab=H24O}
C {lab_pin.sym} 8180 1000 0 0 {name=l362 lab=GSHO24}
C {lab_pin.sym} 8220 1030 0 1 {name=l363 lab=SRO}
C {lab_pin.sym} 8220 1000 0 1 {name=l364 lab=VSS}
T {same as M2} 8290 990 0 0 0.2 0.2 {}
