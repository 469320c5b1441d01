# VCM with both CMFB phases asserted

When cm1 and cm2 are asserted together, each OTA output is tied to VCM through the refresh and connect switches of its sense capacitor (XRP1 and XTP1), and the CMFB node is tied to IB. The common-mode loop is then open, and the difference between the load and tail currents of each OTA flows into the VCM divider (about 40 kOhm with 7.2 pF, 0.3 us).

An operating point taken in that state put VCM at 1.012 V at the slow corner instead of 0.891 V, a few microamperes into the divider. A transient started from it spent microseconds with VCM high, and the output common mode and the PMOS headroom of both OTAs moved with it, so a hold-settling run at the slow corner took 30.4 ns to settle within 0.05 % where the same circuit needs 24.3 ns. The settling testbench therefore starts from reset with the phase generator running and takes its step in the 19th period, where VCM is within 6 mV of 0.55 VDDA at the slow corner.

The phase generator asserts both phases in reset. In the mismatch testbench VCM rose by 0.23 V during the 20 ns of reset at the slow corner and was still 52 mV high on average between 0.5 and 0.75 us (36 mV at tt, 16 mV at the fast corner), which is inside the window that the testbench reads. The source of that larger step was not traced. A testbench that reads the macro soon after reset must check VCM at its reading window.
