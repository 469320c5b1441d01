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
| araqsel_vcm | res_high_po divider at 0.55 VDDA, 10 kOhm source with 7.2 pF of on-chip decoupling |
| araqsel_phase_gen | SystemVerilog on sky130_fd_sc_hd, 41 flops at 160 MHz |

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
| VDDA - VDDD | | 0 | 27 | mV |
| Temperature | -20 | 27 | 85 | C |
| CLK frequency | | 160 | | MHz |
| Sample rate | | 10 | | MS/s |
| Input, differential | | | 0.8 | V peak-to-peak |
| Source impedance per side | | | 1 | kOhm |
| Next-stage load per side | | 0.5 | | pF |

The switch drivers run from VDDA and take their inputs from the phase generator on VDDD, so a VDDD below VDDA leaves each first-stage PMOS whose input is high partly on. At the fast corner the drivers' extra static current reaches 1 uA at VDDA - VDDD = 27 mV and 180 uA with VDDA at 1.98 V and VDDD at 1.62 V. At the typical corner it is 2.3 uA with VDDD 360 mV below VDDA. VDDD must therefore come from the same supply as VDDA, or stay within 27 mV below it. These figures are from `make drivers-supply` (`records/drivers_supply.txt`), which sweeps VDDD below VDDA only.

## Sampling sequence and timing

Each sample takes 16 CLK ticks of 6.25 ns. A phase written a-b is high from the start of tick a to the start of tick b+1, and every phase leaves the generator from a flop on the rising CLK edge. The fall of az_i at the start of tick 5 is the sampling instant of both channels. Two phases whose order matters never change on the same edge, because the kit's set and reset flops differ by up to 235 ps through the drivers at the slow corner: each selector closes a tick after the switch that holds its capacitors' other plate, and OTA I's output short closes a tick after the sampling edge.

| n mod 4 | I out, SEL 0 | Q out, SEL 0 | I out, SEL 1 | Q out, SEL 1 | Q bank |
|---|---|---|---|---|---|
| 0 | +I | +Q | +I | +Q | A |
| 1 | +Q | -I | -Q | +I | B |
| 2 | -I | -Q | -I | -Q | A |
| 3 | -Q | +I | +Q | -I | B |

| Phase | Ticks | Action |
|---|---|---|
| az_i | 0-4 | I auto-zero, its fall samples both channels |
| trk_i | 1-5 | Selected input pair to the I capacitors |
| hld_i | 7-14 | I capacitors across OTA I |
| bp of the tracking bank | 7 (n-1) to 4 (n) | Bottom plates to VCM |
| trk of the tracking bank | 8 (n-1) to 5 (n) | Selected input pair to the bank |
| hld of the holding bank | 7 (n) to 5 (n+1) | Bank across OTA Q |
| mux_i | 7-12 | I to the output. The next stage samples it at the start of tick 12 |
| mux_q | 15 (n) to 4 (n+1) | Q to the output. The next stage samples it at the start of tick 4 |
| sh_i, sh_q | 6 and 15, 6 | Each OTA's outputs shorted while it has no feedback |
| cm1, cm2 | 0-5, 7-14 | Common-mode feedback refresh |
| IQ | 7-14 | High while the I sample is on the output |
| FRAME | 7-14 of n mod 4 = 0 | Marks the I slot of the first sample of a frame |

OTA I has no feedback from the sampling edge to the start of its hold (ticks 5 and 6) and in tick 15, and OTA Q in tick 6. The shorts bring each hold's start to the common mode. OTA I stays open in tick 5, so that its short can never close while az_i still holds the sampled charge.

## Reset and channel selection

RST_N low puts the phase generator in its reset state at once. Every selector and multiplexer switch is open, OTA I is in auto-zero, both banks are across OTA Q with their bottom plates at VCM, OTA Q's outputs are shorted and only cm1 is high. No plate of either channel floats, and nothing loads VCM. The release is synchronised on CLK by two flops, and 64 ticks (0.4 us) of common-mode refresh follow, with every selector and multiplexer switch still open and cm1 and cm2 alternating four times a period. Bank A leaves OTA Q in the last refresh tick. The 66th rising CLK edge after RST_N rises starts tick 0 of sample 0, so the first frame is whole, and IQ and FRAME stay low until then.

The refresh cannot run while RST_N is low: a counter that every flop of the reset holds could only start unknown. After release, VCM and both OTA output common modes come within 1 mV of their final levels as below, from an operating point with every phase low (`make reset`, `records/reset.txt`). The common modes settle last, because the refresh state and the running sequence hold them about 10 mV apart and the running loop removes about a third of that in each period.

| Time after RST_N release | tt | slow | fast |
|---|---|---|---|
| VCM within 1 mV | 0.89 us | 0.99 us | 0.79 us |
| OTA I and OTA Q output common modes within 1 mV | 1.29 us | 1.49 us | 1.29 us |

![VCM and both output common modes after reset release](reset_settling.png)

Every record of the testbenches starts after these times at the corners that the bench runs. After RST_N release, the dqs record starts at 1.58 us, the core frames at 1.51 us, and the path-fit frames of the mismatch and agreement benches (typical corner only) at 1.31 us.

SEL passes two flops. A frame takes the SEL level sampled at the CLK edge two ticks before its tick 0, so a change of SEL takes effect at the next frame and no frame mixes both directions.

