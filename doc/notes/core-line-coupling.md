# Coupling between the core's horizontal lines

The switches of the drawn core reach the capacitors, the pins and each other through metal2 lines that run across the core under the array, up to 160 um long. In the first order of those lines the extracted netlist showed 8.2 fF from IIP to BIN, 8.2 fF from BON to BIP, 4.8 fF from B_TOP_P to AIN and 4.2 fF from AOP to B_BOT_P. BIN and AIN are OTA inputs. In hold each is the virtual ground of a 0.5 pF capacitor, so 8 fF from IIP adds up to 1.6 % of that pin's swing during the hold to one side of the Q channel. That is close to the 2.2 % of path difference that the image-rejection budget (Araqsel architecture, Budgets) allows for 45 dB.

The lines were then grouped outward from the array, each group between grounded lines at VSS, which brought the largest coupling from a pin, an output or another capacitor's driven plate into an OTA-side net down to 1.8 fF. The core now routes its driven and OTA-side nets in two separate bands, as the note on coupling between the core's capacitor banks describes.
