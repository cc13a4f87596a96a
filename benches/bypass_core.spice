* ruflex_core with the bypass width free and each loading element on a link that can be cut

* A link is a series inductor: 1 fH keeps the element, 1 H cuts it at RF (300 Mohm at
* 50 MHz) and keeps the DC path, so the operating point is the same in every case.
.func link(keep) {keep > 0.5 ? 1e-15 : 1}

.param bypass_um=900 array=1 gates=1 feeds=1 returns=1 junctions=1 wires=1

* bypass as in ruflex_bypass, 10 um fingers. With junctions=0 the junction areas are given
* as 1e-20 m2 and the perimeters as zero, so the kit's wrapper does not compute them.
.subckt bypass_free RFIN RFOUT MID SRI GS1 GS2 GS3 VSS
xs1 RFIN GS1 MID VSS sg13_hv_nmos w={bypass_um*1e-6} l=0.45u ng={floor(bypass_um/10 + 0.5)}
+ as={junctions > 0.5 ? 0 : 1e-20} ad={junctions > 0.5 ? 0 : 1e-20}
xs3 MID GS3 RFOUT VSS sg13_hv_nmos w={bypass_um*1e-6} l=0.45u ng={floor(bypass_um/10 + 0.5)}
+ as={junctions > 0.5 ? 0 : 1e-20} ad={junctions > 0.5 ? 0 : 1e-20}
xs2 MID GS2 SRI VSS sg13_hv_nmos w=50u l=0.45u ng=5
+ as={junctions > 0.5 ? 0 : 1e-20} ad={junctions > 0.5 ? 0 : 1e-20}
cw1 RFIN VSS {wires > 0.5 ? 20f : 1e-21}
cw2 RFOUT VSS {wires > 0.5 ? 20f : 1e-21}
cw3 MID VSS {wires > 0.5 ? 10f : 1e-21}
.ends bypass_free

* VBIAS is VB itself, so VB can be set apart from VDDH
.subckt bypass_core RFIN RFOUT VDD VDDH VSS VBIAS BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12
+ SER_12 SEG_12_0 SEG_12_1 SEG_12_2 SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24
+ SEG_24_0 SEG_24_1 SEG_24_2

* signal path
xbypass RFIN RFOUT MID SRI GS1 GS2 GS3 VSS bypass_free
xbranches ARIN AROUT SRI SRO GSER6 GSEG6_0 GSEG6_1 GSEG6_2 GSHI6 GSHO6 GSER12 GSEG12_0
+ GSEG12_1 GSEG12_2 GSHI12 GSHO12 GSER18 GSEG18_0 GSEG18_1 GSEG18_2 GSHI18 GSHO18 GSER24
+ GSEG24_0 GSEG24_1 GSEG24_2 GSHI24 GSHO24 VSS ruflex_branches
larin RFIN ARIN {link(array)}
larout RFOUT AROUT {link(array)}

* return capacitors
xreturn RTI RTO VSS ruflex_return
lrti SRI RTI {link(returns)}
lrto SRO RTO {link(returns)}

* bias network, its feeds and gate resistors each behind a link
xbias VSS VBIAS FRFIN FRFOUT FMID FSRI FSRO DBYP DBYPB DSH6 DSER6 DSEG6_0 DSEG6_1 DSEG6_2
+ DSH12 DSER12 DSEG12_0 DSEG12_1 DSEG12_2 DSH18 DSER18 DSEG18_0 DSEG18_1 DSEG18_2 DSH24
+ DSER24 DSEG24_0 DSEG24_1 DSEG24_2 RGS1 RGS2 RGS3 RGSER6 RGSEG6_0 RGSEG6_1 RGSEG6_2 RGSHI6
+ RGSHO6 RGSER12 RGSEG12_0 RGSEG12_1 RGSEG12_2 RGSHI12 RGSHO12 RGSER18 RGSEG18_0 RGSEG18_1
+ RGSEG18_2 RGSHI18 RGSHO18 RGSER24 RGSEG24_0 RGSEG24_1 RGSEG24_2 RGSHI24 RGSHO24 ruflex_bias

