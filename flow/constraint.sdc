current_design cal_sar

# CLOCK
create_clock -name CLK -period 50 [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
# Every register is clocked on the falling edge, and the input delays below count from the rising edge.
# CMP is the SR latch output of the StrongARM, which fires on the rising edge. Its block bench settles
# within 3.4 ns of the edge at slow_cold, and 15 ns still leaves 10 ns before the falling edge.
set_input_delay -clock CLK -max 15 [get_ports CMP]
set_input_delay -clock CLK -min 0.5 [get_ports CMP]

# CAL_EN, MODE_LOW and RST_N are taken as launched by a host register on the rising edge. RST_N asserts
# asynchronously, and its release is timed by the recovery and removal checks of the registers.
set_input_delay -clock CLK -max 15 [get_ports {CAL_EN RST_N MODE_LOW}]
set_input_delay -clock CLK -min 0.5 [get_ports {CAL_EN RST_N MODE_LOW}]

# OUTPUTS
# TRIM moves on the falling edge. The DAC, the IF node and the comparator's RC filter must settle to
# half an LSB before the comparator fires on the next rising edge, and 20 ns of the low phase is theirs.
set_output_delay -clock CLK -max 20 [get_ports {TRIM[*]}]
set_output_delay -clock CLK -min 0 [get_ports {TRIM[*]}]

# CMP_EN gates the comparator clock buffer, so it must settle before the rising edge and must not move
# before the falling edge has reached the gate. The hold check is therefore taken against the falling edge.
set_output_delay -clock CLK -max 5 [get_ports CMP_EN]
set_output_delay -clock CLK -clock_fall -min 0 -add_delay [get_ports CMP_EN]

# CAL_DONE is read by the host register on the rising edge.
set_output_delay -clock CLK -max 10 [get_ports CAL_DONE]
set_output_delay -clock CLK -min 0 [get_ports CAL_DONE]
