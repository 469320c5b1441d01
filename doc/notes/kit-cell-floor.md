# Error floor of the I channel with the kit-cell phase generator

The macro testbench simulates the phase generator as the kit's transistor cells, and the dqs testbench runs its RTL through d_cosim. Read at the same point (OUTP - OUTN 1 ns before the next stage samples) on the same schematic at the typical corner, SEL 0, the two differ in their error floor. With the kit cells every bin of the I channel's 32-sample record other than the tone lies between -77 and -82 dBc, and THD reads -70.8 dBc. With the RTL the same bins lie between -87 and -102 dBc, and THD reads -81.9 dBc. The Q channel's floor is lower in both and moves from run to run.

The macro testbench was repeated four times to separate numerical error from a real effect:

| Run of the macro testbench (kit cells, tt, SEL 0) | THD of I | THD of Q | CPU minutes |
|---|---|---|---|
| 0.1 ns step limit, reltol 1e-3, trapezoidal | -70.8 dBc | -85.1 dBc | 17.4 |
| 0.25 ns step limit | -70.1 dBc | -69.5 dBc | 14.3 |
| 0.1 ns step limit, reltol 1e-4 | -70.7 dBc | -91.7 dBc | 31.8 |
| 0.1 ns step limit, Gear integration | -70.6 dBc | -73.4 dBc | 19.2 |

The I channel's floor does not move with the step limit, the tolerance or the integration method, so it is not a numerical error of the transient. The Q channel's floor does move with all three, and that part is numerical.

A second pair of 1 us runs saved every phase at the drivers' inputs. Neither generator puts a glitch on any phase (the largest excursion from a rail more than 0.6 ns away from an edge is 18 mV, on cm2 with the kit cells). The kit cells switch 0.27 to 0.48 ns after CLK and the RTL outputs 1.15 to 1.23 ns after it, each edge within 40 ps of its own time in every period. The ordering of the edges differs in one place that reaches the I channel: with the kit cells az_i rises 160 ps after trk_i at the start of a period, against 43 ps with the RTL, so the I capacitors' top plates meet the new input while their bottom plates still float on OTA I's inputs. That is the likely path from the logic into the I channel, but no run has yet moved that edge alone to confirm it.

## Cause and fix

In the sequence of that time az_i and trk_i rose on the same clock edge, az_i from a set flop and trk_i from a reset flop, and the tracking bank's bp and trk did the same. Through the drivers az_i rose 111 ps after trk_i at tt, 235 ps at slow and 60 ps at fast, while d_cosim gives every phase one delay, so no RTL bench could show it. sh_i also closed on the edge where az_i opens. Every such pair is now a tick apart: the I selectors close in tick 1, the tracking bank's selector in tick 8, and sh_i in ticks 6 and 15 (design review L1).

`make macro-floor` runs the kit-cell macro with the dqs bench's wanted record, SEL 0, at tt and slow, with its 0.1 ns step limit (`records/macro_floor.txt`). Against the dqs bench of the CI run named in the README:

| Figure (SEL 0) | kit cells, tt | RTL, tt | kit cells, slow | RTL, slow | RTL, slow, reltol 1e-4 |
|---|---|---|---|---|---|
| THD of the I channel | -92.7 dBc | -91.2 dBc | -91.5 dBc | -85.4 dBc | -92.8 dBc |
| I channel error floor, highest bin other than DC and the tone | -85.9 dBc | -87.1 dBc | -88.2 dBc | -87.7 dBc | -86.4 dBc |

The kit cells no longer raise the I channel's floor. At tt both figures agree within 2 dB. At slow the floors agree within 2 dB, and the RTL run's THD at the sign-off's reltol lies several dB above the kit cells'. That part is numerical: the same RTL run at reltol 1e-4 (`make dr3`) reads within 2 dB of the kit cells, and so does the dqs bench with the RTL clocked through a kit inverter (`make clock-stand-in`).
