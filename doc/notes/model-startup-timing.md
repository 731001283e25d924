# Start-up timing of the real-number model

The first version of the model enabled the regulator as soon as VPUMP passed the VPUMP detector's trip. Its PG then rose about 3 us before the transistors' at the typical corner, although its output at 100 uA agreed.

## Cause

In the whole circuit the core's enable latch waits for the clock generator's full-drive flag (FULL) as well as for the detector. The detector trips about 1.9 us after EN, while FULL comes about 4.8 us after EN, so FULL sets the enable. Until then the doubler runs at soft drive with a much higher output resistance.

## Fix

The model bench measures the delay to full drive and the soft-drive output resistance in its unloaded load-line run, and the model enables the core only after that delay with VPUMP above the detector's level. The model's PG now comes 0.25 us to 0.59 us before the transistors' over the three corners (model bench, sign-off run of the complete design, 2026-12-25). What remains is the amplifier's wake-up of about 0.8 us after the enable, which the first-order loop leaves out; no row judges the model's start-up time.

Two faults of the model's own code were met on the way. Icarus 13 stopped with "operand width mismatch" on a `case` over strings in the parameter reader, which now looks names up in a table. The model's testbench started its clock before reading its plusargs, so a missing parameter file left a zero period and the run never ended; the clock now starts after the plusargs are read, and the model stops with `$fatal` on a missing or garbled file.

## Wake-up, soft drive and the test load

The model's power-good still came 2 to 7 cycles early, because the regulator wakes up about 0.8 us after its enable and the first-order loop left that out, and because the soft start was an RC. The model now counts the clock generator's drive steps in clock edges (the counts are read off the clock generator's own run), fits a load line to the pump in each step by least squares over clock-period means, ramps its reference at the soft start's fitted slope after a wake-up delay fitted from the regulator's start-up run, and carries the test load measured in a core run. Its power-good time is then within 0.11 cycles and 0.19 cycles of the transistors' at typical and slow (model bench, sign-off run of 2026-12-26 on commit 24b68b5).

Two fits failed on the way. The first fit of each drive step took three samples of VPUMP and solved for an exponential; a medium step that had already settled gave three equal samples and no solution, so the fit became a least-squares search over the time constant. At the fast corner the soft step's final value then hardly moved with load and its load line gave -3.9 ohm, which the model refused; a negative fitted resistance of a softer step is now taken as zero.
