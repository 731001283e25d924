# Doubler plate forward bias at start-up

These runs bring the largest forward bias of a top plate over its own transfer-PMOS well (plate_fwd_v) under the 0.3 V target of the design review's finding R5, without losing the doubler's load line. The doubler testbench figures come from `signoff sim` of the doubler testbench from a scratch configuration that listed it alone (not kept). Runs marked "hand-run" used a plain ngspice deck with the same sources and a discharged start, EN at 0.5 us and a 2 us EN-low pulse, and print the same forward bias. In the hand-run decks "series R" is an ideal resistor between each clock-generator output and its bottom plate, used only to find how slow the edges must be.

## Attempts

| # | Change | Run | plate_fwd_v (V) | Other figures |
|---|--------|-----|-----------------|---------------|
| 0 | Starting point, selectors gated from VPUMP (w 40 um) | doubler testbench, typical / slow / fast | 0.896 / 0.706 / 0.900 | lowest VPUMP at 145 uA slow 3.217 V, skew 0.135 / 0.182 / 0.102 ns, reverse charge 7.7e-5 / 6.8e-5 / 2.3e-3 pC, rout 874 / 983 / 778 ohm |
| 1 | Plate-side selectors gated from the opposite top plate | hand-run, typical | 1.089 | worst on the first two edges, when both plates start near 1.3 V |
| 2 | Selector gates boosted from the opposite bottom plate (1 to 2 pF MIM, cross-coupled restore to VPUMP), selectors 40 um then 160 um | hand-run, typical | 1.052, then 0.795 | the 0.2 ns edges still outrun the wells while VPUMP is 1 V to 2.5 V |
| 3 | Series R in both plate drives, no other change | hand-run, typical | 0.548 (400 ohm), 0.431 (800 ohm) | zero-load VPUMP falls from 3.566 V to 3.544 V and 3.468 V |
| 3a | Series R with the boosted gates | hand-run, typical | 0.490 (400 ohm), 0.342 (800 ohm), 0.269 (1.2 kohm) | edges need about 1.2 kohm, too slow to keep for normal running |
| 4 | Clock generator: soft drivers through 1 kohm for about 3 us after EN, then full drive; wells precharged by NMOS followers; boosted gates | doubler testbench, slow / fast; hand-run, typical | 0.297 / 0.349; 0.284 | hand-over to full drive came inside the load-line window (skew 0.202 ns, lowest VPUMP at 145 uA 3.191 V, both at slow) and while VPUMP was still low |
| 5 | Soft drivers through 1.6 kohm, a medium step (about 500 ohm) before full drive, longer delay; boosted gates | hand-run, typical / slow / fast | 0.220 / 0.251 / 0.274 | VPUMP rose up to 1.06 V over a well at slow, because a boosted selector stayed on while its plate fell |
| 6 | As 5, boost removed, plate-side selectors gated from VPUMP and widened to 80 um | doubler testbench, typical / slow / fast | 0.252 / 0.236 / 0.277 | see the table below |

Attempt 6 is the design kept. Whole-circuit runs of it at typical and slow:

| Run | Command | plate_fwd_v (V) | Other figures |
|-----|---------|-----------------|---------------|
| pump, typical, 100 uA | `signoff sim signoff/jars.toml pump --corner typical --at iload=1e-4 --samples 0` | 0.254 (was 0.868) | vout 2.8001 V, settle_us 8.12 (was 5.41), pg_us 6.34, vpump_min_v 3.426 V, plate_min_v 1.558 V |
| pump, slow, 100 uA | `signoff sim signoff/jars.toml pump --corner slow --at iload=1e-4 --samples 0` | 0.234 | vout 2.8001 V, settle_us 8.35, vpump_min_v 3.229 V |
| reenable, typical, 0 uA | `signoff sim signoff/jars.toml reenable --corner typical --at iload=0 --samples 0` | 0.254 | settle_reenable_us 6.55, pg_reenable_us 4.43, plate_min_v 1.596 V |

## Doubler testbench, attempt 6

| Figure | Typical | Slow | Fast |
|--------|---------|------|------|
| plate_fwd_v (V) | 0.252 | 0.236 | 0.277 |
| VPUMP at zero load (V) | 3.5645 | 3.3829 | 3.7422 |
| lowest VPUMP at 145 uA (V) | 3.4155 | 3.2155 | 3.6095 |
| rout_ohm | 877 | 983 | 776 |
| skew_ns | 0.138 | 0.189 | 0.138 |
| rev_charge_pc | 0.0011 | 0.00023 | 0.0088 |
| ripple_145ua_mv | 34.6 | 40.1 | 31.4 |
| iq_ua | 101.3 | 67.4 | 225.1 |

