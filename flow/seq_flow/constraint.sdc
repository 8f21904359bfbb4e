# Sequencer constraints

current_design rld_seq

# Clock of 20 MHz
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate of 5 percent on cells and nets, data and clock
# The flow takes set_timing_derate as written here and copies it into each step's SDC, so the
# final slack at both corners carries it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# An output's load is one level shifter's input (about 6 fF of gate) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# en, mode, vddh_ok and rst_n have no phase relation to clk, so their hold and removal checks
# are cut. en, mode and vddh_ok end on the first synchroniser stages, en also on the clock gate.
# A bound of 10 ns from the pin, a fifth of the period, keeps the wires short, so that a change
# lands within the next cycle.
set async_inputs [get_ports {en mode vddh_ok rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs to the level shifters
# The level shifters are not clocked. Each output comes from a flop and is given 10 ns after the
# clock edge, a small part of the wake-up budget.
set_output_delay [expr {$clk_period - 10.0}] -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
