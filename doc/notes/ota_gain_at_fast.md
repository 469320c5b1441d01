# OTA gain over the output swing at the fast corner

At ff, 1.98 V and 85 C, with the OTA input common mode 45 mV above VCM, the DC gain fell to 58.9 dB when one output swung to VCM - 0.2 V, against the 60 dB budget. The NMOS cascode of that output (24/0.8) was left 53 mV above its 118 mV vdsat, so its gm/gds fell from about 80 to 21, and the short input pair (l=0.5, gm/gds near 22) could not make up for it.

The cascode was changed to 48/0.6, which lowers its vdsat to about 70 mV at tt, and the input pair was lengthened to 24/0.6 for more output resistance. The worst gain over the swing is now 61.3 dB at the fast corner, 65.3 dB at tt and 66.6 dB at the slow corner. The larger cascode costs 1.3 degrees of phase margin (worst hold state 68.7 degrees). The headroom bench covers the case and prints the gain at VCM plus and minus 0.2 V as dc_gain_swing_hold_hi_db and dc_gain_swing_hold_lo_db.

At the crossing of ff, 1.62 V and 85 C the gain still reaches only 58.6 dB. Both output stacks are within 0.1 V of triode there, so more gain needs more supply headroom than the telescopic stage has.
