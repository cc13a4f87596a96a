Ruflex bypass width against S11 and insertion loss of the 0 dB setting

.include drive.spice
.include board.spice

.param vdd=1.2 vddh=3.3 setting=0 wbypass=900u
.param trim6=4 trim12=4 trim18=4 trim24=4

* ruflex_core with the bypass width free
.subckt sweep_core RFIN RFOUT VDD VDDH VSS BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12
+ SER_12 SEG_12_0 SEG_12_1 SEG_12_2 SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24
+ SEG_24_0 SEG_24_1 SEG_24_2

* signal path
* bypass drawn here with its width as a parameter, as in ruflex_bypass
xs1 RFIN GS1 MID VSS sg13_hv_nmos w={wbypass} l=0.45u ng={floor(wbypass/10e-6 + 0.5)}
xs3 MID GS3 RFOUT VSS sg13_hv_nmos w={wbypass} l=0.45u ng={floor(wbypass/10e-6 + 0.5)}
xs2 MID GS2 SRI VSS sg13_hv_nmos w=50u l=0.45u ng=5
xbranches RFIN RFOUT SRI SRO GSER6 GSEG6_0 GSEG6_1 GSEG6_2 GSHI6 GSHO6 GSER12 GSEG12_0
+ GSEG12_1 GSEG12_2 GSHI12 GSHO12 GSER18 GSEG18_0 GSEG18_1 GSEG18_2 GSHI18 GSHO18 GSER24
+ GSEG24_0 GSEG24_1 GSEG24_2 GSHI24 GSHO24 VSS ruflex_branches
xreturn SRI SRO VSS ruflex_return

* biases from VDDH
xvref VDDH VSS VCN VCP VB ruflex_vref

* bias feeds and gate resistors
xbias VSS VB RFIN RFOUT MID SRI SRO DBYP DBYPB DSH6 DSER6 DSEG6_0 DSEG6_1 DSEG6_2 DSH12
+ DSER12 DSEG12_0 DSEG12_1 DSEG12_2 DSH18 DSER18 DSEG18_0 DSEG18_1 DSEG18_2 DSH24 DSER24
+ DSEG24_0 DSEG24_1 DSEG24_2 GS1 GS2 GS3 GSER6 GSEG6_0 GSEG6_1 GSEG6_2 GSHI6 GSHO6 GSER12
+ GSEG12_0 GSEG12_1 GSEG12_2 GSHI12 GSHO12 GSER18 GSEG18_0 GSEG18_1 GSEG18_2 GSHI18 GSHO18
+ GSER24 GSEG24_0 GSEG24_1 GSEG24_2 GSHI24 GSHO24 ruflex_bias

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
.ends sweep_core

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2
+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive

vsource src 0 dc 0 ac 1
rsource src p1 50
xb1 p1 rfin ruflex_board
xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0
+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1
+ seg_24_2 sweep_core
xb2 p2 rfout ruflex_board
rload p2 0 50

.control
foreach width 500 700 900 1100 1300
  alterparam wbypass={$width*1e-6}
  reset
  ac lin 116 50e6 1.2e9
  let s11 = db(2*v(p1) - 1)
  let loss = -db(2*v(p2))
  let s11_worst = vecmax(s11)
  let loss_top = loss[115]
  echo s11_db_att0_w$width = $&s11_worst
  echo il_db_att0_w$width = $&loss_top
end
.endc

.end
