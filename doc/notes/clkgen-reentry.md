# Re-entry of soft drive after a loss of VPUMP

The clock generator counts its drive steps in CLK edges. A six-bit ripple counter of static flip-flops counts the rising edges after EN. The plates get soft drive for the first 32 edges and medium drive for the next 16, and full drive starts on the 48th edge, where bits 4 and 5 also gate the counter's clock off. At 10 MHz that gives 3.2 us of soft drive and 1.6 us of medium drive. A pause of CLK stops the count where it is, so the drive cannot step up while the pump is idle.

The counter is cleared while EN is low and once after each loss of VPUMP. The latch `armed` sets when FULL is high while LOSS is low, and clears when FULL is low while LOSS is high or EN is low. A loss while `armed` is set clears the counter, FULL falls and clears `armed`, and the count starts again from soft drive. If VPUMP is still low when the count reaches full drive again, `armed` stays clear, so the sequence does not repeat until VPUMP has come good with FULL high. The regulator's internal enable is cleared while FULL is low, so the core parks its pass device and its soft start starts over at each re-entry, as after EN.

## VPUMP detector

LOSS is the inverse of VOK at VDD level. The detector compares VPUMP with 2 VDD: its PMOS sees VPUMP less its gate voltage, and its sink copies the current of a matched PMOS whose gate sees VDD. The gate sits about 0.35 V below VDD while EN is high, and 0.2 V lower still while VOK is high. VOK is buffered from the detector's output so that the core's wiring does not slow the detector.

| Corner | VOK rises at | VOK falls at | Hysteresis |
|---|---|---|---|
| typical | 3.277 V (2 VDD - 0.323 V) | 3.049 V (2 VDD - 0.551 V) | 227 mV |
| slow | 3.077 V (2 VDD - 0.343 V) | 2.865 V (2 VDD - 0.555 V) | 212 mV |
| fast | 3.512 V (2 VDD - 0.268 V) | 3.266 V (2 VDD - 0.514 V) | 245 mV |

The trips are mean VPUMP with 80 mV of 20 MHz ripple on it, from the detector testbench on the schematic (`signoff sim signoff/jars.toml detector --corner CORNER`). LOSS changes exactly once each way there. The ripple of VPUMP at 100 uA is 33 mV at typical and 37 mV at slow in the pump testbench, so the hysteresis is more than five times the ripple.

The rising trip must stay below the pump's unloaded output under full drive (2 VDD - 0.04 V at slow in the doubler testbench), because the core waits for VOK. It must also stay below 2 VDD - 0.29 V, where the corner-based search runs the core on a stiff VPUMP, so that those DC runs have a single operating point. The falling trip must stay below the lowest VPUMP of normal operation, about 3.14 V at slow during the soft start at 100 uA.

## First version

The first version kept the detector's PMOS gate on VDD, so it tripped at VDD + |Vtp| (2.93 V at slow), and added 0.23 V of hysteresis below that. On the recovery testbench at typical and 100 uA, `plate_fwd_restart_v` was 0.526 V. It came from the overload and not from a restart. VPUMP fell at about 0.7 V/us with the plates still at full drive, and the forward bias grew on every edge until it passed 0.3 V with VPUMP near 2.89 V, while LOSS rose only at 2.47 V. After the 10 us pause the first soft edge met a VPUMP of 1.89 V and gave 0.306 V, because VPUMP had been parked near 2.5 V and discharged further during the pause.

A trip at VDD + |Vtp| lies 0.3 V below the pump's output at 100 uA at slow but about 0.8 V below it at fast, while the forward bias under full drive grows with the distance of VPUMP below 2 VDD. The detector now follows 2 VDD, which moves the falling trip to about 3.05 V at typical, and its output is buffered.

## Results

Recovery testbench at 100 uA, schematic with the extracted core (`signoff sim signoff/jars.toml recovery --corner CORNER --at iload=1e-4 --at test=0`).

| Figure (V) | Typical | Slow | Fast |
|---|---|---|---|
| plate_fwd_overload_v | 0.257 | 0.250 | 0.192 |
| plate_fwd_pause3_v | 0.126 | 0.210 | 0.061 |
| plate_fwd_pause10_v | 0.260 | 0.284 | 0.156 |
| plate_fwd_restart_v | 0.260 | 0.284 | 0.192 |
| plate_fwd_enable_v | 0.251 | 0.242 | 0.265 |
| vpump_min_pause10_v | 2.254 | 1.976 | 2.535 |
| vreg_max_overload_v | 2.800 | 2.800 | 2.800 |

The smallest margin is the restart after the 10 us pause at slow. VPUMP is parked at the falling trip and drops to 1.98 V during the pause, drained by the bias currents that stay on from VPUMP, so the first soft edge meets it in the range where the wells rest a threshold above VPUMP. If you add a load on VPUMP that stays on while the core is parked, check this restart first. The overload still pulls VPUMP down under full drive for about 0.1 us before the detector falls, and at slow VPUMP drops by 0.4 V in that time.

Because the core now parks at each loss, VREG no longer overshoots after the overload and the pauses. It falls under the load while the core is parked (to 0.10 V after the 10 us pause at slow) and comes back with the soft start, within about 5 us after the overload and about 10 us after the pauses.

## Start-up dip at the slow corner

The falling trip at 2 VDD - 0.55 V (2.87 V at slow) meets the recovery testbench's restart row at every corner, but at slow and 100 uA the regulator's soft start pulls VPUMP down to 2.815 V for a few hundred nanoseconds, 2.3 us after full drive (a hand-run copy of the pump testbench that prints VPUMP's minimum). That is 50 mV under the falling trip, and LOSS stays low only because the dip is short. A trip lowered to 2 VDD - 0.7 V (2.69 V at slow) clears the dip by 0.12 V, but then the 1 kohm overload drains VPUMP under full drive before LOSS rises, and a top plate rose 0.370 V, 0.331 V and 0.304 V over its well at typical, slow and fast (recovery testbench, hand-run). The committed trip is the first of the two, and the dip stays on the pending list until the regulator core's current limit keeps an overload from draining VPUMP, which lets the trip move down.
