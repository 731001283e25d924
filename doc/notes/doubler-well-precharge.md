# Well precharge from a discharged start

The doubler testbench starts with VDD on and both top plates, both wells and VPUMP at 0 V. Before EN rises, each top plate charges from VDD through the junction of its precharge NMOS, which sits in a p-well tied to VDD. The plate-side selector cannot conduct until a plate is a PMOS threshold above VPUMP, so at first each well followed its plate only through the plate's own p+ junction. The plate led its well by 0.39 V at typical, a few nanoseconds into the run. The larger start-up figure hid this until the start-up edges were fixed.

## Fix

A 40 um g5v0d10v5 NMOS from VDD to each well, with its gate on VDD, lifts the well to about 1 V within a few nanoseconds. The follower turns off once the well is above VDD and its n+ junction to the substrate stays reverse-biased, so it plays no part after start-up. The forward bias before EN is now at most 0.26 V at every corner. It depends on the soft drivers too, since they hold the bottom plates down less firmly than the full drivers while the plates charge.
