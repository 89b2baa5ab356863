# Sequencer constraints

current_design ldo_sequencer

# Clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reset
# pd comes from the level shifter with no relation to clk. Its release is
# taken through the synchroniser, and the other flops leave reset while their
# next state still equals the reset state, so the reset net only gets a bound
# on its own delay and no hold check.
set_max_delay 100.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Outputs
# boost and ready feed the level shifter, which has no clock, so they get a
# fifth of the period.
set_output_delay 200.0 -max -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
