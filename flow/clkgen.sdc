current_design kaofold_clkgen

create_clock -name clk -period 400 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_transition 1.0 [get_ports clk]

# switch gates and the wires to the switch network
set_load 0.03 [all_outputs]

# rst_n is asynchronous and released through the two-stage synchroniser
set_false_path -from [get_ports rst_n]

# The phase outputs drive analog switches and are judged by the transistor benches, so
# they get no output delay. The non-overlap feedback loops are cut where they close, at
# the inputs that take the other phase and the other capacitor select.
set_disable_timing -from B -to X [get_cells xp1_start]
set_disable_timing -from B -to X [get_cells xp2_start]
set_disable_timing -from C -to Y [get_cells xfab]
set_disable_timing -from C -to Y [get_cells xfbb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
