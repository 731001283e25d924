Power-good comparator under a sagging VPUMP

* drive VDD and hold VPUMP at 3.3 V with 160 mV of ripple
* Sag it at 25 mV/us to 2.5 V and back, three times, as an overload pulls the pump down.
* The pump's ripple near the gate is a sawtooth that steps up in about 4 ns at each edge, so the
* first two sags carry a 20 MHz sawtooth and the third a 10 MHz one, as with unequal phases.
Vsupply vddsrc 0 {vdd}
Rsupply vddsrc vdd 1
Vsag sag 0 pwl(0 3.3 2u 3.3 34u 2.5 66u 3.3 68u 3.3 100u 2.5 132u 3.3 134u 3.3 166u 2.5 198u 3.3)
Vsaw20 saw20 0 pulse(-80m 80m 0 4n 45.99n 10p 50n)
Vsaw10 saw10 0 pulse(-80m 80m 0 4n 95.99n 10p 100n)
Bripple pumpsrc sag v = time < 133u ? v(saw20) : v(saw10)
Rpump pumpsrc vpump 1k

* The 2 uA source feeds an NMOS mirror that sinks IB, as the regulator core does.
Ibias vdd nbias 2u
Rbias vdd nbias 10meg
XNB0 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XNB1 ib nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* hold the tap at 2.8 V in VREG terms during the first and third sags
* During the second, VREG follows VPUMP down 0.12 V below it, so it is near 2.56 V, inside the
* hysteresis, when VPUMP reaches the VPUMP-low gate.
Vref refsrc 0 {vref}
Rref refsrc inn 10k
Btap tapsrc 0 v = (time < 67u || time > 133u ? 2.8 : min(2.8, v(sag) - 0.12)) * 13 / 28
Rtap tapsrc inp 10k

Venable en 0 {vdd}

* load PG with a small CMOS input
XDUT vpump vdd 0 inp inn ib en pg pgcomp
Cload pg 0 10f

.tran 2n 198u 0 2n

.control
save v(pg) v(inp) v(sag) v(vdd)
run
let half = mean(v(vdd)) / 2

* find where the gate drops and releases PG in the first and third sags, in mean VPUMP
meas tran gate_fall_v find v(sag) when v(pg)=$&half fall=1
meas tran gate_rise_v find v(sag) when v(pg)=$&half rise=1
meas tran gate_fall_10mhz_v find v(sag) when v(pg)=$&half fall=1 td=133u
meas tran gate_rise_10mhz_v find v(sag) when v(pg)=$&half rise=1 td=133u

* find where PG falls in the second sag, in VREG terms
meas tran tap_fall find v(inp) when v(pg)=$&half fall=1 td=67u
let overload_fall = tap_fall * 28 / 13
echo "overload_fall_v = $&overload_fall"

* count PG edges in each sag, exactly two without chatter
let high = v(pg) gt half
let last = length(high) - 1
let step = abs(high[1,last] - high[0,last-1])
let first = time[1,last] lt 67u
let second = (time[1,last] ge 67u) and (time[1,last] lt 133u)
let third = time[1,last] ge 133u
let edges_sag = mean(step * first) * last
let edges_overload = mean(step * second) * last
let edges_sag_10mhz = mean(step * third) * last
echo "pg_edges_sag = $&edges_sag"
echo "pg_edges_overload = $&edges_overload"
echo "pg_edges_sag_10mhz = $&edges_sag_10mhz"
.endc

.end
