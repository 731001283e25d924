# Pull-down length in the VPUMP detector

The VPUMP detector of the power-good comparator is a g5v0d10v5 PMOS with its source on VPUMP and its gate on VDD. It must overcome a weak, always-on NMOS pull-down before PG can rise.

## What failed

The first netlist drew the pull-down as one nfet_g5v0d10v5 of 0.42 um by 100 um. ngspice stopped before the transient with "could not find a valid modelname" for that device.

## Cause

The kit's g5v0d10v5 models are binned by length, and the longest bin ends at 20.2 um. No model covers a 100 um channel.

## Fix

The pull-down is now five devices of 0.42 um by 20 um in series (XMK1 to XMK5), each with its gate on VDD. The stack sinks about 0.2 uA. When you need a longer g5v0d10v5 channel, stack devices of at most 20 um in the same way.
