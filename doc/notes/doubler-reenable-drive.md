# Plate bias after a re-enable

The clock generator steps the plate drive from soft to medium to full after every rising edge of EN, as the note on the soft start of the plate drivers describes. The same timing must also hold when EN returns after a short low pulse, because VPUMP and the regulator output are then in a different state than after a discharged start.

## Failure

In the whole-circuit re-enable testbench at the slow corner, a top plate rose 0.42 V over its well at 20.40 us, 3.4 us after EN returned. That was on the first edges of full drive. The figure met 0.3 V at typical and fast.

While EN is low the clock stops with both bottom plates low, and VPUMP bleeds through the transfer PMOS to about 2.7 V at the slow corner. When EN returns, the regulator recharges its output from near 0 V at about 1 V/us, which takes roughly 200 uA from VPUMP. The soft drivers cannot supply that, so VPUMP falls during the soft phase instead of rising. The medium step of 0.5 us could not recover it, and full drive began with VPUMP far below its final value. After a discharged start the regulator waits for VPUMP, so the same hand-over happens with VPUMP much higher.

| VPUMP at slow (V) | Discharged start | Re-enable |
|-------------------|------------------|-----------|
| EN rises | 0 | 2.70 |
| soft to medium | 2.36 | 2.04 |
| medium to full | 3.07 | 2.50 |

## Fix

The second delay's resistor went from about 200 kohm to about 800 kohm, so the medium drive lasts about 2 us instead of 0.5 us. After a re-enable at slow, VPUMP is now 3.32 V when full drive starts, and that hand-over no longer sets the figure. Full drive starts about 4.7 us after EN from a discharged start at slow, which is still well before the doubler testbench measures its load line.

| Re-enable testbench, 0 uA | Slow | Typical | Fast |
|---------------------------|------|---------|------|
| plate_fwd_v (V), before | 0.421 | 0.286 | 0.267 |
| plate_fwd_v (V), after | 0.253 | 0.283 | 0.259 |

The figures before the change at typical and fast come from a hand-run copy of the testbench. At fast the figure is set by the first start, 0.4 us after EN. At slow and typical the worst remaining bias is at the soft-to-medium hand-over after the re-enable, where VPUMP is still held low by the regulator's recharge current. It leaves only 17 mV of margin at typical, so check this hand-over first if the regulator draws more during its restart.

## Later change

The regulator core now empties VPUMP while EN is low (the note "Overshoot after a re-enable"), so after a re-enable VPUMP starts near ground, as after power-up, and the regulator no longer loads the pump during its soft drive. The longer medium step stays; in the sign-off run of 2026-12-25 (schematic) plate_fwd_v after a re-enable is 0.233 V at slow, 0.279 V at typical and 0.265 V at fast.
