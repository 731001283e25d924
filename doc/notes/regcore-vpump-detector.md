# VPUMP detector trip too high

In the corner-based search the output fell to 0 V at the corner sf, 1.89 V, -40 C when VPUMP was swept down to 3.13 V. The same sweep showed the regulator disabling itself whenever VPUMP was less than about 1.25 V above VDD at the cold corners.

## Cause

The detector that holds the pass device off until the pump is up is a PMOS with its gate on VDD and its source on VPUMP, against a 1 uA sink. With 4 um by 1 um it needed its full threshold plus some overdrive, so it tripped at VDD + 1.2 V to 1.27 V when cold. At the slow corner that left about 0.2 V between the trip and the lowest VPUMP of the headroom budget.

## Fix

The detector is now 80 um by 0.5 um, so 1 uA flows in weak inversion and the trip falls to VDD + 0.56 V (fs, 85 C) to VDD + 1.03 V (sf, -40 C). The search's line sweep was also made relative to the supply, from 2 VDD - 0.29 V to 2 VDD, because a VPUMP of 3.13 V with VDD at 1.89 V does not occur.
