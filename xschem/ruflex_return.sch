v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shunt return capacitors} -500 -700 0 0 0.4 0.4 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=SRI}
C {iopin.sym} -500 -570 0 0 {name=p2 lab=SRO}
C {iopin.sym} -500 -540 0 0 {name=p3 lab=VSS}
T {SRI to VSS} -20 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MSRI0 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SRI}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {L 2u: NQS loss under 3% at 1.2 GHz} 150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MSRI1 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=SRI}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSRI2 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=SRI}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MSRI3 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 350 0 0 {name=l14 lab=SRI}
C {lab_pin.sym} 20 380 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l16 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MSRI4 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l13x4 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l14x4 lab=SRI}
C {lab_pin.sym} 20 530 0 1 {name=l15x4 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l16x4 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=MSRI5 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l13x5 lab=VSS}
C {lab_pin.sym} -20 650 0 0 {name=l14x5 lab=SRI}
C {lab_pin.sym} 20 680 0 1 {name=l15x5 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l16x5 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 150 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CSRI0 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l17 lab=SRI}
C {lab_pin.sym} 500 -70 0 1 {name=l18 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 50 0 0 {name=CSRI1 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 20 0 1 {name=l19 lab=SRI}
C {lab_pin.sym} 500 80 0 1 {name=l20 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CSRI2 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l21 lab=SRI}
C {lab_pin.sym} 500 230 0 1 {name=l22 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 350 0 0 {name=CSRI3 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 320 0 1 {name=l23 lab=SRI}
C {lab_pin.sym} 500 380 0 1 {name=l24 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CSRI4 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l25 lab=SRI}
C {lab_pin.sym} 500 530 0 1 {name=l26 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 650 490 0 0 0.2 0.2 {}
T {SRO to VSS} 980 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MSRO0 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 980 -100 0 0 {name=l28 lab=SRO}
C {lab_pin.sym} 1020 -70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l30 lab=VSS}
T {L 2u: NQS loss under 3% at 1.2 GHz} 1150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 50 0 0 {name=MSRO1 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 980 50 0 0 {name=l32 lab=SRO}
C {lab_pin.sym} 1020 80 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l34 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 1150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MSRO2 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=SRO}
C {lab_pin.sym} 1020 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l38 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 1150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 350 0 0 {name=MSRO3 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 350 0 0 {name=l40 lab=SRO}
C {lab_pin.sym} 1020 380 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 350 0 1 {name=l42 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 1150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MSRO4 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l39x4 lab=VSS}
C {lab_pin.sym} 980 500 0 0 {name=l40x4 lab=SRO}
C {lab_pin.sym} 1020 530 0 1 {name=l41x4 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l42x4 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 1150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 650 0 0 {name=MSRO5 l=2u w=3600u ng=360 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l39x5 lab=VSS}
C {lab_pin.sym} 980 650 0 0 {name=l40x5 lab=SRO}
C {lab_pin.sym} 1020 680 0 1 {name=l41x5 lab=VSS}
C {lab_pin.sym} 1020 650 0 1 {name=l42x5 lab=VSS}
T {six devices: 35 ohm model gate resistance each, ESR at 50 MHz} 1150 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=CSRO0 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l43 lab=SRO}
C {lab_pin.sym} 1500 -70 0 1 {name=l44 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 1650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 50 0 0 {name=CSRO1 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 20 0 1 {name=l45 lab=SRO}
C {lab_pin.sym} 1500 80 0 1 {name=l46 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CSRO2 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l47 lab=SRO}
C {lab_pin.sym} 1500 230 0 1 {name=l48 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 1650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 350 0 0 {name=CSRO3 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 320 0 1 {name=l49 lab=SRO}
C {lab_pin.sym} 1500 380 0 1 {name=l50 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=CSRO4 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l51 lab=SRO}
C {lab_pin.sym} 1500 530 0 1 {name=l52 lab=VSS}
T {7.8 pF, under the 8 pF PCell limit, over the MOS} 1650 490 0 0 0.2 0.2 {}
