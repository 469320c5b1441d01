# VCM pulled up during reset

The first core testbench runs applied their frames from 0.33 us, and the path gains of the I channel came out 3e-4 apart between the samples of one frame (image rejection 76.7 dB at the typical corner, SEL 0). VCM and the output common mode were still falling during the frames, from 1.05 V and 1.12 V toward 0.99 V.

While RST_N is low, VCM stands at 1.20 V instead of 0.99 V at the typical corner (a run with reset held for 1.5 us). Both CMFB phases are high in reset, so each OTA's outputs are tied to VCM through the CMFB sense switches, while its CMFB control node is tied to IB and no longer regulates. The OTA output common mode then pulls on the 39 kOhm divider. After reset is released (at 20 ns in the testbenches) the loop takes over and VCM returns with the divider's time constant:

| Time from the start | VCM at tt | VCM at slow |
|---|---|---|
| 0.3 us | 1.070 V | 0.991 V |
| 1.0 us | 1.004 V | 0.915 V |
| 1.9 us | 0.992 V | 0.895 V |
| 3.1 us | 0.990 V | 0.891 V |

The core testbench now starts its frames at period 19 (1.93 us), and its post fails when VCM moves by more than 10 mV over the sampling instants of the frames. The circuit itself is unchanged. VCM is also a pin for the driving stage, so its level in reset and the 2 us recovery belong in the datasheet unless the reset state of the CMFB is changed.
