# Clock edges set the CPU time of the d_cosim benches

The whole sign-off ran over its 150 CPU-minutes, and the d_cosim benches cost about 51 CPU-seconds per simulated microsecond (a dqs run at tt took 411 CPU-seconds for 8.1 us). The RTL took its clock from the fixture's analog clock through a kit inverter and an adc_bridge. Each rising and falling edge of that clock was a pair of breakpoints, and ngspice cut its step after each one. In a 2 us stretch of the dqs deck at tt, the 1.5 ns after each clock edge held 25 of the 52 time points of a tick, the falling edge as many as the rising one, although the falling edge drives nothing.

The d_cosim benches now clock the RTL from a digital clock (XSPICE d_osc in `benches/clock_rtl.sp`), because there the clock reaches no analog node. The same 2 us took 51 CPU-seconds against 111 (these are scratch runs of the dqs deck at tt, not kept in the records). The macro bench keeps the clock through the kit inverter (`benches/clock_cells.sp`), which its kit cells need.

With the digital clock, a step longer than the d_cosim output delay of 1 ns could end on a clock event that the step control then rejected, and Icarus can't go back ("time reversal in Icarus Shim VPI", note: Icarus time reversal in the mismatch testbench). The d_cosim decks therefore keep ngspice's largest step at 1 ns (`.tran 1n tend 0 1n`). A largest step of 2 ns still gave the error, and 1 ns gave none in any run since.

The digital clock stands in for the inverter's edge, so `make clock-stand-in` runs the dqs bench once at the slow corner, SEL 0, with the RTL clocked through the kit inverter as before (`records/clock_stand_in.txt`). At revision 2834ae4:

| dqs bench, slow, SEL 0 | image rejection | THD of I | I error floor |
|---|---|---|---|
| clock through the kit inverter (`make clock-stand-in`) | 77.24 dB | -93.1 dBc | -86.3 dBc |
| digital clock, the CI run of `make dr4` | 77.81 dB | -85.4 dBc | -87.7 dBc |
| digital clock, reltol 1e-4 (`make dr3`) | 77.23 dB | -92.8 dBc | -86.4 dBc |

The digital clock hides nothing that the inverter's edge shows. Its THD at the sign-off's reltol reads worse, and at reltol 1e-4 it agrees with the inverter's clock within 0.3 dB.
