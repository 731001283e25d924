# Hysteresis of the power-good comparator

The hysteresis comes from the cross-coupled NMOS load. The ratio of XM5 to XM4 sets the falling trip below INN, and the ratio of XM6 to XM3 sets the rising trip. PG must rise as VREG passes 2.585 V and fall about 2% lower, near 2.533 V.

## What failed

The first cut made XM5 twice XM4 and XM6 equal to XM3, all 2 um by 2 um. At the typical corner the pgcomp testbench gave a rising trip of 2.580 V and a falling trip of 2.502 V in VREG terms, so the hysteresis was 78 mV instead of about 52 mV.

## Cause

The input pair runs near weak inversion, where the hysteresis at INP is n Vt ln(ratio). The thick-oxide PMOS has a slope factor near 2, so n Vt is about 52 mV at 27 C rather than the 35 mV that a slope factor of 1.35 would give. A ratio of 2 therefore sets 36 mV at INP, which is 78 mV at VREG.

## Fix

The load devices were lengthened to 4 um by 4 um for matching, and the ratios were set in simulation. XM5 is 1.43 times XM4 (w=5.7), and XM6 is w=3.9 against 4 for XM3. The two ratios interact, so you must re-run the testbench at all three corners after changing either of them.

| Corner | Rising trip | Falling trip | Hysteresis |
|---|---|---|---|
| typical | 2.588 V | 2.535 V | 53 mV |
| slow | 2.586 V | 2.537 V | 49 mV |
| fast | 2.586 V | 2.533 V | 53 mV |

The trips move by about 2 mV with the phase of the 20 MHz ripple on VPUMP.
