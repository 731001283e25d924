# Soft start from a mirror, with a handover to VREF

The amplifier's reference VREFSS sits on a 20 pF capacitor that a PMOS mirror charges from VDD, so VREF supplies no charge during the ramp. A pair in regctl compares VREFSS with a filtered copy of VREF. Its VREF side carries one unit of a 0.86 uA tail, its VREFSS side five units, and eight PMOS units mirror the VREF side's current into the capacitor. The ramp therefore runs at about 6.5 uA until VREFSS comes within some 0.35 V of VREF and then slows. Once the VREFSS side carries four times the VREF side's current, 8 mV to 11 mV below VREF, a latch stops the mirror and closes a switch that joins VREFSS to VREF through 100 kohm. VREF then supplies only the last few millivolts, and the final VREFSS equals VREF with no current flowing. The latch is cleared with the internal enable (dis_v), which also empties the capacitor, so every restart ramps from the mirror again.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Core enable to handover (us) | 4.7 | 4.5 | 4.9 |
| VREFSS at the handover (V) | 1.1910 | 1.1914 | 1.1903 |
| VREF pin current with EN low (uA) | 0.0 | | |

The first two rows come from hand-run copies of the pump testbench at 100 uA with the extracted core (2026-12-25), and the last from the recovery bench (`signoff sim signoff/jars.toml recovery --corner typical --at iload=1e-4 --at test=0`, 2026-12-25, schematic of regctl).

## What failed on the way

A comparator tail that was switched on with the ramp kicked its input's gate charge into VREF. In a hand-run core testbench (regctl and the regulator core as schematics, VPUMP from a source behind 1.2 kohm and 100 pF, typical) VREF moved by 21 mV when the tail turned on, because the bench's 10 kohm source turns 0.2 uA into 2 mV. The tail now runs whenever VDD is up, and VREF reaches the pair through 100 kohm and 0.5 pF. The handover switch injected its channel charge into the resistor's end and moved VREF by 2.6 mV when it closed and 4.2 mV when it opened, until a 0.5 pF capacitor was placed on that node.

The first ratios were set by width alone. A 6 um PMOS carried 2.76 uA for 1 uA in a 1 um diode, and a 16 um NMOS 5.5 uA for 0.5 uA in a 2 um one (single devices at typical), because the kit's models fall into other width bins. The comparator then tripped 64 mV below VREF. Every ratio is now built from separate unit devices.

A ramp that ran at full rate up to the handover overshot. In the same core testbench at the fast corner with no load the output peaked at 2.8306 V, against 2.8050 V with the former RC soft start. The output starts 1.5 us to 2 us behind the reference and catches up only after the ramp has stopped, and the loop then overshoots by about 28 mV, which the RC hid because its reference was still 25 mV short of its final value at that moment. A faster linear ramp made it worse (2.858 V with twice the current). The narrow, long pair now slows the ramp over the last 0.35 V, and the whole circuit peaks at 2.8156 V at the fast corner with no load (hand-run copy of the pump testbench, extracted core).

## VREF moved by the power-good comparator

The power-good comparator took VREF on the gate of its PMOS input pair, whose source and well follow VPUMP, and the recovery testbench still failed its VREF rows after the soft start was repaired. Feeding the comparator's reference from a separate 1.2 V source in a hand-run copy of the recovery testbench showed the split.

| Window | Recovery testbench (mV) | Comparator on its own source (mV) |
|---|---|---|
| EN to the first event | 3.34 | 0.77 |
| Load step | 1.85 | 0.28 |
| Overload | 16.79 | 0.35 |
| 3 us clock pause | 16.51 | 0.22 |
| 10 us clock pause | 29.37 | 0.48 |

Both columns come from the recovery testbench at typical, 100 uA and TEST low (2026-12-25, extracted core, schematic of regctl), the second from a hand-run copy. The comparator's reference input now reaches its input pair through 500 kohm with 4 pF to ground, so the charge that VPUMP couples through the pair stays on the 4 pF and leaks back into VREF over about 2 us. The recovery testbench at typical then moved VREF by 0.69 mV after EN, 0.26 mV in the load step, 0.70 mV in the overload and 0.70 mV in each clock pause (`signoff sim signoff/jars.toml recovery --corner typical --at iload=1e-4 --at test=0`, 2026-12-26).
