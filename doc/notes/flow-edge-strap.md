# Power strap at the core edge of the test-mode logic

The first run of the test-mode logic through the stock OpenROAD flow sized the die from `CORE_UTILIZATION = 30`. The last met4 strap of the power grid then fell on the core's edge, and its via stack sat beside the edge pins on met3. The detailed router left 4 met3 spacing violations there that it never cleared, so `violations` was 4.

## Cause

The core that the utilisation gave was small, and the stock grid's last strap fell on its boundary, next to the pins that the I/O placer puts on the die edge. The core was not moved away from the die edge.

## Fix

`flow/config.mk` gives the die and core areas directly (an 80 um die with the core 10 um inside it), so no strap lands beside an edge pin. The flow bench now reports no routing, antenna or KLayout DRC violations, with 67 ns of setup slack and 0.16 ns of hold slack at the slow and fast corners (sign-off run of the complete design, 2026-12-25).
