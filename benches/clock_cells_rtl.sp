* clock through a kit inverter into the RTL, to compare with the digital clock of clock_rtl.sp
.model clock_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
VCLKSRC clk_src 0 pulse({vdd} 0 {tclk} 0.1n 0.1n {tick/2-0.1n} {tick})
XCLK clk_src 0 0 vbench vbench clk_cell sky130_fd_sc_hd__inv_2
aclock [clk_cell] [clk] clock_sense
