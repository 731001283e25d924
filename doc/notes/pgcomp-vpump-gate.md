# VPUMP-low gate of the power-good comparator

PG is held low while VPUMP is too low for the comparator to decide. The comparator itself keeps its trips within 3 mV of their values at 3 V down to a VPUMP of 2.5 V at all three corners (tap swept at 10 mV/us with VPUMP held at fixed levels, read before the gate, schematic), so the gate must close above about 2.6 V and open below the lowest loaded VPUMP, 3.13 V at 145 uA at the slow corner. The first gate was a small PMOS detector (XMD) with its gate on VDD, which had to outrun a weak NMOS pull-down before PUMPLOW fell and the output NOR could release PG.

## What failed

Under an overload that pulls the output down, VPUMP sags with the load and carries the pump's 20 MHz ripple. As it passed the detector's trip, PG chattered. The pgcomp_sag testbench sags VPUMP at 25 mV/us with 80 mV of ripple, first with the tap held at 2.8 V in VREG terms and then with VREG following 0.2 V below VPUMP. Run by `signoff sim` on the comparator netlist from before this fix, it counted these PG edges (schematic):

| Corner | First sag, tap at 2.8 V | Second sag, VREG 0.2 V below VPUMP |
|---|---|---|
| typical | 8 | 4 |
| slow | 2 | 2 |
| fast | 6 | 4 |

At typical PG fell at 23.546 us, rose at 23.562 us and fell again at 23.587 us, and it did the same on the way back up. In the second sag at typical it first fell with VREG at 2.564 V, inside the comparator's hysteresis, so the gate alone caused the chatter.

## Cause

The detector compared VPUMP with VDD plus a threshold and had no hysteresis. While the mean VPUMP sat within the 80 mV of ripple around the trip, every ripple cycle crossed it, and PUMPLOW followed each crossing.

The comparator's own path was cleared as a cause. In a copy of the pgcomp testbench with 300 mV of ripple on VPUMP instead of 80 mV, it still gave exactly two edges at every corner as the tap crossed at 4 mV/us, and its trips moved by at most 6 mV (schematic).

## First fix

The first fix gave the detector hysteresis and a filter:
- XMK6 adds a second pull-down of about 0.8 uA while PUMPLOW is high, so the detector must carry about six times the current before it releases PG. Once released, the extra pull-down turns off, so the gate opens about 0.2 V above the point where it closes.
- XRF (about 50 kohm) and XCF (1.25 pF) feed the detector from a filtered copy of VPUMP. The 80 mV ripple is cut to 9.6 mV at the detector, and the larger current through XRF while the pump is low adds about 40 mV of hysteresis.

The detector sits in its own well on the filtered node, so its source junction never forward-biases while VPUMP is emptied faster than the filter can follow.

Figures from `signoff sim signoff/jars.toml pgcomp_sag --corner CORNER --samples 0` on the schematic. The gate levels are the mean VPUMP at which PG falls and rises in the first sag.

| Corner | Gate closes | Gate opens | Edges, first sag | Edges, second sag |
|---|---|---|---|---|
| typical | 2.768 V | 2.972 V | 2 | 2 |
| slow | 2.830 V | 3.006 V | 2 | 2 |
| fast | 2.723 V | 2.943 V | 2 | 2 |

With the ripple raised to 300 mV, 400 mV and 500 mV peak to peak in a copy of that testbench, the gate still gave two edges in each sag at all three corners. With hysteresis alone and no filter it chattered again at 400 mV at typical and fast (schematic).

## Falling trip under a fast sag

The comparator takes about 0.5 us to 0.8 us to fall once the tap passes its falling trip at 25 mV/us to 100 mV/us, so the falling trip moves down with the slew of VREG. Sweeping the tap down at 4, 25 and 100 mV/us with VPUMP at 3.3 V gave falling trips of 2.532 V, 2.510 V and 2.478 V at the fast corner, with 80 mV of ripple (schematic). The rows hold the trips at 4 mV/us, so you should expect PG to fall up to about 50 mV lower in VREG when an overload pulls the output down at around 100 mV/us.

## At the crossings

The detector on VDD plus a PMOS threshold, with the hysteresis and filter above, missed both gate rows at the crossings of the specification's ranges (`make crossings` on the schematic, before this fix):

| Crossing | Gate closes | Gate opens |
|---|---|---|
| ss, 1.71 V, 85 C | 2.585 V | 2.782 V |
| ff, 1.89 V, -40 C | 2.968 V | 3.192 V |
| ff, 1.71 V, 85 C | 2.517 V | 2.719 V |

Its trip moved with VDD and with the PMOS threshold over process and temperature, 0.45 V in all, which with 0.2 V of hysteresis does not fit between 2.6 V and 3.1 V.

The gate is now a comparator of VPUMP against the reference. A divider of 18.5 units of about 50 kohm from the filtered VPUMP feeds a small comparator with a low-threshold NMOS pair and PMOS mirror, run from VDD so that it holds PUMPLOW high while VPUMP is low. While the pump is low, an NMOS shorts the half unit at the divider's foot, so the gate opens at 1.2 V x 18/8 plus the filter's drop and closes about 0.1 V lower.

Two first cuts failed on the way. With standard-threshold devices the input pair ran in triode at the slow corner and the gate closed at 2.594 V. With the filter capacitor on the divider's tap instead of ahead of the divider, the hysteresis step reached the tap only through its 230 ns time constant, and PG toggled four to six times in each sag at typical and at the fast crossings.

Figures from `signoff sim build/crossings/jars-crossings.toml pgcomp pgcomp_sag pgcomp_trip --samples 0` at the three corners and five crossings (schematic): the gate closes at 2.762 V to 2.784 V and opens at 2.861 V to 2.882 V, with two edges in each sag and every power-good row met.

The note "Pump edges at the VPUMP-low gate" describes a later change to the gate's filters and hysteresis, made for the steps of the ripple under an overload.