## Bias trim

The trim is multiplicative: the output mirror carries 24 + code units, so IBIAS is proportional to 24 + TRIM. At production test, IBIAS is read once at 27 C and 1.8 V with TRIM = 8, into 0.9 V. The code is then

    code = round(32 x 10 uA / IBIAS - 24), clamped to 0 to 15

which `araqsel/trim.py` computes (`pick_code`). One step is 1/(24 + code) of the current, about 3 % at mid-range.

## Characteristics

Every figure comes from the whole `.ci/run` that `make dr4` ran on a clean clone at revision 2834ae4 (`records/dr4.txt`), with tt at 1.8 V and 27 C, slow ss at 1.62 V and -20 C, and fast ff at 1.98 V and 85 C, unless its source names another run. The sampling core is its extraction in every transient, the other blocks are schematic, and the phase generator is its RTL in d_cosim except in the macro bench. Minimum and maximum are over the corners (or the mismatch samples), and typical is tt with nominal devices.

| Parameter | Source | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|---|
| Image rejection, SEL 0 and 1, 937.5 kHz, 0.8 V peak-to-peak | extracted core | 73.7 (fast, SEL 1) | 75.8 and 74.05 | 77.8 (slow, SEL 0) | dB |
| THD of the I channel, 32-sample record | extracted core | -91.2 | -91.2 and -87.0 | -80.0 | dBc |
| THD of the Q channel, 32-sample record | extracted core | -93.4 | -91.8 and -93.4 | -85.1 | dBc |
| Conversion gain to the pins | extracted core | -0.029 | -0.021 | -0.018 | dB |
| Self-image, SEL 0 and 1 | extracted core | -59.2 | -53.6 and -55.3 | -51.9 | dBc |
| Power from both supplies (VDDA, VDDD) | extracted core, kit-cell phase generator without cell junction or wiring capacitance, so VDDD is understated | | 583.5 (431.9, 151.7) | | uW |
| I channel offset, mean +- 3 sigma of 30 samples | extracted core | -0.12 | -0.007 | 0.11 | mV |
| Q channel offset, worse bank, mean +- 3 sigma of 30 samples | extracted core | -2.97 | 0.32 | 3.61 | mV |
| Model image rejection, worse SEL, 30 samples, with the noise estimate | model fitted per sample | 78.1 | 79.3 (mean) | 80.6 | dB |
| Model minus transistor image rejection, 3 samples, 1 kOhm and 100 Ohm sources | model and extracted core | -0.03 | | 0.26 | dB |
| Image leak in those records (transistors, model) | extracted core, model | 803 and 789 | | 814 and 805 | uV |
| Noise per channel, I and Q (estimate) | .noise of the OTA and kT/C, `make noise` at an earlier revision | 149 and 161 (slow) | 173 and 186 | 202 and 218 (fast) | uV rms |
| Bias error after the trim, 27 points | schematic bias block | -1.39 | | 1.83 | % |
| Bias start-up from a 1 us supply ramp | schematic bias block | 3.52 | 3.95 | 3.95 | us |
| OTA phase margin in hold, I and Q | extracted core | 66.6 | 69.9 and 66.7 | 70.1 | degrees |
| OTA phase margin in auto-zero | extracted core | 73.3 | 75.2 | 77.0 | degrees |
| Common-mode loop phase margin, I and Q | extracted core | 83.1 | 83.4 and 83.1 | 83.9 | degrees |

The phase generator's routed netlist is timed by the flow bench with a 5 % derate, at the kit's -40 C views (ss at 1.60 V for the slow corner, ff at 1.95 V for the fast one):

| Slack | Slow corner | Fast corner |
|---|---|---|
| Setup | 0.477 ns | 4.553 ns |
| Hold, removal included | 0.609 ns | 0.141 ns |

The noise figures are the model's estimate from `records/noise.txt`, not a transient result. The dqs records carry no noise, so image rejection and THD are noise-free.

![dqs spectra at the typical corner](dqs_spectra.png)

![image rejection at each corner](image_rejection_corners.png)

![model image rejection over the 30 mismatch samples](model_image_rejection_samples.png)

![IBIAS against temperature after the trim](ibias_temperature.png)

## Not run and open

- The noise figures are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise comes from a .noise analysis of each OTA in hold with the next stage as load (`make noise`), plus the sampled kT/C, and is used only by the model. `make noise` last ran before the VCM divider and the phase sequence changed.
- No transient holds the input tone's source common mode away from VCM except `make dr6` (slow corner, VCM plus and minus 50 mV), and the corner crossings ran only in `make crossings` and `make crossings-dqs`. All three ran before the edge order, the reset refresh and the stiffer VCM divider.
- The flow times the phase generator with the kit's -40 C views at 1.60 V and 1.95 V, because the kit has no views at -20 C, 85 C or 1.98 V, and with one nominal RC extraction at both corners.
- The phase generator's power comes from the kit's cell netlists, which carry no junction areas or wiring, so the VDDD figure is a lower bound.
- The drawn core's DRC runs without the kit's antenna and density rules.
- The whole sign-off takes 169.4 CPU-minutes and 30 min 20 s on 8 cores, over the 150 CPU-minutes and 30 minutes that the design review set (`signoff/pending`, cpu_budget).
