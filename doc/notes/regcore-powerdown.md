# Core nodes under ground while VPUMP is emptied

While EN is low, NMOS switches driven from VDD empty VREG and VPUMP. The pass gate follows VPUMP down by about 3 V, and the Miller capacitor (9.2 pF) dragged the amplifier's first-stage output n1, the mirror node nd and the bias node under ground, down to -0.73 V at slow for up to 1.4 us of each EN-low pulse. That forward-biases small n+ drains to the substrate beside the pixel array, about 20 pC per pulse (an estimate from the Miller capacitor's change of voltage). The enables that could clamp those nodes came from level shifters on VPUMP, which collapse with it.

## Fix

The regulator control now gives the core DISV, the inverted EN at VDD level, and NMOS clamps in the amplifier hold the low nodes at ground while EN is low. The clamps must conduct when their node goes negative, which a VDD-level gate does with margin, so the channel takes the Miller capacitor's discharge current instead of the drain junction.

Two cuts were needed. The first clamped n1, nd and the bias node, and left the capacitor's side of the nulling resistor (nz) at -0.65 V at typical, because the resistor's 80 kohm stands between it and the clamp on n1. The second moved the bias node's clamp to nz. By then the bias node was pulled to VPUMP while the core waits (see the note "Slow start and overshoot of the regulator core"), so the tail node floated and its well capacitance took it to -0.52 V with VPUMP. A fourth clamp on the tail mended that.

| Lowest core node during the EN-low pulse (V) | Slow | Typical | Fast |
|---|---|---|---|
| before, n1 | -0.73 | -0.61 | -0.51 |
| first cut, nz | | -0.65 | |
| second cut, tail | | -0.52 | |
| committed, any node (FB) | -0.21 | -0.21 | -0.18 |

The committed figures are `powerdown_low_v` of the re-enable testbench (`signoff sim signoff/jars.toml reenable --corner typical`, then `slow,fast`, on 2026-12-25, schematic), now held by the own row `powerdown_low`. The lowest node is FB, which the feed-forward capacitor pulls down while VREG is emptied. FB and PGTAP are poly resistor nodes that only drive gates, so they have no junction to the substrate. The amplifier nodes with n+ drains stay above -0.02 V.

## At the crossings

On the extracted core the lowest node is -0.20 V to -0.23 V at the three corners (the sign-off run with the extracted core, 2026-12-25). At the crossing of ff, 1.89 V, 85 C with res high and cap low, FB reaches -0.304 V, 4 mV past the row's -0.3 V, while the nodes with n+ drains stay above -0.07 V (`make crossings`, runs/crossings-ff_1v89_hot_reshigh.log). Why this crossing goes 0.07 V lower than the fast corner was not examined further. No fix is made, because FB has no junction to inject into the substrate and a clamp would put a junction on the regulation node and change the drawn core. The case is on the pending list.
