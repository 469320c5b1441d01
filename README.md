# Araqsel

Araqsel is an analog double quadrature sampling (A-DQS) sample-and-hold pair for the low-IF receiver of a SKY130 chip. It samples the complex IF input I + jQ at 10 MS/s and rotates each sample by (-j)^n or j^n, so the channel at +f_IF (SEL = 0) or its image at -f_IF (SEL = 1) lands at baseband while the other moves away. The I and Q samples leave through one transmission-gate multiplexer, interleaved at 20 MS/s, toward the pipelined converter that follows.

The I channel is an auto-zeroed flip-around sample-and-hold with half a period of delay. The Q channel has two capacitor banks that take turns, one tracking while the other holds, and the holding bank is connected across its OTA straight or crossed, so the OTA offset of the Q channel moves to fs/2. Both channels sample at the same instant, the fall of the I auto-zero phase. Each channel has a fully differential telescopic OTA with switched-capacitor common-mode feedback. A PTAT plus CTAT current reference with a 4-bit trim biases both OTAs, and a resistor divider sets VCM at 0.55 VDDA. A SystemVerilog phase generator, synthesised onto sky130_fd_sc_hd, makes every phase from a 160 MHz clock.

The sampling core (selectors, the I capacitors and Q banks A and B, and their switches) is drawn in Magic from the kit's own device generators: unit MIM capacitors in common centroid with a ring of dummies, bank A and bank B sharing a centroid on each side, switches mirrored per side, and grounded metal4 shields between the capacitor banks' OTA-side plates. Its extraction (capacitance only) replaces the schematic core in every bench. The other analog blocks are schematic netlists with their junction areas and estimated wire loads. The phase generator's kit cells are simulated from the kit's cell netlists, which carry neither, so its VDDD power is understated.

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

![the drawn core](doc/araqsel_core_layout.png)

## Timing

A sample takes 16 CLK ticks of 6.25 ns, and a phase written a-b is high from the start of tick a to the start of tick b+1. Every phase leaves the phase generator from a flop on the rising CLK edge. Two phases whose order matters never change on the same edge, because the kit's set and reset flops differ by up to 235 ps through the drivers at the slow corner.

| Phase | Ticks | Action |
|---|---|---|
| az_i | 0-4 | I auto-zero. Its fall samples both channels |
| trk_i | 1-5 | Selected input pair to the I capacitors, a tick after az_i |
| hld_i | 7-14 | I capacitors across OTA I |
| bp of the tracking bank | 7 (n-1) to 4 (n) | Bottom plates to VCM, falls with az_i |
| trk of the tracking bank | 8 (n-1) to 5 (n) | Selected input pair to the bank, a tick after its bottom plates |
| hld of the holding bank | 7 (n) to 5 (n+1) | Bank across OTA Q |
| sh_i, sh_q | 6 and 15, 6 | OTA outputs shorted while the OTA has no feedback |
| mux_i | 7-12 | I to the pins. The next stage samples it at the start of tick 12 |
| mux_q | 15 (n) to 4 (n+1) | Q to the pins, crossed for bank B. The next stage samples it at the start of tick 4 |
| cm1, cm2 | 0-5, 7-14 | Common-mode feedback refresh |
| IQ, FRAME | 7-14 | The I slot on the pins, and the I slot of n mod 4 = 0 |

RST_N low opens every selector and multiplexer switch at once, puts OTA I in auto-zero and both banks across OTA Q with their bottom plates at VCM, and leaves only cm1 high. After release (two synchroniser edges), 64 ticks of common-mode refresh with cm1 and cm2 alternating four times a period precede tick 0 of sample 0, so the first frame is whole. VCM and both OTA output common modes then come within 1 mV of their final levels 1.29, 1.49 and 1.29 us after release at tt, slow and fast, from an operating point with every phase low (`make reset`, `records/reset.txt`, note: VCM pulled up during reset), and every testbench starts its records after that.

![VCM and both output common modes after reset release](doc/reset_settling.png)

## Results

