# Miller resistor drawn as units lost 15 deg of phase margin

The first drawing of the regulator core split the nulling resistor into 16 units of 10.51 um of the 0.69 um res_high_po cell, so that the row fits above the NMOS. LVS merged the units into one resistor of 168.16 um and matched the schematic's single device of 168.15 um. The loop testbench on the extracted core then gave a phase margin of 48.2 deg at the slow corner and 100 uA, against 63.9 deg on the schematic at the same corner and load.

## Cause

The kit's res_high_po model adds a head resistance of about 409 ohm and 0.247 um of effective length to every device. The schematic's length formula counts them once, so 16 units in series came to about 87.7 kohm instead of the 79.84 kohm that the search chose. The loop is sensitive to the nulling resistor at the slow corner: the schematic alone with rz raised to 87.7 kohm gave 55.2 deg. LVS cannot see this, because it compares the drawn lengths, which agreed within 0.01%.

## Fix

Each unit is now 9.47 um long, so that 16 units with their heads sum to the search's rz, and the schematic lists the 16 units in series with the same per-unit formula, so the schematic and the extraction simulate the same resistor. The search still alters rz alone. The extracted core then gave 57.7 deg at the slow corner and 100 uA, the worst of the six cases of the pm row.

| Netlist | Units | pm, slow, 100 uA (deg) |
|---|---|---|
| Schematic, one device | 1 x 168.15 um | 63.9 |
| Extracted | 16 x 10.51 um | 48.2 |
| Schematic, rz 87.7 kohm | 1 device | 55.2 |
| Schematic, as committed | 16 x 9.465 um | 63.9 |
| Extracted, as committed | 16 x 9.47 um | 57.7 |

The figures come from the loop testbench at the slow corner and 100 uA, run through `signoff sim` (schematic rows) and through the spec check of `signoff run` on the regulator core's configuration (extracted rows), with the testbench's regcore instance given its VDD pin. The remaining 6 deg between schematic and extraction have not been broken down. The largest capacitances that the extraction adds are about 0.43 pF of fringe across the Miller capacitor, 0.37 pF across the gate capacitor and 0.09 pF from the pass gate to the substrate.
