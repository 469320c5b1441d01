# Input steps in tick 6 reached the bank that had just sampled

The core testbench read the gain of bank A's path from the Q pins with the positive sign (gain_c_plus) as 0.99431 and bank B's path from the I pins with the positive sign (gain_d_plus) as 0.99361 at the typical corner, against 0.99885 to 0.99888 for the other Q-channel paths (`make dr4` at revision 4b0c6e8). The two low gains set the core bench's image rejection to 77.7 dB.

The testbench moved its inputs at the start of tick 6 of the period before or after a frame, on the reading that every selector is open then. The selectors are open, but the bank that sampled at the start of tick 5 floats until its hold starts in tick 7. A step of the pins in tick 6 reaches its plates through the selector switches' off capacitance and stays in its charge. The first mismatch records with the same timing showed the error directly: a bank that had sampled no input read -0.21 mV after the I pins stepped to -0.3 V in tick 6.

The core and mismatch testbenches now move their inputs in tick 8, while both channels hold and the next bank has started to track. With that change the core bench gives gain_c_plus = 0.9988 and gain_d_plus = 0.99886, all eight gains within 1.4e-4, and 96.2 dB of image rejection from the path gains at tt for SEL 0 (`signoff sim signoff/araqsel_core.toml core --corner tt --at sel=0`). The circuit is unchanged. In the dqs testbench the inputs move continuously, so the effect there is part of each path's response to a moving input.
