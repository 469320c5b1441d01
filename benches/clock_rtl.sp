* digital clock for the phase generator's RTL in d_cosim; rises at tclk + k tick
* In these benches the clock reaches only the RTL, so it stays a digital node. An analog clock
* put a breakpoint on every edge of both polarities and doubled the CPU time of a run.
.param clock_phase={360*(0.5-tclk/tick)}
aclock vbench clk clock_osc
.model clock_osc d_osc(cntl_array=[0 3] freq_array=[{1/tick} {1/tick}] duty_cycle=0.5
+ init_phase={clock_phase} rise_delay=1p fall_delay=1p)
