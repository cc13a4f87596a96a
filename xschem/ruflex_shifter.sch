v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD to VDDH level shifter} -500 -700 0 0 0.4 0.4 {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=IN}
C {opin.sym} -500 -570 0 0 {name=p2 lab=OUT}
C {opin.sym} -500 -540 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -500 -510 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -480 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -500 -450 0 0 {name=p6 lab=VSS}
T {Latch} -20 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=OUTB}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDH}
T {1u: one gate resistor on OUTB, easy for MN1 to overpower} 150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP2 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=OUTB}
C {lab_pin.sym} 620 -130 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=VDDH}
T {3u: 2.5k at ss_hot against five 20k gate resistors} 750 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=OUTB}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
T {16u: beats MP1 at sf_cold down to VDD 0.95 V} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=VSS}
T {64u: beats MP2 at sf_cold down to VDD 0.95 V} 750 90 0 0 0.2 0.2 {}
T {Input inverter} -20 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MI2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l17 lab=INB}
C {lab_pin.sym} -20 350 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20 320 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l20 lab=VDD}
T {L 0.2u: a quarter of the min-L leakage at 125 C} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MI1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=INB}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VSS}
T {0.8u at min L, which leaks least in this kit} 150 490 0 0 0.2 0.2 {}
