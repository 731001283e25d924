# Slow start and overshoot of the regulator core

In the core testbench the output did not move until 4 us after EN, then rose fast and overshot by 8% at 100 uA and by 15% at no load. The no-load overshoot decayed only through the divider, so the output was still 0.2 V high at 14 us.

## Cause

While disabled, the amplifier's first-stage output was clamped to ground and the pass gate was pulled to VPUMP. After EN the first stage had to lift its output from ground to the second stage's threshold, and the Miller loop then slewed the gate down by more than 1 V at the tail current over the Miller capacitor (0.4 V/us). By the time the pass device conducted, the soft-start reference had nearly finished its rise, so the loop slewed from saturation.

## Fix

The disable switch now ties the first-stage output to the mirror's gate voltage instead of ground, so the second stage starts at its operating point. The pass gate is parked at the gate voltage of a replica PMOS carrying 1 uA while EN is high and VPUMP is still low, so the loop slews only the last few hundred mV. A separate pull-up holds the gate at VPUMP while EN is low, when the replica carries no current. The Miller capacitor went from 10 pF to 5 pF and the tail current doubled, before the corner-based search took over the sizes. The core testbench then gave 5.1 us from EN to the 2% band with no overshoot at the nominal corner.

## Later failure

The replica was first a tenth of the pass device. In the whole circuit the parked pass device then carried up to 90 uA before the core was enabled, and VREG rose to 0.66 V at typical ahead of the soft start. The replica's 1 uA was not the only current at its node, because the amplifier's output stage is biased while parked and any imbalance between its NMOS and PMOS flows into the replica, ten times over in the pass device. The replica is now the pass device's own size, so the imbalance reaches the pass device once, not ten times.

## Leak while VPUMP ramps

The full-size replica did not remove the failure. In hand-run copies of the re-enable testbench (2026-12-25, schematic), VREG was 0.76 V at slow, 0.65 V at typical and 0.60 V at fast when the core's enable set at the start after power-up. Device currents at typical, 1 us after EN, showed the amplifier's output NMOS sinking 28 uA against 11 uA from its PMOS load: while VPUMP ramps at about 1.5 V/us the Miller capacitor couples the rising pass gate into the first-stage output, so the parked output stage pulls the gate down, and the replica can only hold the gate one threshold under VPUMP at the current that flows through it.

| Attempt | VREG when the core enables, typical (V) | Result |
|---------|------------------------------------------|--------|
| As committed, park switch 2 um wide | 0.65 | |
| Park switch 8 um wide | 0.40 | less, not held off |
| Park switch 20 um wide | 0.33 | less, not held off |
| First-stage output clamped to ground while disabled, with the replica park kept | 0.0008 | settle 8.23 us at slow; a top plate 0.310 V over its well at fast and 100 uA, because the core then started during the pump's soft drive |
| Core enable waits for the pump's full drive as well, first stage parked as committed | 0.82 at 100 uA, 1.13 at 0 uA | worse, the longer wait lets the leak run longer |
| Full-drive wait, second stage held off and the amplifier's bias turned off while the core waits | 0.29 at 100 uA, 0.42 at 0 uA | the Miller capacitor's charging current still flows through the replica |
| As the last, with the pass gate held at VPUMP until the VPUMP detector trips | 0.062 at 100 uA, 0.076 at 0 uA | committed |

The last two rows come from `signoff sim signoff/jars.toml pump --corner typical` (2026-12-25, schematic), and the full-drive row from the same bench one edit earlier.

## Fix

The parked stage cannot hold the gate while VPUMP ramps, because the gate's capacitance to any grounded node draws a current that only the replica can supply, and the pass device mirrors it. The core now does three things while it waits:

- The gate is held at VPUMP by two series PMOS until the VPUMP detector trips (the regulator control's VOK) and as long as the core is not enabled, so the fast part of the ramp leaves the pass device off.
- The second stage's input n1 is held at ground and the amplifier's bias node at VPUMP, so the amplifier draws nothing and the replica alone sets the gate once the detector has tripped.
- The core's enable also waits for the clock generator's full drive (FULL), so the soft start never loads the pump while its plates are driven softly.

VREG when the core's enable sets is now 0.0005 V to 0.196 V over the three sign-off corners and both loads, highest at fast with no load (`pump` bench runs at the three corners, 2026-12-25, schematic). The own row `pass_hold` holds it at 0.3 V at most. The pass device is not fully held off after the detector trips: it carries about the replica's 1 uA while VPUMP finishes its ramp, which the README's ports section states. Waiting for full drive moved the start-up to 9.9 us to 10.3 us at the three corners, against 15 us.