lfrfin RFIN FRFIN {link(feeds)}
lfrfout RFOUT FRFOUT {link(feeds)}
lfmid MID FMID {link(feeds)}
lfsri SRI FSRI {link(feeds)}
lfsro SRO FSRO {link(feeds)}

lgs1 GS1 RGS1 {link(gates)}
lgs2 GS2 RGS2 {link(gates)}
lgs3 GS3 RGS3 {link(gates)}
lgser6 GSER6 RGSER6 {link(gates)}
lgseg6_0 GSEG6_0 RGSEG6_0 {link(gates)}
lgseg6_1 GSEG6_1 RGSEG6_1 {link(gates)}
lgseg6_2 GSEG6_2 RGSEG6_2 {link(gates)}
lgshi6 GSHI6 RGSHI6 {link(gates)}
lgsho6 GSHO6 RGSHO6 {link(gates)}
lgser12 GSER12 RGSER12 {link(gates)}
lgseg12_0 GSEG12_0 RGSEG12_0 {link(gates)}
lgseg12_1 GSEG12_1 RGSEG12_1 {link(gates)}
lgseg12_2 GSEG12_2 RGSEG12_2 {link(gates)}
lgshi12 GSHI12 RGSHI12 {link(gates)}
lgsho12 GSHO12 RGSHO12 {link(gates)}
lgser18 GSER18 RGSER18 {link(gates)}
lgseg18_0 GSEG18_0 RGSEG18_0 {link(gates)}
lgseg18_1 GSEG18_1 RGSEG18_1 {link(gates)}
lgseg18_2 GSEG18_2 RGSEG18_2 {link(gates)}
lgshi18 GSHI18 RGSHI18 {link(gates)}
lgsho18 GSHO18 RGSHO18 {link(gates)}
lgser24 GSER24 RGSER24 {link(gates)}
lgseg24_0 GSEG24_0 RGSEG24_0 {link(gates)}
lgseg24_1 GSEG24_1 RGSEG24_1 {link(gates)}
lgseg24_2 GSEG24_2 RGSEG24_2 {link(gates)}
lgshi24 GSHI24 RGSHI24 {link(gates)}
lgsho24 GSHO24 RGSHO24 {link(gates)}

* cascode biases from VDDH; its own VB output is left to its sink
xvref VDDH VSS VCN VCP VBFREE ruflex_vref

* level shifters, one per switch group
xshift_byp BYP DBYP DBYPB VDD VDDH VSS VCN VCP ruflex_shifter
xshift_sh6 SH_6 DSH6 DSH6_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_ser6 SER_6 DSER6 DSER6_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg60 SEG_6_0 DSEG6_0 DSEG6_0_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg61 SEG_6_1 DSEG6_1 DSEG6_1_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg62 SEG_6_2 DSEG6_2 DSEG6_2_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_sh12 SH_12 DSH12 DSH12_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_ser12 SER_12 DSER12 DSER12_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg120 SEG_12_0 DSEG12_0 DSEG12_0_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg121 SEG_12_1 DSEG12_1 DSEG12_1_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg122 SEG_12_2 DSEG12_2 DSEG12_2_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_sh18 SH_18 DSH18 DSH18_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_ser18 SER_18 DSER18 DSER18_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg180 SEG_18_0 DSEG18_0 DSEG18_0_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg181 SEG_18_1 DSEG18_1 DSEG18_1_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg182 SEG_18_2 DSEG18_2 DSEG18_2_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_sh24 SH_24 DSH24 DSH24_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_ser24 SER_24 DSER24 DSER24_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg240 SEG_24_0 DSEG24_0 DSEG24_0_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg241 SEG_24_1 DSEG24_1 DSEG24_1_B VDD VDDH VSS VCN VCP ruflex_shifter
xshift_seg242 SEG_24_2 DSEG24_2 DSEG24_2_B VDD VDDH VSS VCN VCP ruflex_shifter
.ends bypass_core
