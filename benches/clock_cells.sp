* clock through a kit inverter, for the phase generator as kit cells; rises at tclk + k tick
VCLKSRC clk_src 0 pulse({vdd} 0 {tclk} 0.1n 0.1n {tick/2-0.1n} {tick})
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2
