* Static control of ruflex_core: kit inverters held at the levels of one setting
* A signal is asserted when setting (0, 6, 12, 18 or 24 dB) selects it; trim bits come from trimN.

.subckt ruflex_drive BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12 SER_12 SEG_12_0 SEG_12_1 SEG_12_2
+ SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24 SEG_24_0 SEG_24_1 SEG_24_2 VDD VSS

vbyp byp_src VSS {(setting == 0) ? 0 : vdd}
rbyp byp_src byp_in 1k
xbyp BYP byp_in VDD VSS sg13g2_inv_1

vsh6 sh6_src VSS {(setting == 6) ? 0 : vdd}
rsh6 sh6_src sh6_in 1k
xsh6 SH_6 sh6_in VDD VSS sg13g2_inv_1
vser6 ser6_src VSS {(setting == 6) ? 0 : vdd}
rser6 ser6_src ser6_in 1k
xser6 SER_6 ser6_in VDD VSS sg13g2_inv_1
vseg60 seg60_src VSS {(setting == 6 && floor(trim6/1) - 2*floor(trim6/2) > 0.5) ? 0 : vdd}
rseg60 seg60_src seg60_in 1k
xseg60 SEG_6_0 seg60_in VDD VSS sg13g2_inv_1
vseg61 seg61_src VSS {(setting == 6 && floor(trim6/2) - 2*floor(trim6/4) > 0.5) ? 0 : vdd}
rseg61 seg61_src seg61_in 1k
xseg61 SEG_6_1 seg61_in VDD VSS sg13g2_inv_1
vseg62 seg62_src VSS {(setting == 6 && floor(trim6/4) - 2*floor(trim6/8) > 0.5) ? 0 : vdd}
rseg62 seg62_src seg62_in 1k
xseg62 SEG_6_2 seg62_in VDD VSS sg13g2_inv_1

vsh12 sh12_src VSS {(setting == 12) ? 0 : vdd}
rsh12 sh12_src sh12_in 1k
xsh12 SH_12 sh12_in VDD VSS sg13g2_inv_1
vser12 ser12_src VSS {(setting == 12) ? 0 : vdd}
rser12 ser12_src ser12_in 1k
xser12 SER_12 ser12_in VDD VSS sg13g2_inv_1
vseg120 seg120_src VSS {(setting == 12 && floor(trim12/1) - 2*floor(trim12/2) > 0.5) ? 0 : vdd}
rseg120 seg120_src seg120_in 1k
xseg120 SEG_12_0 seg120_in VDD VSS sg13g2_inv_1
vseg121 seg121_src VSS {(setting == 12 && floor(trim12/2) - 2*floor(trim12/4) > 0.5) ? 0 : vdd}
rseg121 seg121_src seg121_in 1k
xseg121 SEG_12_1 seg121_in VDD VSS sg13g2_inv_1
vseg122 seg122_src VSS {(setting == 12 && floor(trim12/4) - 2*floor(trim12/8) > 0.5) ? 0 : vdd}
rseg122 seg122_src seg122_in 1k
xseg122 SEG_12_2 seg122_in VDD VSS sg13g2_inv_1

vsh18 sh18_src VSS {(setting == 18) ? 0 : vdd}
rsh18 sh18_src sh18_in 1k
xsh18 SH_18 sh18_in VDD VSS sg13g2_inv_1
vser18 ser18_src VSS {(setting == 18) ? 0 : vdd}
rser18 ser18_src ser18_in 1k
xser18 SER_18 ser18_in VDD VSS sg13g2_inv_1
vseg180 seg180_src VSS {(setting == 18 && floor(trim18/1) - 2*floor(trim18/2) > 0.5) ? 0 : vdd}
rseg180 seg180_src seg180_in 1k
xseg180 SEG_18_0 seg180_in VDD VSS sg13g2_inv_1
vseg181 seg181_src VSS {(setting == 18 && floor(trim18/2) - 2*floor(trim18/4) > 0.5) ? 0 : vdd}
rseg181 seg181_src seg181_in 1k
xseg181 SEG_18_1 seg181_in VDD VSS sg13g2_inv_1
vseg182 seg182_src VSS {(setting == 18 && floor(trim18/4) - 2*floor(trim18/8) > 0.5) ? 0 : vdd}
rseg182 seg182_src seg182_in 1k
xseg182 SEG_18_2 seg182_in VDD VSS sg13g2_inv_1

vsh24 sh24_src VSS {(setting == 24) ? 0 : vdd}
rsh24 sh24_src sh24_in 1k
xsh24 SH_24 sh24_in VDD VSS sg13g2_inv_1
vser24 ser24_src VSS {(setting == 24) ? 0 : vdd}
rser24 ser24_src ser24_in 1k
xser24 SER_24 ser24_in VDD VSS sg13g2_inv_1
vseg240 seg240_src VSS {(setting == 24 && floor(trim24/1) - 2*floor(trim24/2) > 0.5) ? 0 : vdd}
rseg240 seg240_src seg240_in 1k
xseg240 SEG_24_0 seg240_in VDD VSS sg13g2_inv_1
vseg241 seg241_src VSS {(setting == 24 && floor(trim24/2) - 2*floor(trim24/4) > 0.5) ? 0 : vdd}
rseg241 seg241_src seg241_in 1k
xseg241 SEG_24_1 seg241_in VDD VSS sg13g2_inv_1
vseg242 seg242_src VSS {(setting == 24 && floor(trim24/4) - 2*floor(trim24/8) > 0.5) ? 0 : vdd}
rseg242 seg242_src seg242_in 1k
xseg242 SEG_24_2 seg242_in VDD VSS sg13g2_inv_1
.ends ruflex_drive
