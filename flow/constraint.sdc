current_design lna_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the microcontroller's logic
set inputs [get_ports {rst_n test_en en step}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 30.0 $inputs
set_input_delay -clock clk -min 2.0 $inputs

# The clears and step reach their registers only through the synchronisers, which absorb a release or
# an edge close to the clock, so the removal and hold checks into registers are cut.
set_false_path -hold -from $inputs -to [all_registers]

# outputs to the analog mux and the tester
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 30.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
