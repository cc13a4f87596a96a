v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD to VDDH level shifter, cascoded} -500 -900 0 0 0.4 0.4 {}
C {ipin.sym} -500 -800 0 0 {name=p1 lab=IN}
C {opin.sym} -500 -770 0 0 {name=p2 lab=OUT}
C {opin.sym} -500 -740 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -500 -710 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -680 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -500 -650 0 0 {name=p6 lab=VSS}
C {ipin.sym} -500 -620 0 0 {name=p7 lab=VCN}
C {ipin.sym} -500 -590 0 0 {name=p8 lab=VCP}
T {No gate of an hv device sees more than VDDH - VCP or VCN, under 3.0 V at VDDH 3.6 V.
Every hv device sees more than 1.65 V somewhere, so each has the rated length (0.5 um PMOS, 0.6 um NMOS).} -500 -540 0 0 0.2 0.2 {}
T {Latch} -20 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=P1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=P2}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDH}
T {2u: OUTB drives one gate resistor} 150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l5 lab=P2}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 620 -330 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 620 -300 0 1 {name=l8 lab=VDDH}
T {16u: its gate rests near VCP + |Vtp|, so it needs the width to charge S1 and S3 at ss_hot} 750 -310 0 0 0.2 0.2 {}
T {PMOS cascodes} -20 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPC1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=OUTB}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=P1}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VDDH}
T {4 x MP1: pulls P1 under VDDH - |Vtp| against MP1 at ss_cold} 150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MPC2 l=0.5u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 620 -130 0 1 {name=l15 lab=P2}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VDDH}
T {4 x MP2, as MPC1} 750 -110 0 0 0.2 0.2 {}
T {P clamps} 1180 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MCL1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l17 lab=VDDH}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1220 -270 0 1 {name=l45 lab=P1}
C {lab_pin.sym} 1220 -300 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=MCL2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l19 lab=VDDH}
C {lab_pin.sym} 1180 -150 0 0 {name=l20 lab=VCN}
C {lab_pin.sym} 1220 -120 0 1 {name=l47 lab=P2}
C {lab_pin.sym} 1220 -150 0 1 {name=l48 lab=VSS}
T {An off cascode leaves the low P node on leakage alone, and at -40 C a pA pull-down (or the
benches' 1 TOhm node shunt) takes it towards VSS and puts VDDH across the other latch PMOS.
Each follower holds its P node above VCN - Vtn and is off otherwise. It only has to beat
leakage, so it is kept at 0.3u/30u: at 0.3u/10u and stronger the 21 clamps kept Newton from
converging at ss_hot, and at 20u to 50u every corner and setting converges.} 1350 -330 0 0 0.2 0.2 {}
T {NMOS cascodes} -20 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNC1 l=0.6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=OUTB}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=N1}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
T {half of MN1: its gate is VCN, not VDD} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNC2 l=0.6u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 620 130 0 1 {name=l27 lab=N2}
C {lab_pin.sym} 620 100 0 1 {name=l28 lab=VSS}
T {half of MN2} 750 90 0 0 0.2 0.2 {}
T {Input pair} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.6u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VSS}
T {0.6u: N1 floats up to VCN when off. 80u: at 20u the reset setting flipped so slowly
as VDD rose at sf_cold that the start-up run stopped there (timestep too small)} 150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN2 l=0.6u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=INB}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=VSS}
T {160u: beats MP2 at ss_cold and sf_cold} 750 290 0 0 0.2 0.2 {}
T {Input inverter} -20 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MI2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l37 lab=INB}
C {lab_pin.sym} -20 550 0 0 {name=l38 lab=IN}
C {lab_pin.sym} 20 520 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l40 lab=VDD}
T {L 0.2u: a quarter of the min-L leakage at 125 C} 150 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=INB}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=VSS}
T {0.8u at min L, which leaks least in this kit} 150 690 0 0 0.2 0.2 {}
