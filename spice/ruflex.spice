* Ruflex top level: analog core and step decoder

.include ruflex_core.spice

.subckt ruflex RFIN RFOUT VDD VDDH VSS CLK RST_N STEP_0 STEP_1 STEP_2
+ TRIM6_0 TRIM6_1 TRIM6_2 TRIM12_0 TRIM12_1 TRIM12_2 TRIM18_0 TRIM18_1 TRIM18_2
+ TRIM24_0 TRIM24_1 TRIM24_2
xdecoder CLK RST_N STEP_0 STEP_1 STEP_2 TRIM6_0 TRIM6_1 TRIM6_2 TRIM12_0 TRIM12_1 TRIM12_2
+ TRIM18_0 TRIM18_1 TRIM18_2 TRIM24_0 TRIM24_1 TRIM24_2
+ BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12 SER_12 SEG_12_0 SEG_12_1 SEG_12_2
+ SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24 SEG_24_0 SEG_24_1 SEG_24_2
+ VDD VSS ruflex_decoder
xcore RFIN RFOUT VDD VDDH VSS BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12 SER_12 SEG_12_0
+ SEG_12_1 SEG_12_2 SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24 SEG_24_0 SEG_24_1
+ SEG_24_2 ruflex_core
.ends ruflex
