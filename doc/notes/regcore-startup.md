# Slow start and overshoot of the regulator core

In the core testbench the output did not move until 4 us after EN, then rose fast and overshot by 8% at 100 uA and by 15% at no load. The no-load overshoot decayed only through the divider, so the output was still 0.2 V high at 14 us.

## Cause

While disabled, the amplifier's first-stage output was clamped to ground and the pass gate was pulled to VPUMP. After EN the first stage had to lift its output from ground to the second stage's threshold, and the Miller loop then slewed the gate down by more than 1 V at the tail current over the Miller capacitor (0.4 V/us). By the time the pass device conducted, the soft-start reference had nearly finished its rise, so the loop slewed from saturation.

## Fix

The disable switch now ties the first-stage output to the mirror's gate voltage instead of ground, so the second stage starts at its operating point. The pass gate is parked at the gate voltage of a replica PMOS carrying 1 uA while EN is high and VPUMP is still low, so the loop slews only the last few hundred mV. A separate pull-up holds the gate at VPUMP while EN is low, when the replica carries no current. The Miller capacitor went from 10 pF to 5 pF and the tail current doubled, before the corner-based search took over the sizes. The core testbench then gave 5.1 us from EN to the 2% band with no overshoot at the nominal corner.

## Later failure

The replica was first a tenth of the pass device. In the whole circuit the parked pass device then carried up to 90 uA before the core was enabled, and VREG rose to 0.66 V at typical ahead of the soft start. The replica's 1 uA was not the only current at its node, because the amplifier's output stage is biased while parked and any imbalance between its NMOS and PMOS flows into the replica, ten times over in the pass device. The replica is now the pass device's own size, so the imbalance reaches the pass device once, not ten times.
