# Araqsel

Araqsel is an analog double quadrature sampling (A-DQS) sample-and-hold pair for the low-IF receiver of a SKY130 chip. It samples the complex IF input I + jQ at 10 MS/s and rotates each sample by (-j)^n or j^n, so the channel at +f_IF (SEL = 0) or its image at -f_IF (SEL = 1) lands at baseband while the other moves away. The I and Q samples leave through one transmission-gate multiplexer, interleaved at 20 MS/s, toward the pipelined converter that follows.

The I channel is an auto-zeroed flip-around sample-and-hold with half a period of delay. The Q channel has two capacitor banks that take turns, one tracking while the other holds, and the holding bank is connected across its OTA straight or crossed, so the OTA offset of the Q channel moves to fs/2. Both channels sample at the same instant, the fall of the I auto-zero phase. Each channel has a fully differential telescopic OTA with switched-capacitor common-mode feedback. A PTAT plus CTAT current reference with a 4-bit trim biases both OTAs, and a resistor divider sets VCM at 0.55 VDDA. A SystemVerilog phase generator, synthesised onto sky130_fd_sc_hd, makes every phase from a 160 MHz clock.

```
            +------------- araqsel_core ---------------+
 IIP IIN -->| selector --> I capacitors  <--> OTA I    |--+
 QIP QIN -->| selector --> Q bank A / B  <--> OTA Q    |--+--> araqsel_mux --> OUTP OUTN
            +-------------------^----------------------+
                                | phases, both polarities
 CLK RST_N SEL --> araqsel_phase_gen --> araqsel_drivers        IQ FRAME
 TRIM[3:0] --> araqsel_bias --> OTA tails, IBIAS
 VDDA --> araqsel_vcm --> VCM (bottom plates, CMFB, pin)
```

## Results

Every figure below comes from the schematic netlists, with no layout extracted yet. The dqs and mismatch figures come from the sign-off run of `.ci/run` on a clean clone on 2026-12-22 (revision 5420dc5, 40 minutes on 8 cores). The bias, start-up and stability figures come from `make dr4` on the same day (revision 609678b), which keeps its output in `records/dr4.txt`, and these blocks did not change between the two runs. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Image rejection, SEL 0 and 1 | 38 dB or more | 88.0 and 88.0 dB | 80.3 and 80.2 dB | 92.3 and 92.3 dB |
| THD of the I channel, worst SEL | -55 dBc or less | -63.1 dBc | -52.2 dBc (unmet) | -66.3 dBc |
| THD of the Q channel, worst SEL | -55 dBc or less | -63.2 dBc | -52.0 dBc (unmet) | -70.3 dBc |
| Power from both supplies | 1000 uW or less | 477 uW | | |
| Offset of the I channel, 3 sigma of 30 samples | 6 mV or less | 0.08 mV | | |
| Offset of the Q channel, 3 sigma of 30 samples | 6 mV or less | 0.25 mV | | |
| Bias error after the 27 C trim, worst of 9 points | within 5 % | 1.77 % | 1.83 % | -1.39 % |
| Bias start-up from the start of a 1 us ramp | 10 us or less | 3.95 us | 3.52 us | 3.89 us |
| OTA phase margin in hold, I and Q | 60 degrees or more | 71.6 and 68.8 | 71.9 and 69.2 | 71.3 and 68.2 |
| OTA phase margin in auto-zero | 60 degrees or more | 83.0 | 85.1 | 81.0 |
| Common-mode loop phase margin, I and Q | 60 degrees or more | 84.4 and 84.2 | 84.2 and 84.1 | 85.2 and 85.1 |

The THD rows are not met at the slow corner, and the cause has not been found yet. The rows of the model, the agreement between model and transistors, and the logic's own bench and flow are not built yet. `signoff/pending` lists every open item with its reason. The offsets are the untrimmed 3-sigma spread of 30 fixed-seed samples, with the phase generator's RTL in d_cosim. The dqs power at tt is 477 uW in all, of which VDDD takes 129 uW.

![dqs spectra at the typical corner](doc/dqs_spectrum_tt.png)

## Running it

```
bash .ci/run      # installs the Python packages, builds the logic, runs the tests and sign-off
make test         # builds the logic netlists and runs the Python tests
```

`make signoff` runs the sign-off alone, and `make dr1`, `make dr2` and `make dr4` make the design-review runs kept under `records/`.

The project needs ngspice, Yosys, Icarus Verilog, Python 3 with NumPy, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/araqsel.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit per block, and the top levels araqsel_analog and araqsel |
| rtl/ | The phase generator and its synthesis script |
| benches/ | ngspice testbenches, one per bench of the sign-off configuration |
| araqsel/ | Python measurements (spectrum, image rejection, pairing, offset, phase margin, trim) |
| tests/ | Tests of the measurements and of the logic netlister |
| signoff/ | The sign-off configuration, its locked limits and the pending list |
| doc/ | Design review table and notes on design failures |
| records/ | Output of the design-review make targets |
