* Static control of ruflex_core: the levels of one setting, each through 1 kOhm
* A signal is asserted when setting (0, 6, 12, 18 or 24 dB) selects it; trim bits come from trimN.

.subckt ruflex_drive BYP SH_6 SER_6 SEG_6_0 SEG_6_1 SEG_6_2 SH_12 SER_12 SEG_12_0 SEG_12_1 SEG_12_2
+ SH_18 SER_18 SEG_18_0 SEG_18_1 SEG_18_2 SH_24 SER_24 SEG_24_0 SEG_24_1 SEG_24_2 VDD VSS

vbyp byp_src VSS {(setting == 0) ? vdd : 0}
rbyp byp_src BYP 1k

vsh6 sh6_src VSS {(setting == 6) ? vdd : 0}
rsh6 sh6_src SH_6 1k
vser6 ser6_src VSS {(setting == 6) ? vdd : 0}
rser6 ser6_src SER_6 1k
vseg60 seg60_src VSS {(setting == 6 && floor(trim6/1) - 2*floor(trim6/2) > 0.5) ? vdd : 0}
rseg60 seg60_src SEG_6_0 1k
vseg61 seg61_src VSS {(setting == 6 && floor(trim6/2) - 2*floor(trim6/4) > 0.5) ? vdd : 0}
rseg61 seg61_src SEG_6_1 1k
vseg62 seg62_src VSS {(setting == 6 && floor(trim6/4) - 2*floor(trim6/8) > 0.5) ? vdd : 0}
rseg62 seg62_src SEG_6_2 1k

vsh12 sh12_src VSS {(setting == 12) ? vdd : 0}
rsh12 sh12_src SH_12 1k
vser12 ser12_src VSS {(setting == 12) ? vdd : 0}
rser12 ser12_src SER_12 1k
vseg120 seg120_src VSS {(setting == 12 && floor(trim12/1) - 2*floor(trim12/2) > 0.5) ? vdd : 0}
rseg120 seg120_src SEG_12_0 1k
vseg121 seg121_src VSS {(setting == 12 && floor(trim12/2) - 2*floor(trim12/4) > 0.5) ? vdd : 0}
rseg121 seg121_src SEG_12_1 1k
vseg122 seg122_src VSS {(setting == 12 && floor(trim12/4) - 2*floor(trim12/8) > 0.5) ? vdd : 0}
rseg122 seg122_src SEG_12_2 1k

vsh18 sh18_src VSS {(setting == 18) ? vdd : 0}
rsh18 sh18_src SH_18 1k
vser18 ser18_src VSS {(setting == 18) ? vdd : 0}
rser18 ser18_src SER_18 1k
vseg180 seg180_src VSS {(setting == 18 && floor(trim18/1) - 2*floor(trim18/2) > 0.5) ? vdd : 0}
rseg180 seg180_src SEG_18_0 1k
vseg181 seg181_src VSS {(setting == 18 && floor(trim18/2) - 2*floor(trim18/4) > 0.5) ? vdd : 0}
rseg181 seg181_src SEG_18_1 1k
vseg182 seg182_src VSS {(setting == 18 && floor(trim18/4) - 2*floor(trim18/8) > 0.5) ? vdd : 0}
rseg182 seg182_src SEG_18_2 1k

vsh24 sh24_src VSS {(setting == 24) ? vdd : 0}
rsh24 sh24_src SH_24 1k
vser24 ser24_src VSS {(setting == 24) ? vdd : 0}
rser24 ser24_src SER_24 1k
vseg240 seg240_src VSS {(setting == 24 && floor(trim24/1) - 2*floor(trim24/2) > 0.5) ? vdd : 0}
rseg240 seg240_src SEG_24_0 1k
vseg241 seg241_src VSS {(setting == 24 && floor(trim24/2) - 2*floor(trim24/4) > 0.5) ? vdd : 0}
rseg241 seg241_src SEG_24_1 1k
vseg242 seg242_src VSS {(setting == 24 && floor(trim24/4) - 2*floor(trim24/8) > 0.5) ? vdd : 0}
rseg242 seg242_src SEG_24_2 1k
.ends ruflex_drive