The figures below come from the whole `.ci/run` that `make dr4` ran on a clean clone at revision 2834ae4 on 2026-12-24 (`records/dr4.txt`), whose `signoff run signoff/araqsel.toml` passed all 23 rows and `signoff run signoff/araqsel_core.toml` its DRC, LVS and core row, both ending in SIGNOFF PASS. In every bench that holds the sampling core, the core is its extraction from the drawn layout and the other blocks are schematic (the bias and start-up benches hold the bias block alone). The phase generator is its RTL in d_cosim, except in the macro bench, which simulates its kit cells. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors). Each dqs figure is read from OUTP - OUTN at the macro's pins 1 ns before the next stage's clock falls, with the next stage connected as the load.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Image rejection, SEL 0 and 1 (extracted core) | 38 dB or more, 45 dB goal at tt | 75.8 and 74.05 dB | 77.8 and 75.2 dB | 76.5 and 73.7 dB |
| THD of the I channel, worse SEL (extracted core) | -55 dBc or less | -87.0 dBc | -82.1 dBc | -80.0 dBc |
| THD of the Q channel, worse SEL (extracted core) | -55 dBc or less | -91.8 dBc | -85.1 dBc | -90.4 dBc |
| Power from both supplies, kit-cell phase generator (extracted core) | 1000 uW or less | 583.5 uW (VDDD from cell netlists without junction or wiring capacitance, so low) | | |
| Offset of the I channel, mean +- 3 sigma of 30 samples (extracted core) | within 6 mV | -0.12 to 0.11 mV | | |
| Offset of the Q channel, worse bank, mean +- 3 sigma of 30 samples (extracted core) | within 6 mV | -2.97 to 3.61 mV | | |
| Model image rejection, worst of 30 samples, worse SEL (model fitted per sample) | 38 dB or more | 78.1 dB | | |
| Model minus transistor image rejection, 3 samples (model and extracted core) | within 3 dB | -0.03 to 0.26 dB | | |
| Bias error after the 27 C trim, worst of 9 points (schematic bias block alone) | within 5 % | 1.77 % | 1.83 % | -1.39 % |
| Bias start-up from the start of a 1 us ramp (schematic bias block alone) | 10 us or less | 3.95 us | 3.52 us | 3.89 us |
| OTA phase margin in hold, I and Q (extracted core) | 60 degrees or more | 69.9 and 66.7 | 69.7 and 66.6 | 70.1 and 66.7 |
| OTA phase margin in auto-zero (extracted core) | 60 degrees or more | 75.2 | 77.0 | 73.3 |
| Common-mode loop phase margin, I and Q (extracted core) | 60 degrees or more | 83.4 and 83.1 | 83.5 and 83.2 | 83.9 and 83.5 |
| Phase generator: self-checking bench failures, unknown outputs after reset | 0 | 0 and 0 | | |
| Phase generator flow: routing violations, setup and hold slack | 0, 0 ns or more | 0 | setup 0.477, hold 0.609 ns | setup 4.553, hold 0.141 ns |

