v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biases from VDDH: cascode gates and the RF bias VB} -500 -700 0 0 0.4 0.4 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -500 -570 0 0 {name=p2 lab=VSS}
C {opin.sym} -500 -540 0 0 {name=p3 lab=VCN}
C {opin.sym} -500 -510 0 0 {name=p4 lab=VCP}
C {opin.sym} -500 -480 0 0 {name=p5 lab=VB}
T {Cascode divider} -20 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RCN w=0.5e-6 l=834e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=VCN}
T {3.0M: 0.5 uA through 6.6M at VDDH 3.3 V} 150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -180 0 0 {name=RCM w=0.5e-6 l=556e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -210 0 1 {name=l3 lab=VCN}
C {lab_pin.sym} 0 -150 0 1 {name=l4 lab=VCP}
T {VCN = 0.55 VDDH} 150 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -60 0 0 {name=RCP w=0.5e-6 l=463e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 1 {name=l5 lab=VCP}
C {lab_pin.sym} 0 -30 0 1 {name=l6 lab=VSS}
T {VCP = 0.25 VDDH: 2.7 V on the PMOS cascodes at VDDH 3.6 V, and as much drive as that allows at 3.0 V} 150 -70 0 0 0.2 0.2 {}
T {Cascode decoupling} -20 40 0 0 0.3 0.3 {}
T {Each tap has a MOS capacitor to either rail, split in the divider's ratio, so the tap follows the
VDDH ramp while the divider catches up. VCP carries 16 pF because reset flips the shifters together
as VDD rises, and with 4 pF their PMOS cascodes pulled VCP from 0.90 to 0.35 V at ff_hot.} -20 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=CCNH l=25u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} -20 220 0 0 {name=l8 lab=VCN}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=VDDH}
C {lab_pin.sym} 20 220 0 1 {name=l10 lab=VDDH}
T {4.2 pF, 0.55 of the VCN pair} 150 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=CCNL l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 350 0 0 {name=l12 lab=VCN}
C {lab_pin.sym} 20 380 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l14 lab=VSS}
T {3.4 pF} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 220 0 0 {name=CCPH l=12u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l15 lab=VDDH}
C {lab_pin.sym} 580 220 0 0 {name=l16 lab=VCP}
C {lab_pin.sym} 620 190 0 1 {name=l17 lab=VDDH}
C {lab_pin.sym} 620 220 0 1 {name=l18 lab=VDDH}
T {4.0 pF, 0.25 of the VCP pair} 750 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 350 0 0 {name=CCPL l=18u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 350 0 0 {name=l20 lab=VCP}
C {lab_pin.sym} 620 380 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l22 lab=VSS}
T {12 pF} 750 340 0 0 0.2 0.2 {}
T {VB divider and follower} 1180 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1200 -300 0 0 {name=RVBT w=0.5e-6 l=407e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l23 lab=VDDH}
C {lab_pin.sym} 1200 -270 0 1 {name=l24 lab=VG}
T {1.45M: 1 uA at VDDH 3.3 V} 1350 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=MVR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 1180 -150 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 1220 -120 0 1 {name=l27 lab=VR}
C {lab_pin.sym} 1220 -150 0 1 {name=l28 lab=VSS}
T {replica of MVF at the same current density and source level} 1350 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -30 0 0 {name=RVBB w=0.5e-6 l=276.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -60 0 1 {name=l29 lab=VR}
C {lab_pin.sym} 1200 0 0 1 {name=l30 lab=VSS}
T {VB = VR = (VDDH - VGS) RVBB / (RVBT + RVBB), 0.30 VDDH at tt. To move k, keep the two
lengths at 683.5 um in all and scale RVBB with k (about 230 um for 0.25, 323 um for 0.35).
The replica VGS leaves 0.29 to 0.32 VDDH over the corners.} 1350 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -150 0 0 {name=MVF l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l31 lab=VDDH}
C {lab_pin.sym} 1780 -150 0 0 {name=l32 lab=VG}
C {lab_pin.sym} 1820 -120 0 1 {name=l33 lab=VB}
C {lab_pin.sym} 1820 -150 0 1 {name=l34 lab=VSS}
T {sources the board capacitors through the feeds as VDDH rises, sinks only through RVBS} 1950 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -30 0 0 {name=RVBS w=0.5e-6 l=61e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -60 0 1 {name=l35 lab=VB}
C {lab_pin.sym} 1800 0 0 1 {name=l36 lab=VSS}
T {200k: 5 uA, five times the divider's for five times MVR's width. At 0.5 uA the
follower's subthreshold gm left VB 80 mV short 140 us after VDDH at sf_cold} 1950 -40 0 0 0.2 0.2 {}
