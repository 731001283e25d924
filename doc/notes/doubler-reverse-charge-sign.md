# Reverse charge in the doubler testbench

The doubler testbench integrates the current of each transfer PMOS while it conducts from VPUMP back into its flying capacitor. The first version selected negative values of the instance current and printed a reverse charge of exactly zero at every corner.

## Cause

The kit's PMOS reports `@m...[id]` as a magnitude, whichever way the channel conducts. A DC check with the drain 0.2 V above and then 0.2 V below the source gave the same positive value.

## Fix

The testbench now takes the direction from the terminal voltages and counts the current only while VPUMP is above the device's own top plate. Note that the same holds for any `[id]` probe you add on these devices.
