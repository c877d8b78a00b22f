source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name tclk -period 31.25 [get_ports tclk]
# DIV16 is the VCO over 16, about 2.8 GHz / 16 at the fastest band and corner
create_clock -name div16 -period 5.6 [get_ports div16]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# TESTER PORTS
set tester [at_mean_arrival tclk]
set_input_delay {*}$tester -max 6.25 [get_ports tshort]
set_input_delay {*}$tester -min 0.5 [get_ports tshort]
set_output_delay {*}$tester -max 6.25 [get_ports {done amplow}]
set_output_delay {*}$tester -min 0.0 [get_ports {done amplow}]

# AMP_LOW comes from the StrongARM latch that fires on the TCLK rising edge,
# 0.3 to 8 ns later, and is taken on the falling edge.
set_input_delay {*}$tester -max 8.0 [get_ports amp_low]
set_input_delay {*}$tester -min 0.3 [get_ports amp_low]

# CROSSINGS
# WINDOW goes into DIV16 and back into TCLK through two-register
# synchronisers. Each crossing is held well inside one DIV16 period, so that
# it adds at most one cycle of the receiving clock.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks tclk] -to [get_clocks div16]
set_false_path -hold -from [get_clocks tclk] -to [get_clocks div16]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks div16] -to [get_clocks tclk]
set_false_path -hold -from [get_clocks div16] -to [get_clocks tclk]

# TRST_N is asynchronous to both clocks. Its release is synchronised in each
# domain, and it drops the load enable of SHORT_MODE only once TSHORT is in
# the register, so it keeps a bound instead of a clock relationship.
set_max_delay -ignore_clock_latency 4.0 -from [get_ports trst_n]
set_false_path -hold -from [get_ports trst_n]

# COUNT comes from DIV16 registers that have stopped before DONE rises, and
# the tester reads it only after DONE, so it keeps a bound instead of a
# clock relationship.
set_max_delay -ignore_clock_latency 10.0 -to [get_ports {count[*]}]
