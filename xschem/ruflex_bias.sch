v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhigh bias network} -700 -900 0 0 0.4 0.4 {}
C {iopin.sym} -700 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -740 0 0 {name=p3 lab=VB}
C {iopin.sym} -700 -710 0 0 {name=p4 lab=RFIN}
C {iopin.sym} -700 -680 0 0 {name=p5 lab=RFOUT}
C {iopin.sym} -700 -650 0 0 {name=p6 lab=MID}
C {iopin.sym} -700 -620 0 0 {name=p7 lab=SRI}
C {iopin.sym} -700 -590 0 0 {name=p8 lab=SRO}
C {ipin.sym} -700 -560 0 0 {name=p9 lab=DBYP}
C {ipin.sym} -700 -530 0 0 {name=p10 lab=DBYPB}
C {ipin.sym} -700 -500 0 0 {name=p11 lab=DSH6}
C {ipin.sym} -700 -470 0 0 {name=p12 lab=DSER6}
C {ipin.sym} -700 -440 0 0 {name=p13 lab=DSEG6_0}
C {ipin.sym} -700 -410 0 0 {name=p14 lab=DSEG6_1}
C {ipin.sym} -700 -380 0 0 {name=p15 lab=DSEG6_2}
C {ipin.sym} -700 -350 0 0 {name=p16 lab=DSH12}
C {ipin.sym} -700 -320 0 0 {name=p17 lab=DSER12}
C {ipin.sym} -700 -290 0 0 {name=p18 lab=DSEG12_0}
C {ipin.sym} -700 -260 0 0 {name=p19 lab=DSEG12_1}
C {ipin.sym} -700 -230 0 0 {name=p20 lab=DSEG12_2}
C {ipin.sym} -700 -200 0 0 {name=p21 lab=DSH18}
C {ipin.sym} -700 -170 0 0 {name=p22 lab=DSER18}
C {ipin.sym} -700 -140 0 0 {name=p23 lab=DSEG18_0}
C {ipin.sym} -700 -110 0 0 {name=p24 lab=DSEG18_1}
C {ipin.sym} -700 -80 0 0 {name=p25 lab=DSEG18_2}
C {ipin.sym} -700 -50 0 0 {name=p26 lab=DSH24}
C {ipin.sym} -700 -20 0 0 {name=p27 lab=DSER24}
C {ipin.sym} -700 10 0 0 {name=p28 lab=DSEG24_0}
C {ipin.sym} -700 40 0 0 {name=p29 lab=DSEG24_1}
C {ipin.sym} -700 70 0 0 {name=p30 lab=DSEG24_2}
C {opin.sym} -700 100 0 0 {name=p31 lab=GS1}
C {opin.sym} -700 130 0 0 {name=p32 lab=GS2}
C {opin.sym} -700 160 0 0 {name=p33 lab=GS3}
C {opin.sym} -700 190 0 0 {name=p34 lab=GSER6}
C {opin.sym} -700 220 0 0 {name=p35 lab=GSEG6_0}
C {opin.sym} -700 250 0 0 {name=p36 lab=GSEG6_1}
C {opin.sym} -700 280 0 0 {name=p37 lab=GSEG6_2}
C {opin.sym} -700 310 0 0 {name=p38 lab=GSHI6}
C {opin.sym} -700 340 0 0 {name=p39 lab=GSHO6}
C {opin.sym} -700 370 0 0 {name=p40 lab=GSER12}
C {opin.sym} -700 400 0 0 {name=p41 lab=GSEG12_0}
C {opin.sym} -700 430 0 0 {name=p42 lab=GSEG12_1}
C {opin.sym} -700 460 0 0 {name=p43 lab=GSEG12_2}
C {opin.sym} -700 490 0 0 {name=p44 lab=GSHI12}
C {opin.sym} -700 520 0 0 {name=p45 lab=GSHO12}
C {opin.sym} -700 550 0 0 {name=p46 lab=GSER18}
C {opin.sym} -700 580 0 0 {name=p47 lab=GSEG18_0}
C {opin.sym} -700 610 0 0 {name=p48 lab=GSEG18_1}
C {opin.sym} -700 640 0 0 {name=p49 lab=GSEG18_2}
C {opin.sym} -700 670 0 0 {name=p50 lab=GSHI18}
C {opin.sym} -700 700 0 0 {name=p51 lab=GSHO18}
C {opin.sym} -700 730 0 0 {name=p52 lab=GSER24}
C {opin.sym} -700 760 0 0 {name=p53 lab=GSEG24_0}
C {opin.sym} -700 790 0 0 {name=p54 lab=GSEG24_1}
C {opin.sym} -700 820 0 0 {name=p55 lab=GSEG24_2}
C {opin.sym} -700 850 0 0 {name=p56 lab=GSHI24}
C {opin.sym} -700 880 0 0 {name=p57 lab=GSHO24}
T {VB capacitor} -20 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=CVB l=10u w=480u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l4 lab=VB}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=VSS}
T {20 pF thick-oxide MOS, three times the MIM density} 150 40 0 0 0.2 0.2 {}
T {Bias feeds} 580 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=RBIN w=0.5e-6 l=6.08e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l7 lab=VB}
C {lab_pin.sym} 600 -70 0 1 {name=l8 lab=RFIN}
T {20k: 0.011 dB on 25 ohm, 20 us with 1 nF} 750 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 20 0 0 {name=RBOUT w=0.5e-6 l=6.08e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -10 0 1 {name=l9 lab=VB}
C {lab_pin.sym} 600 50 0 1 {name=l10 lab=RFOUT}
T {20k: as RBIN} 750 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 140 0 0 {name=RBMID w=0.5e-6 l=30.78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 110 0 1 {name=l11 lab=VB}
C {lab_pin.sym} 600 170 0 1 {name=l12 lab=MID}
T {100k: 0.002 dB when the bypass is on} 750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 260 0 0 {name=RBSRI w=0.5e-6 l=30.78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 1 {name=l13 lab=VB}
C {lab_pin.sym} 600 290 0 1 {name=l14 lab=SRI}
T {100k: about 22 us with the 220 pF return capacitor} 750 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 380 0 0 {name=RBSRO w=0.5e-6 l=30.78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 350 0 1 {name=l15 lab=VB}
C {lab_pin.sym} 600 410 0 1 {name=l16 lab=SRO}
T {100k: as RBSRI} 750 370 0 0 0.2 0.2 {}
T {Gate resistors} 1280 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1300 -100 0 0 {name=RGS1 w=0.5e-6 l=9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -130 0 1 {name=l17 lab=DBYP}
C {lab_pin.sym} 1300 -70 0 1 {name=l18 lab=GS1}
T {17.6k at ff_hot: a gate time constant of 21 ns on the drawn 500 um switch, 49 ns at sf_cold} 1450 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 20 0 0 {name=RGS2 w=0.5e-6 l=83.87e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -10 0 1 {name=l19 lab=DBYPB}
C {lab_pin.sym} 1300 50 0 1 {name=l20 lab=GS2}
T {272k: 21 ns at ff_hot through the weak OUTB side of the shifter} 1450 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 140 0 0 {name=RGS3 w=0.5e-6 l=9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 110 0 1 {name=l21 lab=DBYP}
C {lab_pin.sym} 1300 170 0 1 {name=l22 lab=GS3}
T {17.6k at ff_hot: a gate time constant of 21 ns on the drawn 500 um switch, 49 ns at sf_cold} 1450 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 260 0 0 {name=RGSER6 w=0.5e-6 l=20.11e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 1 {name=l23 lab=DSER6}
C {lab_pin.sym} 1300 290 0 1 {name=l24 lab=GSER6}
T {65k: 21 ns at ff_hot on 215 um} 1450 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 380 0 0 {name=RGSEG6_0 w=0.5e-6 l=166.28e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 350 0 1 {name=l25 lab=DSEG6_0}
C {lab_pin.sym} 1300 410 0 1 {name=l26 lab=GSEG6_0}
T {539k: 21 ns at ff_hot, with 6 fF from the gate to each arm end} 1450 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 500 0 0 {name=RGSEG6_1 w=0.5e-6 l=115.35e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 1 {name=l27 lab=DSEG6_1}
C {lab_pin.sym} 1300 530 0 1 {name=l28 lab=GSEG6_1}
T {374k: 21 ns at ff_hot on 35.8 um} 1450 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 620 0 0 {name=RGSEG6_2 w=0.5e-6 l=60.64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 590 0 1 {name=l29 lab=DSEG6_2}
C {lab_pin.sym} 1300 650 0 1 {name=l30 lab=GSEG6_2}
T {197k: 21 ns at ff_hot on 71.6 um} 1450 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 740 0 0 {name=RGSHI6 w=0.5e-6 l=36.00e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 710 0 1 {name=l31 lab=DSH6}
C {lab_pin.sym} 1300 770 0 1 {name=l32 lab=GSHI6}
T {117k: 21 ns at ff_hot on 119 um} 1450 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 860 0 0 {name=RGSHO6 w=0.5e-6 l=36.00e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 830 0 1 {name=l33 lab=DSH6}
C {lab_pin.sym} 1300 890 0 1 {name=l34 lab=GSHO6}
T {117k: 21 ns at ff_hot on 119 um} 1450 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 980 0 0 {name=RGSER12 w=0.5e-6 l=48.49e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 950 0 1 {name=l35 lab=DSER12}
C {lab_pin.sym} 1300 1010 0 1 {name=l36 lab=GSER12}
T {157k: 21 ns at ff_hot on 90 um} 1450 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1100 0 0 {name=RGSEG12_0 w=0.5e-6 l=61.80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1070 0 1 {name=l37 lab=DSEG12_0}
C {lab_pin.sym} 1300 1130 0 1 {name=l38 lab=GSEG12_0}
T {200k: own capacitance a third of the gate's, so a partial bootstrap} 1450 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1220 0 0 {name=RGSEG12_1 w=0.5e-6 l=169.27e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1190 0 1 {name=l39 lab=DSEG12_1}
C {lab_pin.sym} 1300 1250 0 1 {name=l40 lab=GSEG12_1}
T {548k: 21 ns at ff_hot, with 9 fF from the gate to each arm end} 1450 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1340 0 0 {name=RGSEG12_2 w=0.5e-6 l=134.61e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1310 0 1 {name=l41 lab=DSEG12_2}
C {lab_pin.sym} 1300 1370 0 1 {name=l42 lab=GSEG12_2}
T {436k: 21 ns at ff_hot on 30 um} 1450 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1460 0 0 {name=RGSHI12 w=0.5e-6 l=28.15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1430 0 1 {name=l43 lab=DSH12}
C {lab_pin.sym} 1300 1490 0 1 {name=l44 lab=GSHI12}
T {91k: 21 ns at ff_hot on 151 um} 1450 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 -100 0 0 {name=RGSHO12 w=0.5e-6 l=28.15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -130 0 1 {name=l45 lab=DSH12}
C {lab_pin.sym} 2000 -70 0 1 {name=l46 lab=GSHO12}
T {91k: 21 ns at ff_hot on 151 um} 2150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 20 0 0 {name=RGSER18 w=0.5e-6 l=97.21e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -10 0 1 {name=l47 lab=DSER18}
C {lab_pin.sym} 2000 50 0 1 {name=l48 lab=GSER18}
T {315k: 21 ns at ff_hot on 43.4 um} 2150 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 140 0 0 {name=RGSEG18_0 w=0.5e-6 l=29.23e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 110 0 1 {name=l49 lab=DSEG18_0}
C {lab_pin.sym} 2000 170 0 1 {name=l50 lab=GSEG18_0}
T {95k: own capacitance a third of the gate's, so a partial bootstrap} 2150 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 260 0 0 {name=RGSEG18_1 w=0.5e-6 l=59.29e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 230 0 1 {name=l51 lab=DSEG18_1}
C {lab_pin.sym} 2000 290 0 1 {name=l52 lab=GSEG18_1}
T {192k: own capacitance a third of the gate's, so a partial bootstrap} 2150 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 380 0 0 {name=RGSEG18_2 w=0.5e-6 l=114.41e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 350 0 1 {name=l53 lab=DSEG18_2}
C {lab_pin.sym} 2000 410 0 1 {name=l54 lab=GSEG18_2}
T {371k: own capacitance a third of the gate's, so a partial bootstrap} 2150 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 500 0 0 {name=RGSHI18 w=0.5e-6 l=24.56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 1 {name=l55 lab=DSH18}
C {lab_pin.sym} 2000 530 0 1 {name=l56 lab=GSHI18}
T {80k: 21 ns at ff_hot on 172 um} 2150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 620 0 0 {name=RGSHO18 w=0.5e-6 l=24.56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 590 0 1 {name=l57 lab=DSH18}
C {lab_pin.sym} 2000 650 0 1 {name=l58 lab=GSHO18}
T {80k: 21 ns at ff_hot on 172 um} 2150 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 740 0 0 {name=RGSER24 w=0.5e-6 l=161.27e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 710 0 1 {name=l59 lab=DSER24}
C {lab_pin.sym} 2000 770 0 1 {name=l60 lab=GSER24}
T {523k: 21 ns at ff_hot, with 3 fF from the gate to each arm end} 2150 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 860 0 0 {name=RGSEG24_0 w=0.5e-6 l=14.19e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 830 0 1 {name=l61 lab=DSEG24_0}
C {lab_pin.sym} 2000 890 0 1 {name=l62 lab=GSEG24_0}
T {46k: own capacitance a third of the gate's, so a partial bootstrap} 2150 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 980 0 0 {name=RGSEG24_1 w=0.5e-6 l=29.23e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 950 0 1 {name=l63 lab=DSEG24_1}
C {lab_pin.sym} 2000 1010 0 1 {name=l64 lab=GSEG24_1}
T {95k: own capacitance a third of the gate's, so a partial bootstrap} 2150 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1100 0 0 {name=RGSEG24_2 w=0.5e-6 l=59.29e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1070 0 1 {name=l65 lab=DSEG24_2}
C {lab_pin.sym} 2000 1130 0 1 {name=l66 lab=GSEG24_2}
T {192k: own capacitance a third of the gate's, so a partial bootstrap} 2150 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1220 0 0 {name=RGSHI24 w=0.5e-6 l=22.88e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1190 0 1 {name=l67 lab=DSH24}
C {lab_pin.sym} 2000 1250 0 1 {name=l68 lab=GSHI24}
T {74k: 21 ns at ff_hot on 184 um} 2150 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1340 0 0 {name=RGSHO24 w=0.5e-6 l=22.88e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1310 0 1 {name=l69 lab=DSH24}
C {lab_pin.sym} 2000 1370 0 1 {name=l70 lab=GSHO24}
T {74k: 21 ns at ff_hot on 184 um} 2150 1330 0 0 0.2 0.2 {}

T {Gate to arm-end capacitors} 2680 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -100 0 0 {name=CGSEG6_0I model=cap_cmim w=1.95e-6 l=1.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 1 {name=l100 lab=GSEG6_0}
C {lab_pin.sym} 2700 -70 0 1 {name=l101 lab=RFIN}
T {6 fF: the gate sees the arm's midpoint, which is its channel's} 2850 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 20 0 0 {name=CGSEG6_0O model=cap_cmim w=1.95e-6 l=1.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -10 0 1 {name=l102 lab=GSEG6_0}
C {lab_pin.sym} 2700 50 0 1 {name=l103 lab=RFOUT}
T {6 fF: as CGSEG6_0I} 2850 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 140 0 0 {name=CGSEG12_1I model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 110 0 1 {name=l104 lab=GSEG12_1}
C {lab_pin.sym} 2700 170 0 1 {name=l105 lab=RFIN}
T {9 fF: the gate sees the arm's midpoint, which is its channel's} 2850 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 260 0 0 {name=CGSEG12_1O model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 230 0 1 {name=l106 lab=GSEG12_1}
C {lab_pin.sym} 2700 290 0 1 {name=l107 lab=RFOUT}
T {9 fF: as CGSEG12_1I} 2850 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 380 0 0 {name=CGSER24I model=cap_cmim w=1.37e-6 l=1.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 350 0 1 {name=l108 lab=GSER24}
C {lab_pin.sym} 2700 410 0 1 {name=l109 lab=RFIN}
T {3 fF: the gate sees the arm's midpoint, which is its channel's} 2850 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 500 0 0 {name=CGSER24O model=cap_cmim w=1.37e-6 l=1.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 470 0 1 {name=l110 lab=GSER24}
C {lab_pin.sym} 2700 530 0 1 {name=l111 lab=RFOUT}
T {3 fF: as CGSER24I} 2850 490 0 0 0.2 0.2 {}