# Boosted selector gates

One version gated each plate-side selector from a node that a 2 pF MIM capacitor coupled to the opposite bottom plate, with a cross-coupled PMOS pair restoring both nodes to VPUMP. The gate then fell as its plate rose, so the selector conducted with a volt of overdrive instead of none, and the dead band of a threshold between the plate and VPUMP disappeared.

## Failure

With the soft start in place, the boosted version met 0.3 V on the plates at every corner, but VPUMP rose up to 1.06 V above a well at the slow corner. The soft edges swing the bottom plates by only 1.1 V to 1.5 V, which is close to the PMOS threshold when cold, so the restore pair stopped working. A gate node then drifted low and kept its selector on while the plate fell, dragging the well below VPUMP. The drain junction of the transfer PMOS, which is on VPUMP, was then forward-biased for hundreds of nanoseconds. The same effect appeared at every corner when EN fell, because both bottom plates then go low and neither boosted gate rises.

## Fix

The boost was removed. The selectors are gated from VPUMP again and the soft start alone keeps the plates within 0.3 V of their wells. With this version VPUMP stays within 0.17 V of each well at every corner. You should check VPUMP against both wells as well as the plates if you change the selectors again, since the testbench figure covers only the plates.
