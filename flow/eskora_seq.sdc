current_design eskora_seq

create_clock -name clk -period 1000 [get_ports {CTRL[15]}]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EN and RDY are asynchronous to the clock. Their release is retimed by the sync pair,
# and count and done stay still until sync[1] rises two clocks later, so neither input
# has a path that the clock must meet.
set_false_path -from [get_ports {CTRL[14] CTRL[13]}]

set_output_delay -max 100 -clock clk [get_ports {OUT[7]}]
set_output_delay -min 0 -clock clk [get_ports {OUT[7]}]

# RANGE and the trim codes reach TRIM through gates only, with no clock. The 100 ns bound
# is far inside the 0.2 us that the dac latches of the analog macro take to switch.
set_max_delay 100 -from [get_ports {CTRL[12:0]}] -to [get_ports {OUT[6:0]}]
