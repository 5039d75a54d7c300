current_design eskora_seq

create_clock -name clk -period 1000 [get_ports {CTRL[2]}]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EN and RDY are asynchronous to the clock. Their release is retimed by the sync pair,
# and count and done stay still until sync[1] rises two clocks later, so neither input
# has a path that the clock must meet.
set_false_path -from [get_ports {CTRL[1] CTRL[0]}]

set_output_delay -max 100 -clock clk [get_ports {BYP[0]}]
set_output_delay -min 0 -clock clk [get_ports {BYP[0]}]
