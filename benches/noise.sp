Regulator output noise estimate from .noise

* KLU gives wrong .noise results, so the sparse solver is selected
.option sparse

* supplies and inputs
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vpump vp_s 0 {2*vdd}
Rpump vp_s vpump 1.2k
XCRES vpump 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
Ven en_s 0 {vdd}
Ren en_s en 1k
Vref vref_s 0 dc {vref} ac 1
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* regulator control and core and its load
* FULL is tied to EN, since the pump here is a source at full strength
XCTL vpump 0 vdd en en 0 ibias vref vreg vrefss ibea ibrep ibpg enh dish vok disv loss regctl
XDUT vpump 0 vdd vrefss ibea ibrep enh dish vok disv vreg vreg pgtap regcore
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg 0 {2.8/max(iload,1e-12)}
XMPG ibpg ibpg vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

.control
* integrate the output noise from 1 kHz to 1 MHz
op
noise v(vreg) vref dec 20 1k 1meg
setplot noise2
let nuv = onoise_total*1e6
echo "noise_uv = $&nuv"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum
* spectrum points 0 and 40 are 1 kHz and 100 kHz
let d1 = onoise_spectrum[0]*1e9
let d2 = onoise_spectrum[40]*1e9
echo "density_1k_nv = $&d1"
echo "density_100k_nv = $&d2"
.endc
.end
