# Sequencer constraints, 50 MHz host clock
current_design napwell_sequencer

set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# Host drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Host timing
# The host moves RST_N and SLEEP shortly after a rising edge and samples the
# outputs at the next rising edge. The output registers load at the falling
# edge, so the paths into them and from them to the ports get half a period,
# and no exception widens that. Once the tree is built the budgets count from
# the registers' mean clock arrival, which needs the drive and loads set first.
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks CLK]
}
set outside [at_mean_arrival CLK]
set host_inputs [get_ports {RST_N SLEEP}]
set_input_delay {*}$outside -max 2.0 $host_inputs
set_input_delay {*}$outside -min 0.2 $host_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