Other figures of the same run, which no row holds: the gain from input to the pins is -0.021, -0.018 and -0.029 dB at tt, slow and fast, and the self-image (the wanted tone's own mirror) -53.6, -51.9 and -56.7 dBc for SEL 0, which a tracking delay of about 1 ns between the I and Q channels gives (design review R6). The fitted delays show it directly: about 1.32 to 1.34 ns for the I channel's paths and 0.26 to 0.29 ns for the Q channel's in the first mismatch sample. The THD figures read 9 of the 15 bins beside the tone, and those near -85 dBc are numerical: the dqs bench for SEL 0 at the slow corner reads -85.4 dBc for the I channel at the sign-off's reltol and -92.8 dBc at reltol 1e-4 (`make dr3`). The macro bench draws 431.9 uW from VDDA and 151.7 uW from VDDD (VDDD from cell netlists without junction or wiring capacitance, so low), and with the kit-cell phase generator and DC levels on both pairs it reads a gain of -0.018 dB and the sign pattern of both channels within 0.086 % of full scale. The kit cells' tone record at tt and slow (`make macro-floor`, `records/macro_floor.txt`) reads the I channel's THD and error floor within 2 dB of the RTL's, except the RTL's numerical THD at slow (note: Error floor of the I channel with the kit-cell phase generator). Each bank of the Q channel gives -3.01 to 3.37 mV (bank A) and -3.35 to 3.15 mV (bank B) at 3 sigma in the 30 samples, inside the 4 mV of the plan's offset budget. The model's image rejection over the 30 samples is 78.1 to 80.6 dB with the noise estimate and 80.5 to 88.0 dB without it. In the agreement bench, the 1 kOhm and 100 Ohm sources leak 803 to 814 uV in the transistors and 789 to 805 uV in the model, for image rejections near 54 dB.

![dqs spectra at the typical corner](doc/dqs_spectra.png)

![image rejection at each corner](doc/image_rejection_corners.png)

![model image rejection over the 30 mismatch samples](doc/model_image_rejection_samples.png)

![IBIAS against temperature after the trim](doc/ibias_temperature.png)

`make dr4` at 2834ae4 also ran every bench apart at each of its corners. A dqs run takes 4.5 to 4.7 CPU-minutes, the macro bench 9.2, one mismatch sample about 2.3 and the 30 together 69.1, one agreement sample about 4.2, a core corner (both selections) 3.8 to 4.4, the flow bench 2.1, and the bias, start-up, stability and logic benches under 0.3 each, so no bench run takes 10 CPU-minutes. The whole `.ci/run` took 30 min 20 s on 8 cores and 169.4 CPU-minutes (user and system, `make test` and both configurations with their faults), over the 150 CPU-minutes and 30 minutes of design review L8 (listed in `signoff/pending`, cpu_budget). The 30 mismatch samples of the path fit are 41 % of the total. Eight simulations side by side also cost more each than one alone on this machine: in scratch runs with few others beside them, a mismatch sample took 92 CPU-seconds and an agreement sample 171, against 138 and 254 in the record.

The drawn core is 176.6 by 100.3 um (17,709 um2). It is DRC clean in KLayout and Magic without the kit's antenna and density rules, which signoff does not run on this cell (its notes say so). Netgen's comparison matches 91 devices, 47 nets and 37 pins (`netgen.out` of the core configuration's LVS), and the extraction holds 1196 fF of wiring capacitance, the sum of the 595 capacitors of its `flat.spice`. In the same run the core configuration caught its planted fault (the outer bank A column on each side strapped to bank B's lines) at LVS, and the macro's configuration caught its three (the cascode length at the stability bench, SEL applied at once at the logic bench, and bank B's multiplexer path wired straight at one mismatch run with nominal devices). `signoff/pending` lists the open items that are not rows.

The phase generator also goes through the stock OpenROAD flow for sky130hd with its own configuration under `flow/`, and the flow bench then times the routed netlist in OpenSTA, one corner per session, with the flow's extracted parasitics and the 5% derate on cells and nets. The kit has no Liberty views at -20 C or 85 C, so the slow corner is ss at 1.60 V and -40 C and the fast corner ff at 1.95 V and -40 C. An OpenSTA run on the synthesised netlist gave the least setup slack with that ss view (against ss at 100 C) and the least hold slack with that ff view (against ff at 100 C). The flow extracts one nominal RC corner, so both corners read the same parasitics. In the CI run at 2834ae4 the flow bench met all five rows, in 2.1 CPU-minutes when `make dr4` ran it apart:

| Row | Limit | Figure |
|---|---|---|
| Routing violations after detailed routing, antenna nets included | none | 0 |
| Worst setup slack, slow corner | 0 ns or more | 0.477 ns |
| Worst hold slack (removal included), slow corner | 0 ns or more | 0.609 ns |
| Worst setup slack, fast corner | 0 ns or more | 4.553 ns |
| Worst hold slack (removal included), fast corner | 0 ns or more | 0.141 ns |

The corner crossings (fast and hot with low supply, sf, fs, and passives against transistors) ran outside the sign-off with the extracted core: `make crossings` (start-up, bias, stability, headroom and switches, at revision 8a990a0, `records/crossings.txt`) and `make crossings-dqs` (the dqs bench for SEL 0 at the two crossings with the least margin, at revision 84e66d9, `records/crossings_dqs.txt`). Every row held there. Both ran before the edge order, the reset refresh and the stiffer VCM divider of design review L1 and L7, and neither has been run since. The least margins are the bias error (-3.3 %) and the Q hold phase margin (65.9 degrees), both at ss with low passives, and the dqs bench gave 76.8 dB of image rejection at fast and hot with low supply and 77.0 dB at ss with low passives.


## Model

