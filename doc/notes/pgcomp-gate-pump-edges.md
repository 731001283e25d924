# Pump edges at the VPUMP-low gate

Under a load that pulls VPUMP down to the VPUMP-low gate, the pump's ripple is no longer the 50 mV to 80 mV of normal loads. In a whole-circuit run at typical with 100 uA and an extra load ramped from 0 to 1.5 mA over 40 us, VPUMP carried 180 mV peak to peak as the gate closed and 146 mV as it opened (schematic, with the extracted core). The ripple is a sawtooth. VPUMP steps up by 130 mV to 150 mV within about 5 ns at each clock edge and then falls linearly.

## What failed

The pgcomp_sag testbench applied a sine of 80 mV at 20 MHz, and the gate passed it. With its ripple changed to a 160 mV sawtooth with 4 ns steps, at 20 MHz in the first two sags and 10 MHz in the third, the comparator netlist from before this fix gave these PG edge counts (hand-run copy of the testbench with the corner headers that signoff writes, schematic):

| Corner | First sag, tap at 2.8 V | Second sag, VREG 0.17 V below VPUMP | Third sag, 10 MHz |
|---|---|---|---|
| typical | 4 | 2 | 2 |
| slow | 4 | 2 | 2 |
| fast | 2 | 2 | 4 |

In each failing sag PG fell as the gate closed, rose within a few nanoseconds and fell again, the same short glitch that the design review reports for the whole circuit. At typical a sine of the same amplitude, or of 400 mV, gave clean edges, so the steps caused the failure and not the amplitude.

## Cause

The main comparator's input pair couples each VPUMP step onto INN. INN rose by 11 mV for a few nanoseconds at each edge, both in the testbench with 10 kohm behind VREF and at the VREF pin in the whole circuit. The gate's comparator took INN as its reference, so every pump edge looked to it like a step of the tap, while the filtered ripple at the tap itself was only a few millivolts.

The gate's comparator runs on 1 uA, and in the whole circuit its output CY took about 0.4 us to fall to the inverter's threshold, so it spends several pump cycles near that threshold. A spike that arrived there toggled PUMPLOW before the divider's hysteresis had reached the tap.

A first cut with the fix below drove the switched offset from PUMPOK instead of from the buffered PUMPLOW. It passed 160 mV, but at the fast corner with 480 mV the PMOS switch stayed on while PUMPOK hovered between its threshold and the one of the next inverter, and PUMPLOW toggled again in the first two sags.

## Fix

- The gate's comparator takes its reference through its own filter, four units of res_high_po (200 kohm) and 0.5 pF (XRR1 to XRR4, XCR), which carries no DC current. In the whole circuit the filtered reference moved by less than 1 mV.
- Three of the eleven divider units above the tap now sit ahead of the 1.25 pF filter capacitor, which lengthens the filter from about 60 ns to 160 ns at the same current. The hysteresis switch still acts below the capacitor, so most of its step reaches the tap at once.
- The shorted part of the divider's foot grew from half a unit to three quarters of a unit.
- XMC7 adds half the mirror current to CY while the gate is closed, which raises the opening level by about 25 mV at the tap. Its switch XMC8 is driven from PUMPLOW through an inverter (OPEN), so the offset regenerates together with the gate's output.

The hysteresis is now about 200 mV in mean VPUMP, more than the ripple itself. At typical the reference filter alone, added to the old gate, or the other three changes alone each gave two edges in every sag, and each also passed 480 mV at the fast corner. The reference filter removes the cause, and it keeps the gate's levels from moving with the ripple (its closing level moved by 13 mV between 160 mV and 480 mV of ripple without it and by 1 mV with it, fast corner). The divider draws slightly less current than before (6.45 uA against 6.49 uA from VPUMP in the pgcomp testbench at typical), and XMC7 draws half the mirror current from VDD only while the gate is closed.

Figures from `signoff sim signoff/jars.toml pgcomp pgcomp_sag pgcomp_trip --corner CORNER --samples 0`, and at the crossings from the same command on the configuration that `make crossings` writes, on the schematic. The gate levels are the mean VPUMP at which PG falls and rises in the first sag.

| Corner | Gate closes | Gate opens | Edges in the three sags |
|---|---|---|---|
| typical | 2.725 V | 2.929 V | 2, 2, 2 |
| slow | 2.715 V | 2.912 V | 2, 2, 2 |
| fast | 2.736 V | 2.948 V | 2, 2, 2 |
| ss, 1.71 V, 85 C | 2.723 V | 2.934 V | 2, 2, 2 |
| ff, 1.89 V, -40 C | 2.726 V | 2.925 V | 2, 2, 2 |
| ff, 1.71 V, 85 C | 2.733 V | 2.946 V | 2, 2, 2 |
| ss, 1.71 V, -40 C, res low, cap high | 2.716 V | 2.912 V | 2, 2, 2 |
| ff, 1.89 V, 85 C, res high, cap low | 2.735 V | 2.949 V | 2, 2, 2 |

The levels in the third sag, with the 10 MHz sawtooth, are within 3 mV of those in the first. With the sawtooth raised to 480 mV in a copy of the testbench, the gate still gave two edges in each sag at all three corners, and its levels moved by at most 7 mV (schematic). At typical the main comparator's trips moved by at most 1.1 mV.

In the whole-circuit run with the 1.5 mA ramp, PG fell once and rose once with both the old and the new gate, so that run alone would not have shown the failure. The edge counts of the pgcomp_sag testbench are the check you should rely on.
