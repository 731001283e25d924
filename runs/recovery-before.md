# Recovery bench on the design before the repairs, 2026-12-25

Command: `make`, then `signoff sim signoff/jars.toml recovery --corner C --at iload=1e-4` for C in typical, slow and fast, on the design of commit a562d26 (regulator core extracted from its layout, capacitance only; the other blocks as schematics). Each run took about 7 min on one thread. The deck is the recovery bench: EN at 1 us, the load steps from 100 uA to 0 at 13 us and back at 19 us (10 ns edges), a 1 kohm overload on VREG from 25 us to 30 us, and CLK held low from 46.07 us to 49.07 us and from 65.07 us to 75.07 us, with EN high throughout. Each event's window runs from its start to the start of the next event (the last to 91 us), and its time back within 2% is counted from its release.

The design had no TEST pin on its analog top level and no test load. The run at the slow corner with TEST high was therefore made on commit 55611e7, which only wires TEST to the regulator's control, where it switches nothing: `--corner slow --at iload=0 --at test=1` is a run at no load, and its figures are in the last section.

| Figure | Typical | Slow | Fast | Own limit |
|---|---|---|---|---|
| VREF pin current with EN low (uA) | 17.59 | 16.45 | 19.19 | at most 0.1 |
| VREF's largest step after EN (mV) | 177.7 | 165.8 | 193.9 | at most 2 |
| VREG before the events, mean of 11 us to 13 us (V) | 2.7615 | 2.7681 | 2.7644 | |
| Top-plate bias over its well after EN (V) | 0.255 | 0.232 | 0.267 | at most 0.3 |
| Load step: VREG highest, lowest (V) | 2.8644, 2.7261 | 2.8511, 2.7401 | 2.8814, 2.7073 | 2.741 to 2.863 |
| Load step: VREF's largest step (mV) | 1.99 | 2.41 | 1.70 | at most 2 |
| Load step: PG rises, falls | 0, 0 | 0, 0 | 0, 0 | none |
| Overload: VREG highest, lowest (V) | 3.3876, 0.7572 | 3.1966, 0.4576 | 3.5750, 0.8097 | at most 2.863 after release |
| Overload: lowest VPUMP (V) | 1.517 | 1.473 | 1.642 | |
| Overload: top-plate bias at the restart (V) | 0.559 | 0.582 | 0.622 | at most 0.3 |
| Overload: VREF's largest step (mV) | 17.8 | 15.0 | 19.4 | at most 2 |
| Overload: time back within 2% (us) | 6.07 | 5.98 | 6.19 | at most 15 |
| Overload: PG rises, falls | 1, 1 | 1, 1 | 1, 1 | one each |
| 3 us pause: VREG highest, lowest (V) | 3.2857, 1.9295 | 2.9900, 1.7159 | 3.4751, 2.0948 | at most 2.863 after restart |
| 3 us pause: lowest VPUMP (V) | 1.949 | 1.889 | 2.107 | |
| 3 us pause: top-plate bias at the restart (V) | 0.550 | 0.468 | 0.638 | at most 0.3 |
| 3 us pause: VREF's largest step (mV) | 17.3 | 14.1 | 18.0 | at most 2 |
| 3 us pause: time back within 2% (us) | 4.29 | 3.73 | 3.94 | at most 15 |
| 3 us pause: PG rises, falls | 1, 1 | 1, 1 | 1, 1 | one each |
| 10 us pause: VREG highest, lowest (V) | 3.3347, 0.5108 | 3.0996, 0.3732 | 3.5455, 0.6946 | at most 2.863 after restart |
| 10 us pause: lowest VPUMP (V) | 1.158 | 1.247 | 1.037 | |
| 10 us pause: top-plate bias at the restart (V) | 0.614 | 0.464 | 0.764 | at most 0.3 |
| 10 us pause: VREF's largest step (mV) | 30.9 | 25.1 | 34.4 | at most 2 |
| 10 us pause: time back within 2% (us) | 5.13 | 4.80 | 4.99 | at most 15 |
| 10 us pause: PG rises, falls | 1, 1 | 1, 1 | 1, 1 | one each |

## Failures

- The VREF pin carries 16 uA to 19 uA while EN is low, and VREF steps by 166 mV to 194 mV after the enable, because the soft start's resistor hangs from VREF to a capacitor held at ground.
- VREF still moves by 1.7 mV to 2.4 mV in the load step's window, the tail of the soft start's RC charge from VREF, and by 14 mV to 34 mV in the overload and pause windows, while VPUMP collapses. This run does not separate the path by which VPUMP reaches VREF.
- Every restart after the overload and after both pauses is at full drive on a drained VPUMP, and a top plate rises 0.46 V to 0.76 V over its well.
- VREG overshoots to 2.99 V to 3.58 V after every release and restart, with PG high, and the load step takes VREG outside 2.741 V to 2.863 V at every corner.
- VREG had not reached its final value when the events began (2.762 V to 2.768 V at 11 us to 13 us), because the soft start's RC from VREF has a time constant of about 1.3 us.

## Slow corner with TEST high and no test load

Commit 55611e7, `signoff sim signoff/jars.toml recovery --corner slow --at iload=0 --at test=1`. With no test load this is the bench at no load, and the load step changes nothing.

| Event | VREG highest (V) | VREG lowest (V) | Lowest VPUMP (V) | Top-plate bias (V) | VREF step (mV) | Back within 2% (us) | PG rises, falls |
|---|---|---|---|---|---|---|---|
| Enable | | | | 0.232 | 165.9 | | |
| Load step | 2.8004 | 2.7942 | 3.338 | -0.121 | 0.75 | 0 | 0, 0 |
| Overload | 3.3437 | 0.4740 | 1.475 | 0.578 | 15.0 | still out at 46 us | 1, 1 |
| 3 us pause | 2.8164 | 2.5321 | 2.671 | 0.362 | 10.8 | 0.46 | 1, 1 |
| 10 us pause | 3.3421 | 1.9182 | 1.915 | 0.454 | 14.4 | still out at 91 us | 1, 1 |

VREF pin current with EN low 16.45 uA. With no load the divider alone discharges the 200 pF, so after the overload and the 10 us pause VREG stays above its 2% band until the end of the window.
