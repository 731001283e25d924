Regulator start-up, soft start and dropout for the model

.include @HEADER@
.include @NETLIST@

* VPUMP ramps up after EN, then falls to the nominal output for dropout
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vpump vp_s 0 pwl(0 0 @ENABLE@ 0 @RAMP_END@ {2*vdd} @DROP_START@ {2*vdd} @DROP_END@ 2.8)
Rpump vp_s vpump 1.2k
XCRES vpump 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
Ven en_s 0 pwl(0 0 @ENABLE@ 0 @ENABLE_END@ {vdd})
Ren en_s en 1k
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* regulator control and core, meters in the divider and the load
* FULL is tied to EN, so the core's enable waits for VPUMP alone
XCTL vpump 0 vdd en en 0 ibias vref vreg vrefss ibea ibrep ibpg enh dish vok disv loss regctl
XDUT vpump 0 vdd vrefss ibea ibrep enh dish vok disv vreg vsense pgtap regcore
Vsense vreg vsense 0
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg load {2.8/max(iload,1e-12)}
Vload load 0 0
XMPG ibpg ibpg vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

.control
save v(vpump) v(vreg) v(xctl.en_v) v(vrefss) i(vload) i(vsense)
tran 2n @STOP@ 0 5n
wrdata startup.txt v(vpump) v(vreg) v(xctl.en_v) v(vrefss) i(vload) i(vsense)
echo "startup_done = 1"
.endc
.end
