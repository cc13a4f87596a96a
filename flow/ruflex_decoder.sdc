# Step decoder constraints

current_design ruflex_decoder

create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Inputs
# RST_N is asynchronous, but its release gets the same budget as STEP and TRIM
# so that recovery and removal at the registers are timed.
set inputs [get_ports {RST_N STEP[*] TRIM6[*] TRIM12[*] TRIM18[*] TRIM24[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_input_delay -clock CLK -max 4.0 $inputs
set_input_delay -clock CLK -min 1.0 $inputs

# Outputs into the level shifters
set_load 0.010 [all_outputs]
set_output_delay -clock CLK -max 4.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
