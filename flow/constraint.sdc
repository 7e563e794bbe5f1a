current_design grovedac_ctrl

set clk_period 50.0
set input_delay 10.0
set output_delay 10.0

create_clock -name clk_cal -period $clk_period [get_ports clk_cal]
set_clock_uncertainty 0.1 [get_clocks clk_cal]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
set inputs [get_ports {rst_n en cmp}]
set_input_delay -clock clk_cal -max $input_delay $inputs
set_input_delay -clock clk_cal -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

# outputs into the interface inverters
set outputs [all_outputs]
set_output_delay -clock clk_cal -max $output_delay $outputs
set_output_delay -clock clk_cal -min 0.0 $outputs
set_load 0.01 $outputs

# EN is asynchronous and is sampled only by the two-stage synchroniser, whose first stage
# may go metastable by design. Its other paths (PD, RDY and the set of the sticky flag)
# stay timed against the input delay.
set_false_path -from [get_ports en] -to [get_pins en_meta*/D]
