# Step decoder synthesis into sg13g2_stdcell, typical 1.2 V
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/decoder
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/ruflex_decoder.sv --top ruflex_decoder
hierarchy -check -top ruflex_decoder

synth -top ruflex_decoder -flatten -noabc

# Trim select onto the kit mux4
# abc does not pick the 6-input mux on its own and builds the select from AOI cells.
muxcover -mux4 -nodecode
techmap -map synth/ruflex_decoder_mux4.v

# Flip-flops
# The kit has no set flop, so the four registers that reset to 1 take
# sg13g2_dfrbp_1 and use Q_N, which saves an output inverter on SER_24 and SH_24.
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $liberty {t:$_DFF_PN1_}
dfflibmap -liberty $liberty

# 20 ns is the flow constraint, given to abc in ps
abc -liberty $liberty -D 20000
opt -purge

# Constants
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
yosys rename -enumerate
stat -liberty $liberty

write_verilog -noattr $out/ruflex_decoder.v
write_json $out/ruflex_decoder.json
