# OTA gain over the output swing at the fast corner

At ff, 1.98 V and 85 C, with the OTA input common mode 45 mV above VCM, the DC gain fell to 58.9 dB when one output swung to VCM - 0.2 V, against the 60 dB budget. The NMOS cascode of that output (24/0.8) was left 53 mV above its 118 mV vdsat, so its gm/gds fell from about 80 to 21, and the short input pair (l=0.5, gm/gds near 22) could not make up for it. The cascode was changed to 48/0.6 and the pair to 24/0.6, which gave 61.3 dB at the fast corner but still 58.6 dB at the crossing of ff, 1.62 V and 85 C.

## Headroom of the NMOS stack

The tail node sits one pair Vgs below the input common mode, and the output that swings low sits 0.2 V below VCM. With the input common mode at VCM + 45 mV, the pair and its cascode share

    Vgs(pair) - 0.245 V

whatever the supply, because VCM, the input and the output all move with it. At ff and 85 C the pair's Vgs is about 0.53 V, so the two devices get about 0.29 V, and the tail keeps 0.2 to 0.45 V that it does not need. At the slow corner the pair's Vgs is larger and the tail is the tight one (0.14 V of margin over its vdsat). A wider pair lowers Vgs, which the slow corner's tail could afford but the fast corner's stack cannot, and a pair of 96/0.5 (about the same area as the present one) gave only 54.6 dB at the fast corner. Moving the pair's vds into the cascode, or the other way, changes the gain at the crossing by less than 0.5 dB, because one device's gm/gds falls as the other's rises. Balancing the PMOS stack at the crossing (0.13 V over vdsat on each device in place of 0.17 V on the load and 0.09 V on the cascode) did not raise the gain either (59.9 dB against 60.0 dB), so the NMOS side sets it.

## Present sizes

The input pair is 48/1.1 (its area is set by the offset of OTA Q), so its Vgs and output resistance stay close to those of the 24/0.6 pair. The tail carries 70 uA (see "OTA hold settling at the slow corner"), 35 uA in each half. The NMOS cascode is 96/0.5 in 4 fingers, with a vdsat of 58 mV at tt and 70 mV at the fast corner, and XDN is 0.5/2.5, which sets the pair 0.08 to 0.09 V above its vdsat at every corner. The headroom testbench gives:

| Case | Worst gain over VCM +- 0.2 V | Tail Vds - Vdsat |
|---|---|---|
| slow (ss, 1.62 V, -20 C) | 67.7 dB | 0.14 V |
| tt | 66.2 dB | 0.25 V |
| fast (ff, 1.98 V, 85 C) | 62.6 dB | 0.36 V |
| ff, 1.62 V, 85 C | 60.3 dB | 0.19 V |

The testbench prints the gain at VCM plus and minus 0.2 V as dc_gain_swing_hold_hi_db and dc_gain_swing_hold_lo_db. The crossing meets the gain budget by 0.3 dB, and the NMOS cascode of the low output is then 55 mV above its vdsat, against the 50 mV that the swing budget asks for (75 mV at the fast corner). With the 60 uA tail the crossing gave 60.2 dB and 42 mV, because the pair's Vgs was lower. An 80 uA tail with the same cascodes gave 59.9 dB at the crossing. Any loss of headroom at ff and 85 C, such as an output common mode above VCM, comes straight off that margin.
