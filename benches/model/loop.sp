Regulation loop gain for the model

.include @HEADER@
.include @NETLIST@

* supplies and inputs
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vpump vp_s 0 {2*vdd}
Rpump vp_s vpump 1.2k
XCRES vpump 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
Ven en_s 0 {vdd}
Ren en_s en 1k
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* regulator control and core with the loop broken between VREG and VSENSE
XCTL vpump 0 vdd en en 0 ibias vref vreg vrefss ibea ibrep ibpg enh dish vok disv loss regctl
XDUT vpump 0 vdd vrefss ibea ibrep enh dish vok disv vreg vsense pgtap regcore
Vprobe vsense vreg dc 0 ac 1
Iprobe 0 vsense dc 0 ac 0
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg 0 {2.8/max(iload,1e-12)}
XMPG ibpg ibpg vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

.control
* voltage and current injection, combined as in Tian's method
op
ac dec 40 1 100meg
let vx1 = v(vreg)
let vy1 = v(vsense)
let i1 = -i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg
let k = -ac1.vx1/ac1.vy1
let z1 = v(vreg)*(1+k)
let z2 = ac1.vy1/ac1.i1
let r = z1/z2
let t = (k-r)/(1+r)
wrdata loop.txt t
echo "loop_done = 1"
.endc
.end
