current_design zander_sar

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# start, cmp and rst_n arrive from the tester and the comparator with no relation to clk, and each
# meets a synchroniser. They are given a fifth of the period, as if launched by the same clock.
set inputs [get_ports {rst_n start cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -max 5.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs

set outputs [get_ports {trim[*] cal done}]
set_output_delay -max 5.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs
