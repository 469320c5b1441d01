# Coupling between the core's capacitor banks

Every MIM unit of araqsel_core has its capm plate (metal4 above it) on the OTA side and its metal3 plate on the driven side. A bank in hold has its OTA-side plate on the virtual ground of OTA Q, while the other bank's driven plate, and the I capacitors' driven plate, follow the input. Any capacitance from such a driven net into the holding plate adds Cc/C of the input's movement to the held sample, about 0.2 % per fF against 0.5 pF. The P and N units sit on opposite sides of the axis, so the coupling is differential and does not cancel.

## Cause

In the first array every column sent both plates down to the line band under the array. Each column gap held the metal4 track of one column's OTA-side plate 1.2 um from the metal3 track of the next column's driven plate, and every driven riser from the switches crossed the OTA-side lines. The extracted core had these couplings on each side (N side equal):

| OTA-side net | Driven net | Before (fF) | After (fF) |
|---|---|---|---|
| A_BOT_P | I_TOP_P | 1.68 | 0.002 |
| A_BOT_P | B_TOP_P | 1.58 | 0.003 |
| B_BOT_P | A_TOP_P | 1.34 | 0.003 |
| B_BOT_P | I_TOP_P | 1.25 | none |
| AIN | A_TOP_P | 1.28 | 0.002 |
| AIN | B_TOP_P | 0.85 | none |
| AIN | AOP | 1.82 | 0.40 |

Erasing parts of the layout before extraction placed about 0.45 fF of each pair in the array and the rest in the line band, where the crossings were. With the dqs testbench at tt and SEL 0, the extracted core gave 61.6 dB of image rejection and a self-image of -44.7 dBc. The same netlist with only the twelve cross-group capacitances moved to VSS gave 74.8 dB and -50.7 dBc, so those capacitances caused most of the loss.

## Layout

The driven plates now leave the array downward and the OTA-side plates upward, and the two groups of nets never cross.

- The lower band holds the driven lines (I_TOP, A_TOP, B_TOP), the outputs and the inputs, with the selectors and the top-plate hold switches under them.
- The upper band holds AIN or AIP, A_BOT and B_BOT, each between grounded lines, then BIP, BIN and VCM. The auto-zero, bottom-plate and bottom-plate hold switches sit above it upside down, with their own VSS rail tied to the upper dummy row.
- AOP and AON reach the auto-zero switch, and HLD_A and HLD_B reach the upper gate lines, through metal3 verticals outside the dummy column on both sides.
- Alternate columns are mirrored, so every gap between columns holds either two driven edges or two OTA-side edges. The OTA-side tracks run in the OTA-side gaps and the driven tracks in the driven gaps. Each of I, A and B has one column of each orientation, and the common centroid is kept.
- A grounded metal4 line, tied to a lower dummy, runs up the middle of each OTA-side gap between the two tracks.

The OTA-side tracks must stay 0.4 um from the dummies' metal4, which is wider than 3 um (m4.5ab, met4.5b). BIN and VCM are separated by a grounded line, because VCM next to BIN loaded BIN with 8.2 fF more than BIP.

## Results

Every net that follows the signal now couples only to its own unit's OTA-side plate, except the 0.40 fF from AOP to AIN across the auto-zero switch. The dqs testbench at tt on the new extraction gives the following figures.

| Figure | SEL 0 | SEL 1 |
|---|---|---|
| Image rejection | 75.9 dB | 73.8 dB |
| Self-image | -54.0 dBc | -55.8 dBc |
| THD, I | -85.1 dBc | -83.8 dBc |
| THD, Q | -82.8 dBc | -81.3 dBc |

The core grows from 168.2 um by 88.7 um (14,924 um2) to 176.6 um by 100.3 um (17,709 um2). The line order given in the note on coupling between the core's horizontal lines describes the earlier, single line band.
