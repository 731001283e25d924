# Bias mirror ratios in the power-good comparator

The comparator takes its bias from a PMOS diode on IB, which the regulator core sinks at 2 uA. The tail and the output pull-up are mirrored from that diode.

## What failed

The first cut set the ratios by width alone: a diode of w=8, a tail of w=4 and a pull-up of w=1, all at l=4. At the fast corner the pull-up carried 0.45 uA instead of 0.25 uA and the tail 1.16 uA instead of 1 uA. The VPUMP current with PG low reached 3.99 uA against the budget of 4 uA.

## Cause

Narrow g5v0d10v5 devices do not scale with width. At the same gate voltage the 1 um pull-up carried 1.7 times an eighth of the diode's current.

## Fix

The diode is four units and the tail two units, every unit w=2 l=4. The pull-up keeps the unit width and takes l=16, which gives about 0.12 uA. It only has to lose to XM7, so its exact value does not matter.

| Corner | VPUMP current, PG high | VPUMP current, PG low |
|---|---|---|
| typical | 3.30 uA | 3.43 uA |
| slow | 3.26 uA | 3.39 uA |
| fast | 3.37 uA | 3.50 uA |

These include 2 uA through the diode, supplied by the testbench's NMOS mirror.
