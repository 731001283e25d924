Power-good comparator trips for the model

* drive VDD and hold VPUMP at 3.3 V with 80 mV of 20 MHz ripple
Vsupply vddsrc 0 {vdd}
Rsupply vddsrc vdd 1
Vpump pumpdc 0 3.3
Vripple pumpsrc pumpdc sin(0 40m 20meg)
Rpump pumpsrc vpump 1k

.include @HEADER@
.include @NETLIST@

* The 2 uA source feeds an NMOS mirror that sinks IB, as the regulator core does.
Ibias vdd nbias 2u
Rbias vdd nbias 10meg
XNB0 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XNB1 ib nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* sweep the tap at 4 mV/us in VREG terms from 2.45 V up to 2.68 V and back
Vref refsrc 0 {vref}
Rref refsrc inn 10k
Vtap tapsrc 0 pwl(0 {2.45*13/28} 1u {2.45*13/28} 58.5u {2.68*13/28} 116u {2.45*13/28})
Rtap tapsrc inp 10k

Venable en 0 {vdd}

* load PG with a small CMOS input
XDUT vpump vdd 0 inp inn ib en pg pgcomp
Cload pg 0 10f

.control
save v(pg) v(inp) i(vpump)
tran 5n 116u 0 5n
wrdata trip.txt v(pg) v(inp)
meas tran pump_current avg i(vpump) from=50u to=58u
let comparator_draw = -pump_current
print comparator_draw
echo "trip_done = 1"
.endc
.end
