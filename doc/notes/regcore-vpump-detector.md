# VPUMP detector and the core's enable

The regulator core holds the pass device off until EN is high and VPUMP is up. Two failures came from the detector that decides when VPUMP is up.

## First failure

In the corner-based search the output fell to 0 V at the corner sf, 1.89 V, -40 C when VPUMP was swept down to 3.13 V. The detector (a 4 um by 1 um PMOS with its gate on VDD against a 1 uA sink) trips at VDD + 1.2 V to 1.27 V when cold, and the core's enable followed it both ways, so any VPUMP below the trip switched the regulator off. The first fix widened the detector to 80 um by 0.5 um, which lowered the trip to VDD + 0.56 V to 1.03 V.

## Second failure

With the lower trip the whole circuit overshot by 2.3% at the fast corner with no load (pump bench, peak 2.863 V). The clock generator's soft plate drive holds VPUMP on a plateau near 2.6 V for the first 3 us, so the core started on the plateau. VPUMP then stepped up by 1 V when the plate drivers reached full strength, in the middle of the soft start, and the pass gate could not follow. At 100 uA the loaded VPUMP also sagged below the trip, the enable dropped and the soft start restarted.

## Fix

The core's enable is now a latch: it sets once EN is high and VPUMP passes the trip, and it clears only when EN falls, so a dip of VPUMP never restarts the soft start. With the latch the trip can sit high, so the detector is back to 4 um by 1 um and trips at VDD + 0.87 V to 1.27 V over the 17 corners (the run record "VPUMP detector trip over the 17 search corners"), above the pump's soft-start plateau and below its unloaded output. The search's line sweep was also made relative to the supply, from 2 VDD - 0.29 V to 2 VDD, because a VPUMP of 3.13 V with VDD at 1.89 V does not occur. The pump bench then peaked at 2.8005 V at most over the three sign-off corners and both loads.
