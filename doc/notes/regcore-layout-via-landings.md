# Metal 3 landings below the minimum area

KLayout (m3.6) and Magic (met3.6) both reported metal 3 areas under 0.24 um2 in the first complete drawing of the regulator core, at three places: the stacked vias that bring VPUMP from the gate capacitor's bottom bus to the PMOS ring, the via that brings VSENSE up to the feed-forward capacitor's bottom bus, and the DISH track, which was a single via wide. The run was `signoff run` on the regulator core's configuration with `--only drc`.

## Cause

Each via 2 and via 3 was drawn with a metal 3 landing of 0.4 um by 0.4 um, which is 0.16 um2. Where the landing is part of a track the track supplies the area, but a landing that stands alone in a via stack is too small.

## Fix

Every metal 3 landing is now 0.5 um by 0.5 um (0.25 um2), and the DISH track runs 1 um past its via. The landings still clear the neighbouring tracks, which are 1 um apart, by 0.55 um. The next DRC run passed in both decks.