The testbench's iq_ua is not a reliable figure. It moves by tens of microamps with changes that have no physical effect, as shown below, so it is recorded here but not compared.

## Idle supply current

A hand-run deck of the starting design at typical averaged i(vsupply) over 4 us to 6 us, and also integrated it over exactly 20 clock periods. Both ways agree in every run, and the charge per period is the same to within 1% from period to period, yet the figure depends on settings that change nothing physical.

| Simulator setting | No meter (uA) | 0 V meter in a VDD pin (uA) |
|-------------------|---------------|-----------------------------|
| max step 0.5 ns | 46.7 | 81.8 (clock generator pin), 82.2 (doubler pin) |
| max step 20 ps | 98.0 | 136.4 |
| max step 0.1 ns, reltol 1e-5 | 79.3 | 123.5 |
| max step 0.5 ns, gear | 91.2 | 70.1 |

Between two such runs no node differs by more than 0.1 mV, the edges carry the same charge, and the difference is a current of 15 uA to 60 uA that stays flat through each half period while the plates are idle. No transistor conducts that current at those times. The spread is therefore numerical, and it is not reverse conduction set by skew, which would sit on the edges.

The whole-circuit pump testbench at zero load and typical moves much less. A hand-run copy of it read 167.7 uA for the starting design and 169.7 uA for attempt 6, and attempt 6 read 156.8 uA with a 0.25 ns maximum step and 171.0 uA with gear integration. Its iq_ua is therefore good to about 15 uA, well inside the 300 uA limit.

## Re-enable at the slow corner

The whole-circuit re-enable testbench missed the target at slow, 0.421 V at 20.40 us, on the first edges of full drive after the EN-low pulse. A hand-run copy of the testbench that also saved the delay nodes showed VPUMP falling from 2.70 V to 2.04 V through the soft phase, because the regulator recharges its output at about 1 V/us, and only reaching 2.50 V by the end of the 0.5 us medium step. The runs below use `signoff sim signoff/jars.toml reenable --corner CORNER --at iload=0 --samples 0`, `signoff sim signoff/jars.toml pump --corner CORNER --samples 0` and `signoff sim` of the doubler testbench from a scratch configuration that listed it alone (not kept).

| # | Change | Run | plate_fwd_v (V) | Other figures |
|---|--------|-----|-----------------|---------------|
| 6 | As committed | reenable, slow | 0.421 | drain_fwd_v 0.086 V, vreg_reenable_v 0.006 V, pg_reenable_us 3.70, vreg_peak_v 3.140 V |
| 6 | As committed | hand-run reenable, slow / typical / fast | 0.427 / 0.286 / 0.267 | VPUMP at the soft-to-medium and medium-to-full hand-overs 2.04 V and 2.50 V at slow, 2.28 V and 3.14 V at typical |
| 7 | Second delay resistor from about 200 kohm to about 800 kohm (l 424 um to 1696 um), so medium drive lasts about 2 us | hand-run reenable, slow | 0.258 | VPUMP at the medium-to-full hand-over 3.32 V at slow |
| 7 | As above | reenable, slow / typical / fast | 0.253 / 0.283 / 0.259 | drain_fwd_v 0.086 / 0.061 / 0.072 V, vreg_reenable_v 0.006 / 0.010 / 0.017 V, pg_reenable_us 3.71 / 3.42 / 3.34, vreg_peak_v 2.983 / 3.119 / 3.142 V |
| 7 | As above | pump, slow, 0 / 100 uA | 0.234 / 0.234 | drain_fwd_v 0.058 / 0.046 V, vreg_peak_v 2.8002 / 2.8005 V, settle_us 8.27 / 8.51, vout 2.8000 / 2.8000 V |
| 7 | As above | pump, typical, 0 / 100 uA | 0.252 / 0.252 | drain_fwd_v 0.061 / 0.060 V, vreg_peak_v 2.8002 / 2.8001 V, settle_us 7.96 / 8.28, vout 2.8001 / 2.8001 V |
| 7 | As above | pump, fast, 0 / 100 uA | 0.259 / 0.259 | drain_fwd_v 0.053 / 0.065 V, vreg_peak_v 2.8003 / 2.8001 V, settle_us 6.35 / 6.79, vout 2.8000 / 2.8000 V |
| 7 | As above | doubler, slow / typical | 0.236 / 0.252 | vpump_145ua 3.2388 / 3.4357 V, skew_ns 0.162 / 0.138, rout_ohm 984 / 877 |

Attempt 7 is the design kept. At fast the re-enable figure is set by the first start, 0.4 us after EN. At slow and typical it is now set by the soft-to-medium hand-over after the re-enable, at 19.85 us and 19.90 us.
