# Doubler well selector at start-up

Each transfer PMOS well is held at the higher of VPUMP and its own top plate by two PMOS switches. The first version gated the plate-side switch from the opposite top plate. In a start from a discharged pump, the top plate then rose 1.1 V above its well for a fraction of a nanosecond on the first edges (plate_fwd_v on the doubler testbench, typical corner).

## Cause

The opposite plate falls during the same edge, so the switch only turns on halfway through an edge that lasts about 0.2 ns. The well is tied to VPUMP and to the substrate through its junctions, so it cannot follow the plate by coupling alone.

## Change

The plate-side switch is now gated from VPUMP and widened to 40 um. It is already on while VPUMP is low, which lowered the forward bias to 0.90 V at typical and 0.71 V at slow.

## Start-up edges

The remaining forward bias came from the edges themselves. While VPUMP is between about 1 V and 2.5 V, each well rests a threshold above VPUMP during its plate's low phase, and the plate then passes it in 0.2 ns. No selector width closed this, and neither did boosting the selector gates (see the note on the boosted selector gates). The clock generator now drives the plates through about 1.8 kohm for the first microseconds after EN, and the plate-side selector is 80 um wide so that it follows the softer edge. The worst figure is now 0.28 V at the fast corner. The note on the soft start describes the hand-over to full drive.
