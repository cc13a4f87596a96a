v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -500 -470 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -500 -440 0 0 {name=p3 lab=MID}
C {iopin.sym} -500 -410 0 0 {name=p4 lab=SRI}
C {ipin.sym} -500 -380 0 0 {name=p5 lab=GS1}
C {ipin.sym} -500 -350 0 0 {name=p6 lab=GS2}
C {ipin.sym} -500 -320 0 0 {name=p7 lab=GS3}
C {iopin.sym} -500 -290 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=S1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GS1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {500u: its junctions set S11 at sf_cold; VB = 0.3 VDDH buys the loss back at ss_hot} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=S3 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=GS3}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=RFOUT}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {same as S1 (symmetric T)} 90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=S2 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=MID}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=GS2}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=SRI}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {small: grounds MID when bypass is off, 0.1 pF on MID} 90 290 0 0 0.2 0.2 {}
T {Bypass T: S1 and S3 in series, S2 shunts MID to SRI in the lossy steps.} -500 -600 0 0 0.3 0.3 {}
