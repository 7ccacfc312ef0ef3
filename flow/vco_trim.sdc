current_design vco_trim

# Serial clock from the tester, its jitter as uncertainty
set sclk_period 20.0
create_clock -name sclk -period $sclk_period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.020 [get_ports sdo]
set_load 0.010 [get_ports {band[*] amp[*] en}]

# Derate, 5 % each way
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port budgets from the tree's mean arrival, once drivers, loads and derates are set
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival sclk]

# Serial inputs with 8 ns setup and 2 ns hold at the pins
# The tester releases rst_n with sclk stopped, so recovery and removal cannot fail in use. We
# still time them with the data budgets, which also covers a release next to an edge.
set serial_inputs [get_ports {sdi sle rst_n}]
set_input_delay {*}$outside -max [expr {$sclk_period - 8.0}] $serial_inputs
set_input_delay {*}$outside -min 2.0 $serial_inputs

# sdo, the last bit of the shift register, is valid 10 ns after the edge and held for 2 ns
set_output_delay {*}$outside -max 10.0 [get_ports sdo]
set_output_delay {*}$outside -min -2.0 [get_ports sdo]

# Trim outputs
# band, amp and en drive switch gates and their drivers in the analog blocks, which capture
# nothing and stay static during every analog run. We bound their settling to half a period after
# the loading edge. A hold budget of zero asks only that a code does not change before that edge.
set trim_outputs [get_ports {band[*] amp[*] en}]
set_output_delay {*}$outside -max [expr {$sclk_period / 2}] $trim_outputs
set_output_delay {*}$outside -min 0.0 $trim_outputs
