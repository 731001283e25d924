# P+ diffusion too far from an n-well tap in the drawn core

Magic's full rules reported 13 errors of LU.3 (p+ diffusion more than 15 um from an n-well tap) on the first complete drawing of the regulator core, in the drains and sources of the upper PMOS row next to the middle channel. KLayout's deck reported none of them. The run was `signoff run` on the regulator core's configuration with `--only drc`.

## Cause

The PMOS well is 52 um tall and its only tap was the n+ ring round its edge. The rows face each other across the routing channel, so the inner ends of the upper row's diffusions, in the bias mirror and the west input dummy, were more than 15 um from every side of the ring.

## Fix

An n+ tap strip runs across the well through the middle of the channel, at the height of the GATE track, and joins the ring in local interconnect at both ends. The channel carries only metal 2 and metal 3 there, so no track moved. The next DRC run was clean apart from the metal 3 areas described in the note on via landings.
