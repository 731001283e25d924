Power-good comparator trip points and gating

* drive VDD and ramp VPUMP from 1 us to 4.3 us, with 80 mV of 20 MHz ripple
Vsupply vddsrc 0 {vdd}
Rsupply vddsrc vdd 1
Vramp ramp 0 pwl(0 0 1u 0 4.3u 3.3)
Vripple pumpsrc ramp sin(0 40m 20meg)
Rpump pumpsrc vpump 1k

* The 2 uA source feeds an NMOS mirror that sinks IB, as the regulator core does,
* so that IB stays above ground while VPUMP is still low.
Ibias vdd nbias 2u
Rbias vdd nbias 10meg
XNB0 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XNB1 ib nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* hold the tap at 2.8 V in VREG terms, then sweep it at 4 mV/us from 2.66 V to 2.46 V and back
Vref refsrc 0 {vref}
Rref refsrc inn 10k
Vtap tapsrc 0 pwl(0 {2.8*13/28} 16u {2.8*13/28} 18u {2.66*13/28} 68u {2.46*13/28} 118u {2.66*13/28})
Rtap tapsrc inp 10k

* enable at 0.1 us, drop EN from 10 us to 14 us
Venable ensrc 0 pwl(0 0 0.1u 0 0.1005u {vdd} 10u {vdd} 10.0005u 0 14u 0 14.0005u {vdd})
Renable ensrc en 1k

* load PG with a small CMOS input
XDUT vpump vdd 0 inp inn ib en pg pgcomp
Cload pg 0 10f

.tran 5n 118u 0 5n

.control
save v(pg) v(inp) v(ramp) v(vdd) i(Vramp)
run
let half = mean(v(vdd)) / 2

* check the gating while the pump starts and while disabled
* The comparator keeps its trips down to a VPUMP of 2.5 V, and the ramp passes 2.6 V at 3.6 us.
meas tran pg_vpump_low_v max v(pg) from=0 to=3.6u
meas tran pg_release_vpump_v find v(ramp) when v(pg)=$&half rise=1
meas tran pg_high_v avg v(pg) from=8u to=10u
meas tran pg_en_low_v max v(pg) from=10.02u to=14u

* average the VPUMP current with PG high and with PG low
meas tran pump_current avg i(Vramp) from=6u to=10u
meas tran pump_current_low avg i(Vramp) from=70u to=75u
let iq = -pump_current * 1e6
let iq_low = -pump_current_low * 1e6
echo "iq_ua = $&iq"
echo "iq_pg_low_ua = $&iq_low"

* find the trips in VREG terms
meas tran tap_fall find v(inp) when v(pg)=$&half fall=1 td=16u
meas tran tap_rise find v(inp) when v(pg)=$&half rise=1 td=68u
let fall = tap_fall * 28 / 13
let rise = tap_rise * 28 / 13
let hysteresis = (rise - fall) * 1000
echo "trip_rise_v = $&rise"
echo "trip_fall_v = $&fall"
echo "hyst_mv = $&hysteresis"

* count PG edges in the sweep, exactly two without chatter
let high = v(pg) gt half
let last = length(high) - 1
let step = high[1,last] - high[0,last-1]
let window = time[1,last] gt 16u
let edges = mean(abs(step) * window) * last
echo "pg_edges = $&edges"
.endc

.end
