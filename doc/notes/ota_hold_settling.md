# OTA hold settling at the slow corner

The settling testbench runs the whole analog part with the phase generator's RTL in d_cosim and SEL at 1, so that the next stage still holds the opposite full scale when each slot opens. It applies a 0.76 V differential step, reads OUTP - OUTN 1 ns before the next stage samples, and compares the reading with the output at the end of a 40-tick pause in which the clock is stopped. The budget is 0.05 % at the sampling tick, 5 ticks after the hold starts.

| Figure | Meaning |
|---|---|
| settle_i_pct, settle_q_pct | error of the I and Q slot at its sampling tick, against the settled output |
| step_i_v, step_q_v | step that each slot makes on the next stage |
| ota_i_tick7_mv, ota_q_tick7_mv | output of each OTA as the I hold starts |

The testbench takes its step in the 19th period after reset, so VCM has recovered from the reset state (see "VCM pulled up during reset"). It leaves TRIM at code 8 at every corner.

## Cause

After the OTA was sized for the Q offset (see "OTA offset in the Q channel"), the testbench gave settle_i_pct = -0.067 and settle_q_pct = -0.050 at the slow corner. The waveforms of OTA I in that run show four contributions:

- At code 8 the reference gives 9.2 uA at the slow corner, so the input pair carried 53 uA instead of 60 uA. A part trimmed at 27 C stays within a few percent of 10 uA, so the testbench is the harder case.
- The OTA output starts the hold near -0.09 V, after the multiplexer has shared charge with the next stage. The pair then stays fully switched for about 6 ns, and each output moves at 18 to 20 V/us, which means the OTA drives about 1.4 pF per side (next stage, multiplexer, feedback branch, CMFB capacitors and its own drains).
- The linear part decays with a time constant of 3.2 ns. The feedback factor of 0.65 sets it, and it takes the rest of the window.
- VCN, the NMOS cascode gate, is tied to the tail through XDN at 1.2 uA and carries the gates of both cascodes. At hold start the input common mode rises by 35 to 55 mV and the tail node by 80 to 100 mV. VCN is kicked by the step and then takes tens of nanoseconds to recover, which squeezes the pair's Vds during the linear part. In a diagnostic copy of the 70 uA circuit with fingered cascodes, holding VCN with an ideal source took the error at the sampling tick from 0.019 % to 0.009 % at tt.

The common-mode feedback was not found to limit. In the same 70 uA circuit at tt the output common mode drifts by 1.5 mV during the pause, and the differential output moves by 15 uV (0.004 %) from 10 ns after the sampling tick to the end of the pause.

## Fix

- The tail carries 70 uA in 14 fixed and 14 CMFB units of 2.5 uA. The loads are 140/2 in 14 fingers of the XBL unit and the PMOS cascodes 46.62/0.5 in 14 fingers of the XBK unit, so each load branch carries 35 uA at the old current density. The bias block is unchanged, because the tail only mirrors more units of the same 10 uA input.
- XCV, a 0.5 pF MIM capacitor from VCN to the tail (bottom plate on the tail), carries the tail's step onto VCN, so the pair's Vds holds through the hold start.
- The NMOS cascodes are drawn in 4 fingers with shared drains, which halves their drain junction on each output.

Each change was tried alone in the settling testbench at the slow corner:

| OTA | settle_i_pct | settle_q_pct |
|---|---|---|
| 60 uA tail (before) | -0.067 | -0.050 |
| 70 uA | -0.028 | -0.022 |
| 70 uA, fingered NMOS cascodes | -0.026 | -0.020 |
| 70 uA, fingered NMOS cascodes, 0.5 pF from VCN to the tail | -0.017 | -0.016 |
| 60 uA, fingered NMOS cascodes, 1 pF from VCN to the tail | -0.051 | -0.042 |
| 65 uA, fingered NMOS cascodes, 1 pF from VCN to the tail | -0.027 | -0.024 |
| 80 uA | -0.017 | -0.014 |

The error falls by about half for every 5 uA of tail current, because a larger tail shortens the slewing and raises the pair's gm. An 80 uA tail settles about as well as 70 uA with the VCN capacitor, and its gain at ff, 1.62 V and 85 C falls to 59.9 dB, under the 60 dB budget. At 70 uA that crossing gives 60.3 dB.

## Present figures

`signoff sim signoff/araqsel.toml settling --corner CORNER -j 1`:

| Corner | settle_i_pct | settle_q_pct |
|---|---|---|
| slow | -0.0167 | -0.0162 |
| tt | -0.0104 | -0.0100 |
| fast | -0.0092 | -0.0093 |

The loaded unity-gain frequency of the hold loops rises from 46 MHz to 51 MHz. Both OTAs draw 272 uW at the typical corner in the headroom testbench, against 236 uW with the 60 uA tail. That testbench feeds each OTA its 10 uA reference from an ideal source, and with those two inputs the figure is 308 uW. The stability testbench gives at least 66.6 degrees in hold (Q channel, slow corner), 73.3 degrees in auto-zero and 83.1 degrees on the common-mode loops. The offset and headroom figures are in "OTA offset in the Q channel" and "OTA gain over the output swing at the fast corner".
