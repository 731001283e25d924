Whole circuit re-enabled after a 2 us EN-low pulse

.include build/xschem/jars.spice

* supplies and inputs, each through its source impedance
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 1k
Ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd} 15u {vdd} 15.0005u 0 17u 0 17.0005u {vdd})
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
save v(vreg) v(pg) v(xjars.vpump) v(xjars.xdbl.top1) v(xjars.xdbl.top2) v(xjars.xdbl.well1) v(xjars.xdbl.well2)
save v(xjars.xcore.gate) v(xjars.ibrep) v(xjars.ibea) v(xjars.xcore.fb) v(xjars.pgtap)
save v(xjars.xcore.xea_n1) v(xjars.xcore.xea_nd) v(xjars.xcore.xea_tail) v(xjars.xcore.xea_nz)
tran 0.5n 32u 0 0.5n

* output left when EN rises again, and the second start
meas tran vreg_reenable_v find v(vreg) at=17u
meas tran vpump_reenable_v find v(xjars.vpump) at=17u
let reverse = v(vreg)-v(xjars.vpump)
meas tran pass_drain_fwd_v max reverse from=15u to=17.5u
meas tran vout avg v(vreg) from=30u to=32u
let band = abs(v(vreg)-vout)-0.02*vout
meas tran t_exit when band=0 cross=last
let settle = (t_exit-17u)*1e6
echo "settle_reenable_us = $&settle"
meas tran pg_low_max_v max v(pg) from=15.3u to=17u
meas tran t_pg1 when v(pg)=0.9 rise=1
meas tran t_pg2 when v(pg)=0.9 rise=2
let pg1 = (t_pg1-1u)*1e6
let pg2 = (t_pg2-17u)*1e6
echo "pg_first_us = $&pg1"
echo "pg_reenable_us = $&pg2"

* junction bias over both starts
let fwd1 = v(xjars.xdbl.top1)-v(xjars.xdbl.well1)
let fwd2 = v(xjars.xdbl.top2)-v(xjars.xdbl.well2)
let fwd = (fwd1+fwd2)/2+abs(fwd1-fwd2)/2
meas tran plate_fwd_v max fwd from=0 to=32u
let drain1 = v(xjars.vpump)-v(xjars.xdbl.well1)
let drain2 = v(xjars.vpump)-v(xjars.xdbl.well2)
let drain = (drain1+drain2)/2+abs(drain1-drain2)/2
meas tran drain_fwd_v max drain from=0 to=32u
let plate = (v(xjars.xdbl.top1)+v(xjars.xdbl.top2))/2-abs(v(xjars.xdbl.top1)-v(xjars.xdbl.top2))/2
meas tran plate_min_v min plate from=0 to=32u
meas tran vreg_peak_v max v(vreg) from=17u to=32u

* lowest core node while VPUMP is emptied
* Inner nets of the amplifier carry the names of the extracted core (xea_n1), which simulates in every bench.
meas tran low_gate min v(xjars.xcore.gate) from=15u to=17.5u
meas tran low_ibrep min v(xjars.ibrep) from=15u to=17.5u
meas tran low_ibea min v(xjars.ibea) from=15u to=17.5u
meas tran low_n1 min v(xjars.xcore.xea_n1) from=15u to=17.5u
meas tran low_nd min v(xjars.xcore.xea_nd) from=15u to=17.5u
meas tran low_tail min v(xjars.xcore.xea_tail) from=15u to=17.5u
meas tran low_nz min v(xjars.xcore.xea_nz) from=15u to=17.5u
meas tran low_fb min v(xjars.xcore.fb) from=15u to=17.5u
meas tran low_pgtap min v(xjars.pgtap) from=15u to=17.5u
meas tran low_vreg min v(vreg) from=15u to=17.5u
meas tran low_vpump min v(xjars.vpump) from=15u to=17.5u
let lowest = vector(11)
let lowest[0] = low_gate
let lowest[1] = low_ibrep
let lowest[2] = low_ibea
let lowest[3] = low_n1
let lowest[4] = low_nd
let lowest[5] = low_tail
let lowest[6] = low_nz
let lowest[7] = low_fb
let lowest[8] = low_pgtap
let lowest[9] = low_vreg
let lowest[10] = low_vpump
let core_low = vecmin(lowest)
echo "powerdown_low_v = $&core_low"
.endc
.end
