Regulator core DC output

* supplies and inputs
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vpump vp_s 0 {2*vdd}
Rpump vp_s vpump {rpump}
XCRES vpump 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
Ven en_s 0 {vdd}
Ren en_s en 1k
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* regulator control and core, its load and the comparator's bias diode
* FULL is tied to EN, since the pump here is a source at full strength
XCTL vpump 0 vdd en en 0 ibias vref vreg vrefss ibea ibrep ibpg enh dish vok disv loss regctl
XDUT vpump 0 vdd vrefss ibea ibrep enh dish vok disv vreg vreg pgtap regcore
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg 0 {2.8/max(iload,1e-12)}
XMPG ibpg ibpg vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
.param rpump=1.2k

.control
op
let vout = v(vreg)
let vp = v(vpump)
let vg = v(xdut.gate)
echo "vout = $&vout"
echo "vpump_v = $&vp"
echo "gate_v = $&vg"
print v(xdut.fb) v(vrefss) v(enh) v(dish) v(xctl.nok_v) v(vok) v(pgtap) i(vpump)
.endc
.end
