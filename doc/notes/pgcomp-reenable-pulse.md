# Power-good pulse at re-enable

In the whole circuit at typical with no load, EN was pulsed low for 2 us after regulation. When EN rose again, PG went high for 190 ns while VREG was still at 14 mV, and then fell. The test mode would have counted that pulse as power-good.

## Cause

The comparator's 2 uA bias was switched off with EN, so its output node kept the last decision (above) while EN was low. VPUMP was still high, so the pump-low detector did not hold PG. When EN rose, the output NOR released PG before the comparator's bias had returned and its decision had flipped.

## Fix

The comparator's bias from the regulator core is no longer switched by EN, so the decision tracks VREG while EN is low and is already below when EN rises. An NMOS also clears the comparator's output node while EN is low, in case VPUMP has collapsed during a long disable. The re-enable testbench now shows PG staying low until 3.5 us after the second EN edge.
