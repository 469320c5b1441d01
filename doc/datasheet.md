# Araqsel datasheet

Araqsel is an analog double quadrature sampling (A-DQS) sample-and-hold pair for the low-IF receiver of a SKY130 chip. It samples the complex IF input x = I + jQ at 10 MS/s and multiplies each sample by (-j)^n (SEL = 0) or j^n (SEL = 1). The channel at +f_IF (SEL = 0) or its image at -f_IF (SEL = 1) is moved by fs/4 to baseband, and the other one moves away. The I and Q samples of each period leave through one transmission-gate multiplexer, interleaved at 20 MS/s, toward the pipelined converter that follows.

Both channels sample at the same instant. Each channel takes one input pair per sample, with a sign, so a gain error of a whole channel makes only a self-image (the wanted tone's own mirror), never the image. The I channel is an auto-zeroed flip-around sample-and-hold on one 0.5 pF capacitor per side, and its output is valid in the second half of the same period. The Q channel has two banks of 0.5 pF per side. Bank A takes every Q-pin sample and bank B every I-pin sample. Bank B is connected across OTA Q crossed and read through the crossed multiplexer path, so OTA Q's offset alternates sign from sample to sample and lands at fs/2.

## Block diagram

```
            +------ araqsel_core (drawn, extracted) ----+
 IIP IIN -->| selectors --> I capacitors                 |<--> araqsel_ota (I) --+
 QIP QIN -->| selectors --> Q bank A / bank B            |<--> araqsel_ota (Q) --+--> araqsel_mux --> OUTP OUTN
            +------------------^--------------------------+
                               | phases, both polarities
 CLK RST_N SEL --> araqsel_phase_gen --> araqsel_drivers              IQ FRAME
 TRIM[3:0] --> araqsel_bias --> OTA tails, IBIAS
 VDDA --> araqsel_vcm --> VCM (bottom plates, CMFB, pin)
```

| Block | Content |
|---|---|
| araqsel_core | Selectors, the I capacitors, Q banks A and B and their bottom-plate and auto-zero switches. Drawn in Magic from the kit's device generators, unit MIM capacitors in common centroid with dummies, 176.6 by 100.3 um |
| araqsel_ota | Fully differential telescopic cascode with an LVT NMOS input pair, 70 uA tail and switched-capacitor common-mode feedback. Two instances |
| araqsel_mux | Transmission gates for the I channel, the Q channel straight (bank A) and crossed (bank B) |
| araqsel_drivers | Inverter pairs that give every phase both gate polarities |
| araqsel_bias | PTAT plus CTAT current reference on res_high_po, start-up circuit and a multiplicative 4-bit trim |
| araqsel_vcm | res_high_po divider at 0.55 VDDA with on-chip decoupling |
| araqsel_phase_gen | SystemVerilog on sky130_fd_sc_hd, 34 flops at 160 MHz |

![the drawn core](araqsel_core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD | supply | Analog and digital supplies |
| VSS | ground | Common ground and substrate |
| IIP, IIN, QIP, QIN | input | IF inputs, 0.8 V peak-to-peak differential full scale, common mode at VCM within 50 mV, source impedance up to 1 kOhm per side |
| OUTP, OUTN | output | I then Q sample of each period at 20 MS/s, into a next stage of 0.5 pF per side behind its sampling switch |
| VCM | output | 0.55 VDDA for the driving stage, gate loads only |
| IBIAS | output | 10 uA copy of the trimmed reference, for the production trim |
| CLK | input | 160 MHz, 16 ticks per sample |
| RST_N | input | Asynchronous assert, synchronous release |
| SEL | input | 0 selects the channel at +f_IF, 1 its image. Synchronised and applied at the next frame |
| TRIM[3:0] | input | Bias trim code, static. 8 is mid-range |
| IQ, FRAME | output | IQ is high while the I sample is on OUTP and OUTN. FRAME marks the I slot of sample n mod 4 = 0 |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| CLK frequency | | 160 | | MHz |
| Sample rate | | 10 | | MS/s |
| Input, differential | | | 0.8 | V peak-to-peak |
| Source impedance per side | | | 1 | kOhm |
| Next-stage load per side | | 0.5 | | pF |

## Sampling sequence and timing

Each sample takes 16 CLK ticks of 6.25 ns. A phase written a-b is high from the start of tick a to the start of tick b+1, and every phase leaves the generator from a flop on the rising CLK edge. The fall of az_i at the start of tick 5 is the sampling instant of both channels.

| n mod 4 | I out, SEL 0 | Q out, SEL 0 | I out, SEL 1 | Q out, SEL 1 | Q bank |
|---|---|---|---|---|---|
| 0 | +I | +Q | +I | +Q | A |
| 1 | +Q | -I | -Q | +I | B |
| 2 | -I | -Q | -I | -Q | A |
| 3 | -Q | +I | +Q | -I | B |

| Phase | Ticks | Action |
|---|---|---|
| az_i | 0-4 | I auto-zero, its fall samples both channels |
| trk_i | 0-5 | Selected input pair to the I capacitors |
| hld_i | 7-14 | I capacitors across OTA I |
| bp of the tracking bank | 7 (n-1) to 4 (n) | Bottom plates to VCM |
| trk of the tracking bank | 7 (n-1) to 5 (n) | Selected input pair to the bank |
| hld of the holding bank | 7 (n) to 5 (n+1) | Bank across OTA Q |
| mux_i | 7-12 | I to the output. The next stage samples it at the start of tick 12 |
| mux_q | 15 (n) to 4 (n+1) | Q to the output. The next stage samples it at the start of tick 4 |
| cm1, cm2 | 0-5, 7-14 | Common-mode feedback refresh |
| IQ | 7-14 | High while the I sample is on the output |
| FRAME | 7-14 of n mod 4 = 0 | Marks the I slot of the first sample of a frame |

Each OTA's outputs are shorted while it has no feedback (OTA I in ticks 5, 6 and 15, OTA Q in tick 6), so each hold starts from the common mode.

## Reset and channel selection

RST_N low puts the phase generator in its reset state at once: every selector and multiplexer switch is open, OTA I is in auto-zero, bank A holds across OTA Q and the common-mode capacitors are preset. The third rising CLK edge after RST_N rises starts tick 0 of sample 1.

SEL passes two flops. A frame takes the SEL level sampled at the CLK edge two ticks before its tick 0, so a change of SEL takes effect at the next frame and no frame mixes both directions.

After reset is released, VCM and the OTAs' output common modes need about 2 us at the typical corner to come within 1 mV of their final values. The testbenches read their records from 1.33 us (dqs) and 0.43 us (mismatch and agreement) after release. This is listed as open in `signoff/pending` (vcm_reset_state).

## Bias trim

The trim is multiplicative: the output mirror carries 24 + code units, so IBIAS is proportional to 24 + TRIM. At production test, IBIAS is read once at 27 C and 1.8 V with TRIM = 8, into 0.9 V. The code is then

    code = round(32 x 10 uA / IBIAS - 24), clamped to 0 to 15

which `araqsel/trim.py` computes (`pick_code`). One step is 1/(24 + code) of the current, about 3 % at mid-range.

## Characteristics

Every figure comes from `.ci/run` on a clean clone at revision fee6291 (tt at 1.8 V and 27 C, slow ss at 1.62 V and -20 C, fast ff at 1.98 V and 85 C). The sampling core is its extraction in every transient, the other blocks are schematic, and the phase generator is its RTL in d_cosim except in the macro bench. Minimum and maximum are over the corners (or the mismatch samples), and typical is tt with nominal devices.

| Parameter | Source | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|---|
| Image rejection, SEL 0 and 1, 937.5 kHz, 0.8 V peak-to-peak | extracted core | 73.9 (fast, SEL 1) | 76.6 and 74.4 | 78.1 (slow, SEL 0) | dB |
| THD of the I channel, 32-sample record | extracted core | -90.9 | -90.7 and -88.7 | -79.8 | dBc |
| THD of the Q channel, 32-sample record | extracted core | -91.3 | -91.3 and -89.8 | -87.5 | dBc |
| Conversion gain to the pins | extracted core | -0.029 | -0.021 | -0.018 | dB |
| Self-image, SEL 0 and 1 | extracted core | -59.1 | -53.6 and -55.3 | -51.8 | dBc |
| Power from both supplies (VDDA, VDDD) | extracted core, kit-cell phase generator | | 519.6 (390.4, 129.3) | | uW |
| I channel offset, mean +- 3 sigma of 30 samples | extracted core | -0.12 | 0.003 | 0.13 | mV |
| Q channel offset, worse bank, mean +- 3 sigma of 30 samples | extracted core | -4.85 | -0.09 | 4.66 | mV |
| Model image rejection, worse SEL, 30 samples, with the noise estimate | model fitted per sample | 76.1 | 79.6 (mean) | 81.5 | dB |
| Model minus transistor image rejection, 3 samples, 1 kOhm and 100 Ohm sources | model and extracted core | -0.20 | | 0.03 | dB |
| Image leak in those records (transistors, model) | extracted core, model | 775 and 784 | | 796 and 793 | uV |
| Noise per channel, I and Q (estimate) | .noise of the OTA and kT/C, `make noise` | 149 and 161 (slow) | 173 and 186 | 202 and 218 (fast) | uV rms |
| IBIAS after the 27 C trim, 27 points | schematic bias block | 9.86 | 10.07 (mean) | 10.18 | uA |
| Bias error after the trim | schematic bias block | -1.39 | | 1.83 | % |
| Bias start-up from a 1 us supply ramp | schematic bias block | 3.52 | 3.95 | 3.95 | us |
| OTA phase margin in hold, I and Q | extracted core | 66.6 | 69.9 and 66.7 | 70.1 | degrees |
| OTA phase margin in auto-zero | extracted core | 73.3 | 75.2 | 77.0 | degrees |
| Common-mode loop phase margin, I and Q | extracted core | 83.1 | 83.4 and 83.1 | 83.9 | degrees |
| Phase generator setup and hold slack, slow and fast, 5 % derate | flow, routed | hold 0.102 | | setup 4.625 | ns |

The noise figures are the model's estimate from `records/noise.txt`, not a transient result. The dqs records carry no noise, so image rejection and THD are noise-free.

![dqs spectra at the typical corner](dqs_spectra.png)

![image rejection at each corner](image_rejection_corners.png)

![model image rejection over the 30 mismatch samples](model_image_rejection_samples.png)

![IBIAS against temperature after the trim](ibias_temperature.png)

## Not run and open

- The noise figures are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise comes from a .noise analysis of each OTA in hold with the next stage as load (`make noise`), plus the sampled kT/C, and is used only by the model.
- No transient holds the input tone's source common mode away from VCM except `make dr6` (slow corner, VCM plus and minus 50 mV), and the corner crossings ran only in `make crossings` and `make crossings-dqs`, both on earlier revisions with the same circuits.
- The path-fit frames start 0.43 us after reset, while VCM is still 66 mV above its final value at tt, and the dqs records start at 1.33 us. After reset, VCM and the OTA common modes need about 2 us to settle (`signoff/pending`, vcm_reset_state).
- In the 30 mismatch samples each Q bank's 3-sigma offset is above the plan's 4 mV bank budget, while the 6 mV row is met (`signoff/pending`, offset_q_bank_budget).
- The flow times the phase generator with the kit's -40 C views at 1.60 V and 1.95 V, because the kit has no views at -20 C, 85 C or 1.98 V, and with one nominal RC extraction at both corners.
- The CPU time of the sign-off on the machine of the last run is over the 150 CPU-minutes that the design review set (`signoff/pending`, cpu_budget).
