# Tick counter skips at the slow corner

The dqs testbench at the slow corner stopped with "I and Q captures do not alternate" at both SEL values, after the transient's time step limit had been raised from 0.1 ns to 0.5 ns to save CPU time. The phase generator's kit-cell netlist, simulated alone at ss, 1.62 V and -20 C, counted 0, 1, 2, 7, 8, 9, 10, 15 and so on. The count skipped in the same way with a 12.5 ns clock period, so it was not a setup failure. OpenSTA on the ss_n40C_1v60 Liberty gives 1.16 ns of setup slack and 0.66 ns of hold slack at 160 MHz.

The same netlist counted correctly with a step limit of 0.25 ns or 0.1 ns, with trtol=1, or with Gear integration. Large trapezoidal steps let ngspice step over the race inside the flops, so tick 2 caught the new value of tick 0 on the same edge. The macro testbench, the only one that still simulates the kit cells, keeps the 0.1 ns step limit. The dqs, mismatch and core testbenches run the phase generator's RTL through d_cosim, which has no such race, and have no step limit.