`araqsel/model.py` is the behavioural model of the pair. Each of the eight sampling paths has a gain and a delay, where a is the I channel from the I pins, b the I channel from the Q pins, c the Q channel from the Q pins (bank A) and d the Q channel from the I pins (bank B), and plus or minus is the sign with which the slot takes its pair. The complex gain of a path at frequency f is its gain times exp(-j 2 pi f delay). Each channel also has a DC offset and an offset at fs/2 (bank A carries q_dc + q_alt, bank B q_dc - q_alt), and Gaussian noise drawn with a fixed seed. The image rejection is computed from the same 32-sample records and the same spectrum code as the dqs bench, with both image products counted. A tone off the 32-sample grid uses the shortest coherent record that is a multiple of 32.

The model's noise per channel is the sampled kT/C of 0.5 pF per side (128.7 uV rms differential at 27 C) and the OTA's noise in hold, added in root-sum-square. The OTA's part comes from the noise bench (`make noise`, `records/noise.txt`), a .noise analysis of the analog part with the next stage as load, held in ticks 7 to 12 for OTA I and in ticks 0 to 4 for OTA Q. It integrates the noise on the next stage's capacitors from 1 kHz to 10 GHz and removes the next stage's own kT/C, which leaves the OTA's share. Because ngspice has no periodic noise analysis, these figures are an estimate for the clocked circuit. The band starts at 1 kHz and keeps flicker noise that auto-zero and chopping partly remove. The same bench checks that the kit's res_high_po makes thermal noise, against a plain resistor across the same capacitor.

| Figure of `make noise` | tt | slow | fast |
|---|---|---|---|
| OTA I noise in hold, next stage's kT/C removed (uV rms) | 115.6 | 90.8 | 145.1 |
| OTA Q noise in hold, next stage's kT/C removed (uV rms) | 134.5 | 108.8 | 166.2 |
| Noise on the next stage's capacitors, I and Q (uV rms) | 173.1 and 186.2 | 149.1 and 160.7 | 202.1 and 217.7 |
| res_high_po noise over that of a plain resistor | 0.9996 | 0.9996 | 0.9996 |

`nominal()` holds ideal paths, no offset, and the typical-corner noise (173.0 uV rms for I and 186.2 uV rms for Q). `tests/cases/model_nominal.json` holds the same set, and `make model` (`records/model.txt`) runs the sweeps from it. The figures below are from that record, noise-free unless stated.

