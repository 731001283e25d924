# Pump edges at the VPUMP-low gate

Under a load that pulls VPUMP down to the VPUMP-low gate, the pump's ripple is no longer the 50 mV to 80 mV of normal loads. In a whole-circuit run at typical with 100 uA and an extra load ramped from 0 to 1.5 mA over 40 us, VPUMP carried 180 mV peak to peak as the gate closed and 146 mV as it opened (schematic, with the extracted core). The ripple is a sawtooth. VPUMP steps up by 130 mV to 150 mV within about 5 ns at each clock edge and then falls linearly.

## What failed

The pgcomp_sag testbench applied a sine of 80 mV at 20 MHz, and the gate passed it. With its ripple changed to a 160 mV sawtooth with 4 ns steps, at 20 MHz in the first two sags and 10 MHz in the third, the comparator netlist from before this fix gave these PG edge counts (hand-run copy of the testbench with the corner headers that signoff writes, schematic):

| Corner | First sag, tap at 2.8 V | Second sag, VREG 0.12 V below VPUMP | Third sag, 10 MHz |
|---|---|---|---|
| typical | 4 | 2 | 2 |
| slow | 4 | 2 | 2 |
| fast | 2 | 2 | 4 |

In each failing sag PG fell as the gate closed, rose within a few nanoseconds and fell again, the same short glitch that the design review reports for the whole circuit. At typical a sine of the same amplitude, or of 400 mV, gave clean edges, so the steps caused the failure and not the amplitude.

## Cause

The main comparator's input pair couples each VPUMP step onto INN. INN rose by 11 mV for a few nanoseconds at each edge, both in the testbench with 10 kohm behind VREF and at the VREF pin in the whole circuit. The gate's comparator took INN as its reference, so every pump edge looked to it like a step of the tap, while the filtered ripple at the tap itself was only a few millivolts.

The gate's comparator runs on 1 uA, and in the whole circuit its output CY took about 0.4 us to fall to the inverter's threshold, so it spends several pump cycles near that threshold. A spike that arrived there toggled PUMPLOW before the divider's hysteresis had reached the tap.

## Fix

- The gate's comparator takes its reference through its own filter, four units of res_high_po (200 kohm) and 0.5 pF (XRR1 to XRR4, XCR), which carries no DC current. In the whole circuit the filtered reference moved by less than 1 mV.
- Three of the eleven divider units above the tap now sit ahead of the 1.25 pF filter capacitor, which lengthens the filter from about 60 ns to 160 ns at the same current. The hysteresis switch still acts below the capacitor, so most of its step reaches the tap at once.
- The shorted part of the divider's foot grew from half a unit to one unit, so the hysteresis is now about 190 mV in mean VPUMP, more than the 160 mV of ripple.

At typical the reference filter alone, added to the old gate, gave two edges in every sag, while the new divider without the reference filter gave four edges in each of the first two sags. The reference filter is therefore the part of the fix that you must keep. The divider draws slightly less current than before (6.40 uA against 6.49 uA from VPUMP in the pgcomp testbench at typical).

Figures from `signoff sim signoff/jars.toml pgcomp pgcomp_sag pgcomp_trip --corner CORNER --samples 0`, and at the crossings from the same command on the configuration that `make crossings` writes, on the schematic. The gate levels are the mean VPUMP at which PG falls and rises in the first sag.

| Corner | Gate closes | Gate opens | Edges in the three sags |
|---|---|---|---|
| typical | 2.682 V | 2.875 V | 2, 2, 2 |
| slow | 2.673 V | 2.864 V | 2, 2, 2 |
| fast | 2.693 V | 2.885 V | 2, 2, 2 |
| ss, 1.71 V, 85 C | 2.681 V | 2.873 V | 2, 2, 2 |
| ff, 1.89 V, -40 C | 2.684 V | 2.875 V | 2, 2, 2 |
| ff, 1.71 V, 85 C | 2.691 V | 2.882 V | 2, 2, 2 |
| ss, 1.71 V, -40 C, res low, cap high | 2.675 V | 2.864 V | 2, 2, 2 |
| ff, 1.89 V, 85 C, res high, cap low | 2.692 V | 2.886 V | 2, 2, 2 |

The levels in the third sag, with the 10 MHz sawtooth, are within 3 mV of those in the first. With the sawtooth raised to 480 mV in a copy of the testbench, the gate still gave two edges in each sag at all three corners, and its levels moved by at most 5 mV (schematic). At typical the main comparator's trips moved by at most 1.1 mV.

## A switched offset that was dropped

A first version also added half the mirror current to CY while the gate was closed (a PMOS XMC7 biased from CX, switched from VDD), so that the gate's own comparator would regenerate within nanoseconds. Driven from PUMPOK, the switch stayed on while PUMPOK hovered between its threshold and the one of the next inverter, and PUMPLOW toggled at the fast corner with 480 mV of ripple. Driven from PUMPLOW through an inverter, it passed every pgcomp testbench at every corner and crossing, but in the recovery testbench at typical (100 uA, TEST low) the switch's gate charge kicked CY up by 32 mV as the gate opened after the overload, and PG rose, fell for 1 ns and rose again. A dummy switch removed the kick in that run, but the offset's only purpose was speed, and without it the gate passes the same testbenches with the same margin, so it was dropped and the divider's switched unit made larger instead.

The recovery testbench with the final gate gave one rise and one fall of PG in the overload and in each clock pause at typical, slow and fast (100 uA, TEST low, schematic with the extracted core). Once PUMPLOW or PG had reached 90% of its new level, it stayed within 0.25 V of that level for the next 40 ns. In the whole-circuit run with the 1.5 mA ramp, PG fell once and rose once with both the old and the new gate, so that run alone would not have shown the failure.
