* three fingers of one switch in both orientations, one lone finger on another gate, a capacitor
.subckt array A B G1 G2 VSS
X0 A G1 B VSS sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=2u l=0.45u pre_layout=0
X1 B G1 A VSS sg13_hv_nmos ad=0.1p pd=1u as=0.3p ps=4u w=2u l=0.45u pre_layout=0
X2 A G1 B VSS sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=2u l=0.45u pre_layout=0
X3 A G2 B VSS sg13_hv_nmos ad=0.5p pd=5u as=0.5p ps=5u w=3u l=0.45u pre_layout=0
Cw0 A VSS 1.5e-15
.ends array
