Whole circuit start-up from EN

.include build/xschem/jars.spice

* supplies and inputs, each through its source impedance
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 1k
Ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd})
Ren en_s en 1k
Vtest test 0 0
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* the IP and its load
XJARS vdd 0 clk en test vref ibias vreg pg jars
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Rload vreg 0 {2.8/max(iload,1e-12)}
Cpg pg 0 10f

.control
save v(vreg) v(pg) i(vvdd) v(xjars.vpump) v(xjars.xdbl.top1) v(xjars.xdbl.top2) v(xjars.xdbl.well1) v(xjars.xdbl.well2) v(xjars.xctl.en_v)
tran 0.5n 25u 0 0.5n

* output after start-up
meas tran vout avg v(vreg) from=23u to=25u
meas tran vmax max v(vreg) from=23u to=25u
meas tran vmin min v(vreg) from=23u to=25u
let ripple = (vmax-vmin)*1000
echo "ripple_mv = $&ripple"
meas tran iq avg i(vvdd) from=23u to=25u
let iq_ua = -iq*1e6
echo "iq_ua = $&iq_ua"

* settling into the 2% band, counted from EN
let band = abs(v(vreg)-vout)-0.02*vout
meas tran t_exit when band=0 cross=last
let settle = (t_exit-1u)*1e6
echo "settle_us = $&settle"
meas tran t_pg when v(pg)=0.9 rise=1
let pg_us = (t_pg-1u)*1e6
echo "pg_us = $&pg_us"

* output when the core's enable sets, the parked pass device's leak
meas tran t_enable when v(xjars.xctl.en_v)=0.8 rise=1
meas tran vreg_at_enable_v find v(vreg) at=t_enable
let enable_us = (t_enable-1u)*1e6
echo "enable_us = $&enable_us"

* figures for the design review
meas tran vreg_peak_v max v(vreg) from=1u to=25u
meas tran vpump_min_v min v(xjars.vpump) from=20u to=25u
let fwd1 = v(xjars.xdbl.top1)-v(xjars.xdbl.well1)
let fwd2 = v(xjars.xdbl.top2)-v(xjars.xdbl.well2)
let fwd = (fwd1+fwd2)/2+abs(fwd1-fwd2)/2
meas tran plate_fwd_v max fwd from=0 to=25u
let drain1 = v(xjars.vpump)-v(xjars.xdbl.well1)
let drain2 = v(xjars.vpump)-v(xjars.xdbl.well2)
let drain = (drain1+drain2)/2+abs(drain1-drain2)/2
meas tran drain_fwd_v max drain from=0 to=25u
let plate = (v(xjars.xdbl.top1)+v(xjars.xdbl.top2))/2-abs(v(xjars.xdbl.top1)-v(xjars.xdbl.top2))/2
meas tran plate_min_v min plate from=0 to=25u
.endc
.end
