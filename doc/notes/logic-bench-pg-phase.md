# Power-good phase in the logic bench

The logic bench checks exact counts, so the model's PG must rise clear of a clock edge: RTL simulation shows no metastability, and an edge that coincides with PG makes the expected count a race. The first version raised EN at fixed phases of 0.5 ns, 30 ns and 70 ns after a rising edge. With the model's parameters at typical, PG followed EN by 8,226 ns, so EN at 70 ns put PG 96 ns after an edge, inside the bench's 5 ns guard, and the case failed.

## Cause

Fixed EN phases tie the bench to one parameter set of the model. Any change of the blocks moves the model's delay from EN to PG and so the phase at which PG lands.

## Fix

The bench first measures the model's delay from EN to PG, then places EN so that PG is due 25 ns, 50 ns and 75 ns after a rising edge, and the re-enable case with PG due at 50 ns. EN itself is kept 1 ns away from the clock's edges. The guard stays, so a delay that still lands PG on an edge fails the bench rather than passing it by chance.
