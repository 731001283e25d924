# Slow start and overshoot of the regulator core

In the core testbench the output did not move until 4 us after EN, then rose fast and overshot by 8% at 100 uA and by 15% at no load. The no-load overshoot decayed only through the divider, so the output was still 0.2 V high at 14 us.

## Cause

While disabled, the amplifier's first-stage output was clamped to ground and the pass gate was pulled to VPUMP. After EN the first stage had to lift its output from ground to the second stage's threshold, and the Miller loop then slewed the gate down by more than 1 V at the tail current over the Miller capacitor (0.4 V/us). By the time the pass device conducted, the soft-start reference had nearly finished its rise, so the loop slewed from saturation.

## Fix

The disable switch now ties the first-stage output to the mirror's gate voltage instead of ground, so the second stage starts at its operating point. The pass gate is parked at the gate voltage of a replica PMOS carrying 1 uA while EN is high and VPUMP is still low, so the loop slews only the last few hundred mV. A separate pull-up holds the gate at VPUMP while EN is low, when the replica carries no current. The Miller capacitor went from 10 pF to 5 pF and the tail current doubled, before the corner-based search took over the sizes. The core testbench then gave 5.1 us from EN to the 2% band with no overshoot at the nominal corner.

## Later failure

The replica was first a tenth of the pass device. In the whole circuit the parked pass device then carried up to 90 uA before the core was enabled, and VREG rose to 0.66 V at typical ahead of the soft start. The replica's 1 uA was not the only current at its node, because the amplifier's output stage is biased while parked and any imbalance between its NMOS and PMOS flows into the replica, ten times over in the pass device. The replica is now the pass device's own size, so the imbalance reaches the pass device once, not ten times.

## Still open

The full-size replica did not remove the failure. In hand-run copies of the re-enable testbench on the committed design (2026-12-25, schematic), VREG was 0.76 V at slow, 0.65 V at typical and 0.60 V at fast when the core's enable set at the start after power-up. Device currents at typical, 1 us after EN, showed the amplifier's output NMOS sinking 28 uA against 11 uA from its PMOS load: while VPUMP ramps at about 1.5 V/us the Miller capacitor couples the rising pass gate into the first-stage output, so the parked output stage pulls the gate down, and the replica can only hold the gate one threshold under VPUMP at the current that flows through it.

| Attempt | VREG when the core enables, typical (V) | Result |
|---------|------------------------------------------|--------|
| As committed, park switch 2 um wide | 0.65 | |
| Park switch 8 um wide | 0.40 | less, not held off |
| Park switch 20 um wide | 0.33 | less, not held off |
| First-stage output clamped to ground while disabled, as before this note's first fix, with the replica park kept | 0.0008 | settle 8.23 us at slow; plate_fwd_v 0.310 V at fast and 100 uA (`signoff sim signoff/jars.toml pump --corner fast --samples 0`), over the 0.3 V target |

In the last attempt the core starts about 0.5 us sooner, while the clock generator is still in its soft drive, and its soft start pulls VPUMP down to 2.47 V at the soft-to-medium hand-over, where a top plate then rises 0.31 V over its well (a hand-run copy of that testbench). The committed design keeps the parked output stage, and the leak stays on the pending list.
