# First DRC of the drawn core

The first draw of araqsel_core failed DRC in both KLayout and Magic on three points.

| Rule | Cause | Fix |
|---|---|---|
| capm.2b_a, capm.11 | The metal3 risers to the first line under the array ended 1.1 um below the plates of the bottom dummy row. Metal3 that is not the plate's own must stay 1.2 um from a MIM bottom plate and 1.34 um from its capm. | The line band starts 0.6 um lower, so every riser ends at least 1.7 um from a plate. |
| m3.3cd, met3.3d | The metal3 exit tracks ran 0.35 um from the dummy plates, which are wider than 3 um and need 0.4 um. | The tracks are 0.5 um wide and 0.5 um from the plates. |
| m1.6, m1.2 | The pfet generator gives each finger its own upper gate contact, a metal1 pad of 0.071 um2 against the 0.083 um2 minimum. A 0.45 um VDDA rail came within 0.06 um of those pads. | Both gate contacts of each pfet are bridged in metal1, top and bottom, and the supply rails are drawn as thin as the guard ring's own metal1 (0.23 um). |
