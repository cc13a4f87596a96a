* ruflex_core with the bypass width free and VB from its own pin, without the links of
* bypass_core. The 1 fH links slowed the two-tone transient about sevenfold.

.include bypass_core.spice

.subckt bypass_plain RFIN RFOUT VDD VDDH VSS VBIAS BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12
+ SER_12 SEG_12_0 SEG_12_1 SEG_12_2 SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24
+ SEG_24_0 SEG_24_1 SEG_24_2

* signal path
xbypass RFIN RFOUT MID SRI GS1 GS2 GS3 VSS bypass_free
xbranches RFIN RFOUT SRI SRO GSER6 GSEG6_0 GSEG6_1 GSEG6_2 GSHI6 GSHO6 GSER12 GSEG12_0
+ GSEG12_1 GSEG12_2 GSHI12 GSHO12 GSER18 GSEG18_0 GSEG18_1 GSEG18_2 GSHI18 GSHO18 GSER24
+ GSEG24_0 GSEG24_1 GSEG24_2 GSHI24 GSHO24 VSS ruflex_branches
xreturn SRI SRO VSS ruflex_return

* bias and gate resistors
xbias VSS VBIAS RFIN RFOUT MID SRI SRO DBYP DBYPB DSH6 DSER6 DSEG6_0 DSEG6_1 DSEG6_2 DSH12
+ DSER12 DSEG12_0 DSEG12_1 DSEG12_2 DSH18 DSER18 DSEG18_0 DSEG18_1 DSEG18_2 DSH24 DSER24
+ DSEG24_0 DSEG24_1 DSEG24_2 GS1 GS2 GS3 GSER6 GSEG6_0 GSEG6_1 GSEG6_2 GSHI6 GSHO6 GSER12
+ GSEG12_0 GSEG12_1 GSEG12_2 GSHI12 GSHO12 GSER18 GSEG18_0 GSEG18_1 GSEG18_2 GSHI18 GSHO18
+ GSER24 GSEG24_0 GSEG24_1 GSEG24_2 GSHI24 GSHO24 ruflex_bias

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
.ends bypass_plain