| Case | Image rejection, worse SEL |
|---|---|
| One path 1 % high, any path | 55.06 dB |
| One path 100 ps late, any path | 79.65 dB |
| Bank B paths 1 % high | 49.05 dB at every IF |
| Bank B paths 100 ps late (the design review's bp_b skew) | 73.63 dB, or 76.64 dB with the product at the wanted bin alone |
| Bank A or bank B capacitors 1 % large | 124.19 dB |
| Ideal paths with the nominal noise, median and lowest of seeds 0 to 29 | 77.52 and 71.93 dB |

A delay error grows with the IF, so the image rejection of the bank B skew falls from 89.2 dB at 156 kHz to 59.4 dB at 4.84 MHz. The specification gives no IF band beyond the test tone near 1 MHz, so the sweep covers 0 to fs/2 in steps of 156.25 kHz, without fs/4, where the wanted tone lands on the offsets. A capacitor step barely moves the image, because in a flip-around hold the capacitor that samples is the one fed back. Its gain moves only through the feedback factor (1.75e-6 for 1 %, with the plan's 60 dB of OTA gain and feedback factor of 0.85). Without noise the model gives SEL 0 and SEL 1 the same image rejection for every parameter set, since SEL 1 is SEL 0 conjugated with its odd slots swapped. The SNR of a 4096-sample record with the nominal noise is 63.93 dB against 63.94 dB from the noise figures.

![model image rejection against IF](doc/model_image_rejection.png)

## Path fit and agreement

The mismatch bench fits the model to each mismatch sample from one record (`benches/stimulus.sp`), in frames of the phase generator's sequence. A frame without input gives the offset of every slot. Then the I pins, and after them the Q pins, carry a ramp from -0.3 V to +0.3 V over eight samples, so every path of that pair is sampled twice, four samples apart. The two outputs give the path's gain, and their lag behind the ramp its delay (`araqsel/path_fit.py`). Only one pair is driven at a time, and every ramp frame ends on a sample whose Q slot takes the idle pair, because OTA Q carries about 0.2 % of a sample into the next one and would bias the next bank's path. The inputs step in tick 8, while both channels hold (note: Input steps in tick 6 reached the bank that had just sampled). The frames start at sample 9, 1.31 us after reset release, once VCM and both OTA output common modes are within 1 mV at the typical corner, and the record ends at 3.36 us. The post prints both channels' offsets, each bank's Q offset, the model's image rejection for both selections and the worse one (model_irr_db, with the noise estimate and a fixed noise seed, and noise-free), the differences a - b and c - d at 937.5 kHz (design review DR7), and every path's gain and delay, and leaves the fitted parameters in `model_parameters.json`.

The agreement bench (`araqsel/agreement_bench.py`) runs the same frames with the I pair driven through 1 kOhm and the Q pair through 100 Ohm per side, then the dqs bench's image tone for SEL 0, in one transient of each mismatch sample. The model is fitted from the frames and run noise-free. Both image rejections are read from the image record alone, as the image tone's own product over the two products that the mismatch paths leave, and irr_difference_db is the model's minus the transistors'. Both leaks are printed in uV.


## Running it

Two commands do the set-up and the main work, on a machine with the tools below:

```
make dqs          # installs the Python packages, builds the logic and the core, runs the dqs bench at tt for SEL 0 and 1
make test         # installs the Python packages, builds the logic and the core, runs the Python tests
```

`make dqs` prints, for each SEL value, the image rejection (irr_db), the THD of both channels, the gain and the self-image at the macro's pins, and then holds them to the rows. Its two runs go side by side and take 9.0 CPU-minutes together (`make dr4` at 2834ae4). `bash .ci/run` is the full sign-off: it runs `make test` and then `signoff run` on each configuration in `signoff/`.

`make signoff` runs the macro's configuration alone. The design-review runs are make targets that keep their output, failures too, under `records/`: `make dr1` (switches at the slow corner), `make dr2` (OTA headroom), `make dr3` (the dqs bench at reltol=1e-4), `make dr4` (the CPU time of every bench at each of its corners, each run apart, and the wall and CPU time of one whole `.ci/run`), `make dr5` (hold settling), `make dr6` (source common mode at VCM +- 50 mV), `make reset` (VCM and both OTA output common modes after reset release, and their plot), `make macro-floor` (the kit-cell macro's tone record at tt and slow), `make clock-stand-in` (the dqs bench at the slow corner with the RTL clocked through a kit inverter), `make bias-codes` (IBIAS at all 16 trim codes), `make drivers-supply` (the drivers' static current with VDDD below VDDA), `make ota-offset` (each OTA device's share of the offset), `make ota-offset-spread` (OTA Q's offset over 100 mismatch samples), `make crossings` and `make crossings-dqs` (the shortest benches and the dqs bench at the corner crossings of `benches/crossings.toml`), `make noise` (the OTA noise estimate) and `make model` (the model sweeps and their plot). `make layout` draws the core under `build/layout/`, and `make picture` renders its picture. `python3 -m araqsel.logic_bench` runs the phase generator's self-checking testbench and its reset test in Icarus, and `make flow` runs the flow bench under `build/flow/`.

The project needs ngspice (with d_cosim), Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and OpenSTA (`openroad`, `sta`), the OpenROAD flow scripts with `$FLOW_HOME` set to their `flow` folder, Python 3 with pip, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/araqsel.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification, and `signoff run signoff/araqsel_core.toml` checks the drawn core (DRC in KLayout and Magic, LVS in Netgen, the core bench on its extraction). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit per block, and the top levels araqsel_analog and araqsel |
| layout/ | The Magic Tcl script that draws araqsel_core, and the KLayout script of its picture |
| rtl/ | The phase generator, its synthesis script and its two Icarus testbenches |
| flow/ | The OpenROAD flow's configuration, constraints and synthesis hook for the phase generator |
| benches/ | ngspice testbenches, the shared fixture and next stage, the d_cosim wrapper, and `crossings.toml`, the configuration of the corner crossings (outside `signoff/`, run by make targets only) |
| araqsel/ | Python measurements (spectrum, image rejection, pairing, path fit, offset, settling, phase margin, trim), the behavioural model and its sweeps, the agreement, logic and flow benches, and the record runner |
| tests/ | Tests of the measurements, the netlister and the record runner; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| signoff/ | Both sign-off configurations, their locked limits and the pending list |
| doc/ | Design review table, notes on design failures, and the plots |
| records/ | Output of the design-review make targets |
| requirements.txt | The Python packages that the measurements and tests import, and PyYAML for the flow's own scripts |
