# Icarus time reversal in the mismatch testbench

The first mismatch runs with the phase generator's RTL in d_cosim finished, but ngspice printed "Error: time reversal in Icarus Shim VPI" six times in 1.2 us, so signoff voided every sample. The d_cosim outputs had a 10 ps delay. Whenever the Icarus model changed an output inside a longer analog step, ngspice cut the step back to the Icarus time and then accepted a step a few picoseconds earlier, which Icarus can't undo.

The d_cosim delay is now 1 ns, longer than any analog step around a clock edge, so every output is scheduled directly and no step is cut back. The phases leave the RTL 1 ns after the CLK edge, comparable to the kit-cell netlist of the dqs testbench. Two samples at the typical corner then ran with no error.
