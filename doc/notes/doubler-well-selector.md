# Doubler well selector at start-up

Each transfer PMOS well is held at the higher of VPUMP and its own top plate by two PMOS switches. The first version gated the plate-side switch from the opposite top plate. In a start from a discharged pump, the top plate then rose 1.1 V above its well for a fraction of a nanosecond on the first edges (plate_fwd_v on the doubler testbench, typical corner).

## Cause

The opposite plate falls during the same edge, so the switch only turns on halfway through an edge that lasts about 0.2 ns. The well is tied to VPUMP and to the substrate through its junctions, so it cannot follow the plate by coupling alone.

## Change

The plate-side switch is now gated from VPUMP and widened to 40 um. It is already on while VPUMP is low, which lowered the forward bias to 0.90 V at typical and 0.71 V at slow.

## Open

This is still above the 0.3 V target. The worst edge comes midway through the start-up, when VPUMP is close to the precharged plate and both switches are off as the edge begins. Drivers ten times weaker (a 1.5 ns edge) only reach 0.5 V and double the reverse conduction of the precharge pair, so slower edges on their own do not close it. You should expect this row to need a change in the start-up sequence, for example a weak drive segment for the first microseconds after EN, rather than a larger selector.
