# Bias pins left unconnected in the regulator core

The first loop-gain run of the regulator core gave a phase margin of -21 deg with a loop gain of only 19 dB at 1 Hz, and the DC output sat 100 mV high. The operating point showed the amplifier's branch currents in picoamperes.

## Cause

Two slips of the same kind. In `ea` the PMOS bias diode sat on an inner net instead of the IB port, and in `regcore` the NMOS diode that sinks IBIAS sat on an inner net instead of the IBIAS port. The amplifier ran on leakage, and regulation still looked plausible at DC because the loop closed through the leakage currents.

## Fix

Both diodes now sit on their ports. After a change to a bias path, you should print the branch currents of the amplifier at the operating point before reading any loop figure.
