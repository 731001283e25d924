Power-good comparator rising trip

* drive VDD and hold VPUMP at 3.3 V with 80 mV of 20 MHz ripple
Vsupply vddsrc 0 {vdd}
Rsupply vddsrc vdd 1
Vpump pumpdc 0 3.3
Vripple pumpsrc pumpdc sin(0 40m 20meg)
Rpump pumpsrc vpump 1k

* The 2 uA source feeds an NMOS mirror that sinks IB, as the regulator core does.
Ibias vdd nbias 2u
Rbias vdd nbias 10meg
XNB0 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XNB1 ib nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* start the tap at 2.45 V in VREG terms, below the falling trip, then sweep it up at 4 mV/us
Vref refsrc 0 {vref}
Rref refsrc inn 10k
Vtap tapsrc 0 pwl(0 {2.45*13/28} 1u {2.45*13/28} 2u {2.5*13/28} 47u {2.68*13/28})
Rtap tapsrc inp 10k

Venable en 0 {vdd}

* load PG with a small CMOS input
XDUT vpump vdd 0 inp inn ib en pg pgcomp
Cload pg 0 10f

.tran 5n 47u 0 5n

.control
save v(pg) v(inp) v(vdd)
run
let half = mean(v(vdd)) / 2

* find the rising trip in VREG terms
meas tran tap_rise find v(inp) when v(pg)=$&half rise=1
let rise = tap_rise * 28 / 13
echo "trip_rise_v = $&rise"
.endc

.end
