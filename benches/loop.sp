Regulation loop gain and supply rejection

* regulator control, for configurations that do not list it as a cell
.include design/regctl.spice

* supplies and inputs
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vpump vp_s 0 dc {2*vdd} ac 0
Rpump vp_s vpump {rpump}
XCRES vpump 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
Ven en_s 0 {vdd}
Ren en_s en 1k
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg
.param rpump=1.2k

* regulator control and core with the loop broken between VREG and VSENSE
* FULL is tied to EN, since the pump here is a source at full strength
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
let tdb = db(t)
let tph = cph(t)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat tdb tph
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
meas ac dc_gain_db find tdb at=10
let pm = 180+ph_ugf
let ugfk = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
echo "dc_gain_db = $&dc_gain_db"
meas ac f180 when tph=-180 fall=1
meas ac gm_neg find tdb at=f180
let gm = -gm_neg
echo "gm_db = $&gm"

* supply rejection with the ripple injected at the VPUMP node itself
let vpdc = op1.v(vpump)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
alter @vpump[acmag] = 1
alter @vpump[dc] = vpdc
alter rpump = 1m
ac dec 40 1k 30meg
let psr = -db(v(vreg))
wrdata psr.dat psr
meas ac psr_10m find psr at=10meg
meas ac psr_20m find psr at=20meg
echo "psr_10m_db = $&psr_10m"
echo "psr_20m_db = $&psr_20m"

* rejection in the loop's band and its minimum over the sweep
meas ac psr_10k find psr at=10k
meas ac psr_100k find psr at=100k
meas ac psr_1m find psr at=1meg
echo "psr_10k_db = $&psr_10k"
echo "psr_100k_db = $&psr_100k"
echo "psr_1m_db = $&psr_1m"
let psr_min = vecmin(psr)
echo "psr_min_db = $&psr_min"
let at_min = real(frequency)*(psr le psr_min+1e-9)
let psr_min_khz = vecmax(at_min)/1000
echo "psr_min_khz = $&psr_min_khz"
.endc
.end
