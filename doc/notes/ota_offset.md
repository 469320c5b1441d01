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

The input pair is 48/1.1 (53 um2) and the loads are 120/2 (240 um2). The load's gm stays near 0.7 of the pair's, so its share falls with its area. The load bias copy XBL and the NMOS cascode bias source XSN take the load's length, so that their currents keep the load's density. The testbench now gives:

| Corner | Pair, each | Load, each | Output sigma |
|---|---|---|---|
| tt | 0.75 mV | 0.26 mV | 1.13 mV |
| slow | 0.75 mV | 0.27 mV | 1.13 mV |
| fast | 0.75 mV | 0.26 mV | 1.13 mV |

The 30-sample mismatch run at the typical corner gives the fs/2 part of the Q offset a sigma of 1.18 mV (-2.03 to 2.24 mV) and the DC part 0.09 mV. Taken sample by sample, bank A (DC plus fs/2 part) has a mean of -0.02 mV and a sigma of 1.20 mV, so -3.61 to 3.57 mV at 3 sigma, and bank B (DC minus fs/2 part) has a mean of 0.04 mV and a sigma of 1.17 mV, so -3.48 to 3.55 mV.

The larger pair has 255 fF of gate capacitance against 69 fF before, so the feedback factor of the hold falls from about 0.85 to about 0.65, and the loaded unity-gain frequency of the hold loops falls from 68 MHz to 46 MHz at every corner. The phase margin falls by 2 to 4 degrees in hold and by 9 degrees in auto-zero (83.0 to 74.4 degrees at tt), because the wider NMOS cascodes and the larger pair load the cascode source nodes. The worst is 66.4 degrees, in the Q hold with the multiplexer open at the slow corner. Settling is governed mostly by slewing, so the step still settles in time. The ota_settling testbench (next stage preset to the opposite full scale, 0.76 V step) gives:

| Corner | I slot, within 0.05 % after | I slot error at the sampling tick | Q slot, within 0.05 % after |
|---|---|---|---|
| slow | 29.0 ns (24.3 ns before) | -0.026 % | 26.4 ns (22.5 ns before) |
| tt | 26.5 ns | -0.014 % | 24.2 ns |
| fast | 24.6 ns | -0.014 % | 21.9 ns |

The sampling tick is 31.25 ns after the hold starts. Both OTAs still use one subcircuit, so OTA I carries the same larger pair. Its offset is auto-zeroed and its I slot is the slower of the two slots.

The OTA current is unchanged (60 uA tail), and both OTAs draw 236 uW at the typical corner in the headroom testbench.

## Testbenches

ota_offset prints output_offset_mv (the offset of the sample at hand, zero without mismatch), offset_share_DEVICE_mv for every transistor of OTA Q except its switches, and output_offset_sigma_mv. Charge injection of the switches is not in this table, but the mismatch testbench includes it.

ota_settling runs one sample from an operating point with every node tied through a switch, then stretches the I and Q windows to 16 ticks and reads each window's final value at its end. It prints settling_error_i_pct and settling_error_q_pct at the sampling tick (5 ticks in), settling_time_i_ns and settling_time_q_ns, and the OTA outputs as the hold starts (hold_start_i_mv, hold_start_q_mv). The common-mode feedback starts from its reset state, so the common-mode error that it builds up over many periods is not in this run.
