current_design araqsel_phase_gen

set period 6.25

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.15 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drive and load
# The load is the first inverter of a switch driver (2 and 4 um gates) with
# its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# asynchronous inputs
# rst_n and sel enter through two flops each. The wire to the first flop is
# bounded to one period and has no hold check. The zero input delay only gives
# the pins a launch clock, because the max delay replaces the setup check.
set async_inputs [get_ports {rst_n sel}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs
# The phases drive the macro's own switch drivers, which never sample them.
# Each phase must settle within the tick it starts, so the output delay is zero.
set_output_delay 0 -clock clk [all_outputs]
