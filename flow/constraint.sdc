# Sequencer timing: 20 MHz CLK, inputs and outputs at 20 % of the period, 5 % derate on every cell and net.
current_design sequencer

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# POL and MASK change 5 ns after a rising edge and are sampled on the falling edge. PD is asynchronous to CLK: its
# path into the synchroniser's set is not timed, and its paths on to the falling-edge registers are timed as if
# PD moved with POL.
set_input_delay 10.0 -clock clk [get_ports {pol mask[*]}]
set_input_delay 10.0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd] -to [get_pins -hierarchical */SET_B]
set_output_delay 10.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
