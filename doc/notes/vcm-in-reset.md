# VCM pulled up during reset

The phase generator used to assert cm1 and cm2 together in reset. Each OTA output was then tied to VCM through the refresh and connect switches of its sense capacitor (XRP1 and XTP1), and the CMFB node to IB, so the common-mode loop was open and the difference between the load and tail currents of each OTA flowed into the VCM divider. While RST_N was low, VCM stood at 1.20 V instead of 0.99 V at the typical corner, and after release it needed about 2 us to come within 1 mV. The benches read their records before that, and one dqs record taken at 0.53 us read 12 dB more THD in the I channel at the slow corner.

No static state keeps both common-mode loops at their operating points. With one CMFB phase held, the CMFB node has no DC path, and with both, the outputs load VCM. The loops must refresh, so the phase generator now refreshes them after RST_N is released: 64 ticks with every selector and multiplexer switch open and cm1 and cm2 alternating four times a period (cm1 in one tick, cm2 two ticks later), and then tick 0 of sample 0. A counter that ran while RST_N is low could only start unknown, because RST_N holds every flop that could set it, and the reset test rejects an unknown output. While RST_N is low only cm1 is high, which loads nothing.

## Failures on the way

Three refresh states were tried in transients of the reset bench at the typical corner, each from the operating point that every d_cosim bench starts from (every phase low, the OTA outputs near 1.75 V). These were scratch runs of changed RTL, not kept in the records:

- Bank B across OTA Q with its bottom plates floating. OTA Q's input common mode kept the level of the operating point, and when bank B's bottom plates first met VCM in sample 0 they pulled VCM 80 mV down.
- The normal sequence with the selectors held open. The banks' top plates never met an input, so each period moved their charge between VCM and OTA Q's inputs, which settled 0.3 to 0.4 V below VCM, and VCM fell 90 mV at sample 0.
- Both banks across OTA Q with their bottom plates at VCM. Every plate then has a level, but 2 pF of bank capacitance couples OTA Q's output common mode into VCM while the loop pulls it down from 1.75 V, and VCM fell 50 mV. With the divider's 40 kOhm source and 7.2 pF, VCM took 1.9 us to come within 1 mV.

## Fix

The reset and refresh state is the last of these: OTA I in auto-zero, both banks across OTA Q with their bottom plates at VCM, and OTA Q's outputs shorted. Bank A leaves OTA Q in the last refresh tick, so its selector never closes on the same edge as its hold switch opens. The VCM divider now draws 45 uA from a 10 kOhm source (70 ns with 7.2 pF), so VCM recovers from the refresh's charge four times faster, for about 60 uW more.

`make reset` runs the reset bench at every corner (`records/reset.txt`, `doc/reset_settling.png`). VCM is within 1 mV of its final level 0.89, 0.99 and 0.79 us after release at tt, slow and fast, and both OTA output common modes 1.29, 1.49 and 1.29 us after it. The common modes settle last because the refresh state and the running sequence hold them about 10 mV apart, and the running loop removes about a third of that per period. Every record of the benches starts once both are within 1 mV at the corners it runs, and each deck says when that is.
