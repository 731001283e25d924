# Soft start of the plate drivers

The clock generator drives the plates in three steps after EN rises. Small drivers behind a 1.6 kohm resistor run the pump until the first delay ends, about 3 us after EN. The full output pair then runs through small header and footer switches (about 500 ohm) until the second delay ends about 2 us later, and after that through the large header and footer, which add about 6 ohm. EN clears both delays within a few nanoseconds, so every re-enable starts soft, and the last edge before a stop is soft too.

| Phase | Drive in series with each plate | Ends |
|-------|---------------------------------|------|
| soft | about 1.8 kohm | first delay, 15 pF from about 400 kohm |
| medium | about 500 ohm plus the output pair | second delay, 5 pF from about 800 kohm |
| full | output pair plus about 6 ohm | EN falls |

## Failure at the hand-over

The first version went straight from the soft drivers to full drive after about 3 us. At the slow corner VPUMP was still about 2.3 V at that moment, because the soft drivers pump slowly when cold, and the first full-strength edge lifted a top plate 0.50 V over its well. The full edge moves the plate in 0.2 ns, so the overshoot over VPUMP is the whole remaining headroom divided between the transfer PMOS and the driver. A plate stays within 0.3 V of its well as long as the driver's resistance is at least about five times the transfer PMOS's while VPUMP is far from its final value.

## Fix

The medium step holds the drive near 500 ohm until VPUMP is within a few hundred millivolts of its final value, and the first delay is 1.5 times longer. At both hand-overs the plates now stay below their wells at every corner. The medium step was later lengthened to about 2 us for a re-enable, as the note on the plate bias after a re-enable describes.

## Testbench timing

Full drive now starts about 4.7 us after EN at the slow corner. The doubler testbench therefore measures its load line from 8 us to 9 us after a 0.5 us EN delay, and its first run lasts 20 us with the EN-low pulse from 10 us to 12 us, so that full drive is back before the run ends. Note that a load line measured before full drive reads about 25 mV low and shows the soft edges' skew.
