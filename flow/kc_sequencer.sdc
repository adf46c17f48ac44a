# Row sequencer constraints

# Define the 20 MHz clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the ports against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n start gain[*]}]
set outputs [get_ports {rst shr shs smp busy en_cf1 en_cf2}]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 1 $inputs
set_output_delay {*}$outside -max 10 $outputs
set_output_delay {*}$outside -min 0 $outputs
