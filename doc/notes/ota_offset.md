# OTA offset in the Q channel

The Q channel chops the offset of OTA Q to fs/2. Bank A holds straight across the OTA and bank B crossed, so a bank A sample carries the OTA's input-referred offset with one sign and a bank B sample with the other. The input node of the OTA keeps its charge from one hold to the next, so the offset reaches the output without the 1/β gain of a plain flip-around stage: the output offset of each bank is the input-referred offset of the OTA. The offset of each bank must stay within 4 mV at 3 sigma, so OTA Q needs an output sigma of 1.3 mV or less.

## Cause

The first circuit gave the fs/2 part of the Q offset a sigma of 2.25 mV in the 30-sample mismatch run at the typical corner, so each bank reached about 6.8 mV at 3 sigma. The kit's mismatch models move only the threshold of each device, with a sigma of A_VT/sqrt(WL) (A_VT of 5.456 mV um for nfet_01v8_lvt and 5.856 mV um for pfet_01v8). The ota_offset testbench moves each device's threshold by 1 mV in the hold configuration of OTA Q and multiplies the output shift by that sigma. Its table for the first circuit (typical corner, each device alone):

| Device | Size | Share of the output sigma |
|---|---|---|
| XIP, XIN (input pair) | 24/0.6 | 1.43 mV each |
| XLP, XLN (PMOS loads) | 60/1 | 0.54 mV each |
| XCP, XCN (NMOS cascodes) | 48/0.6 | 0.03 mV each |
| XKP, XKN (PMOS cascodes) | 40/0.5 | 0.01 mV each |
| tail, mirrors and cascode bias | | below 1 uV |

The sum is 2.16 mV, which agrees with the 2.25 mV of the 30-sample run. The input pair carries 88 % of the variance and the loads the rest. The bias devices feed both halves alike and add nothing differential.

## Fix

The input pair is 48/1.1 (53 um2). The loads are 140/2 (280 um2), in 14 fingers of 10/2 that carry 35 uA together. They were 120/2 at 30 uA until the tail was raised to 70 uA for the hold settling (see "OTA hold settling at the slow corner"). The load's gm stays near 0.7 of the pair's, so its share falls with its area. The load bias copy XBL and the NMOS cascode bias source XSN take the load's length, so that their currents keep the load's density. The testbench now gives:

| Corner | Pair, each | Load, each | Output sigma |
|---|---|---|---|
| tt | 0.75 mV | 0.25 mV | 1.12 mV |
| slow | 0.75 mV | 0.26 mV | 1.12 mV |
| fast | 0.75 mV | 0.25 mV | 1.12 mV |

The 30-sample mismatch run at the typical corner (`signoff sim signoff/araqsel.toml mismatch --corner tt -j 2`) gives the fs/2 part of the Q offset a sigma of 1.08 mV (-2.38 to 2.63 mV) and the DC part 0.12 mV. Bank A (DC plus fs/2 part) has a mean of -0.24 mV and a sigma of 1.10 mV, so -3.54 to 3.05 mV at 3 sigma, and bank B (DC minus fs/2 part) has a mean of 0.22 mV and a sigma of 1.08 mV, so -3.02 to 3.47 mV. The I channel gives -0.11 to 0.11 mV. These figures are computed from the two offset_q_mv lines that the post prints for each sample. signoff did not judge the offset_q row in that run, because its 3-sigma statistic takes one value a sample.

That run had the schematic core. With the extracted core, the 30 samples of the sign-off (`make dr4` at revision 4b0c6e8) give the fs/2 part a sigma of 1.52 mV and the DC part 0.10 mV, so bank A reaches -4.77 to 4.39 mV and bank B -4.35 to 4.77 mV at 3 sigma: over the 4 mV budget of each bank, while the row, which takes the worse bank of each sample, reads -4.59 to 4.90 mV against 6 mV. The same 30 seeds with the schematic core (`signoff sim signoff/araqsel.toml mismatch --corner tt --schematic`, not recorded) gave 1.07 mV: the extraction renumbers the core's devices, so every device draws anew, and the two runs are different samples of the same spread.

Two runs say how much of this is the draw. One copy of the mismatch deck, run once with a 1 mV threshold shift on XIP of OTA Q and no mismatch (not kept), moved each bank by 1.076 mV with the extracted core and by 1.009 mV with the schematic core, so the extraction raises the gain from OTA Q's offset to the output by 7 %. `make ota-offset-spread` runs the ota_offset testbench over 100 fixed-seed samples at tt and gives OTA Q an output sigma of 1.05 mV (`records/ota_offset_spread.txt`), within the 1.3 mV budget, which puts each bank's 3 sigma near 3.4 mV with the 7 %. The sign-off's 30 samples draw high against that. Holding 4 mV in that draw would need the fs/2 part about 17 % lower (a bank sigma of 1.27 mV with its mean), so an input pair and loads of about 1.45 times the area, whose gate capacitance would lower the hold feedback factor from about 0.65 to 0.57. By that estimate the slow-corner hold settling error, -0.017 % now, would reach about the 0.05 % budget at 70 uA, so the resize would also need more tail current. It was not tried, and the item is listed in signoff/pending.

The larger pair has about 255 fF of gate capacitance against 69 fF before, so the feedback factor of the hold falls from about 0.85 to about 0.65. With the 60 uA tail the loaded unity-gain frequency of the hold loops fell from 68 MHz to 46 MHz at every corner, and the 0.76 V step no longer settled within 0.05 % at the slow corner. The 70 uA tail brings the loaded unity-gain frequency back to 50 to 52 MHz. The phase margin fell by 2 to 4 degrees in hold and by 9 degrees in auto-zero (83.0 to 74.4 degrees at tt), because the wider NMOS cascodes and the larger pair load the cascode source nodes. The worst is now 66.6 degrees, in the Q hold with the multiplexer open at the slow corner.

Both OTAs still use one subcircuit, so OTA I carries the same larger pair. Its offset is auto-zeroed.

## Testbench

ota_offset prints output_offset_mv (the offset of the sample at hand, zero without mismatch), offset_share_DEVICE_mv for every transistor of OTA Q except its switches, and output_offset_sigma_mv. It also prints the gate capacitance and gm of one input device (pair_gate_ff, pair_gm_us) and the gm of one load (load_gm_us). Charge injection of the switches is not in this table, but the mismatch testbench includes it.
