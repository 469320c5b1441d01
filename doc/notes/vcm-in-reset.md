# VCM pulled up during reset

The phase generator asserts cm1 and cm2 together in reset. Each OTA output is then tied to VCM through the refresh and connect switches of its sense capacitor (XRP1 and XTP1), and the CMFB node is tied to IB, so the common-mode loop is open and the difference between the load and tail currents of each OTA flows into the VCM divider (about 40 kOhm with 7.2 pF, 0.3 us).

While RST_N is low, VCM stands at 1.20 V instead of 0.99 V at the typical corner (a run with reset held for 1.5 us), and an operating point in that state puts it at 1.012 V instead of 0.891 V at the slow corner. In the testbenches reset is released at 20 ns, and VCM then returns as the loop takes over:

| Time from the start | VCM at tt | VCM at slow |
|---|---|---|
| 0.3 us | 1.070 V | 0.991 V |
| 1.0 us | 1.004 V | 0.915 V |
| 1.9 us | 0.992 V | 0.895 V |
| 3.1 us | 0.990 V | 0.891 V |

The output common mode and the PMOS headroom of both OTAs move with VCM. The first core testbench runs applied their frames from 0.33 us, and the I channel's path gains came out 3e-4 apart between the samples of one frame (76.7 dB at tt, SEL 0). A hold-settling run started from the reset state took 30.4 ns to settle within 0.05 % at the slow corner where the same circuit needs 24.3 ns. With the wanted record starting at 0.53 us, the dqs testbench read 12 dB more THD in the I channel at the slow corner (SEL 0) than with the record starting after VCM had settled.

The core testbench now starts its frames at period 19 (1.93 us) and its post fails when VCM moves by more than 10 mV over the frames. The settling testbench takes its step in period 19, and the dqs testbench starts its wanted record at 2.67 us. The mismatch testbench still reads from 0.4 us, where VCM is 16 to 52 mV high over the three corners. The reset state of the phase generator is unchanged, so VCM needs about 2 us after reset, and this stays listed in signoff/pending.
