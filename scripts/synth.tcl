yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/logic/frolc_counter.v
file mkdir build/logic

# Probe and power-gating cells stay out, as in the stock flow.
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# READ
read_slang rtl/frolc_counter.sv
hierarchy -check -top frolc_counter

# GENERIC SYNTHESIS
synth -top frolc_counter -flatten
opt_clean -purge

# MAP TO CELLS
read_liberty -lib $liberty
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Buffer ports that would share a net with another port or a constant, so
# that every port is a net of its own in the SPICE netlist.
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# REPORT AND WRITE
check -assert
tee -o build/logic/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
