Jars doubler with its clock generator

* supply and inputs
.param rload=1e12
.param enable_low=1
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Rclock clock_source clk 1k
Venable enable_source 0 pwl(0 0 0.5u 0 0.5005u {vdd} 10u {vdd} 10.0005u {vdd*(1-enable_low)} 12u {vdd*(1-enable_low)} 12.0005u {vdd})
Renable enable_source en 1k

* clock generator, doubler and load
Xclock vdd 0 clk en 0 bp1 bp2 full clkgen
Xpump vdd 0 bp1 bp2 vpump doubler
Rload vpump 0 {rload}

* Start every run discharged. The plates then precharge from VDD before EN rises.
.ic v(vpump)=0 v(xpump.top1)=0 v(xpump.top2)=0 v(xpump.well1)=0 v(xpump.well2)=0

.save v(vpump) v(bp1) v(bp2) v(xpump.top1) v(xpump.top2) v(xpump.well1) v(xpump.well2) i(vsupply)
.save @m.xpump.xmtx1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xmtx2.msky130_fd_pr__pfet_g5v0d10v5[id]

.control

* start, settle and re-enable at zero load
* The clock generator drives the plates softly for about 5 us after EN, so each run lasts until full drive is back after the re-enable.
alterparam enable_low = 1
alterparam rload = 1e12
reset
tran 0.1n 20u 0 0.5n
let forward1 = v(xpump.top1) - v(xpump.well1)
let forward2 = v(xpump.top2) - v(xpump.well2)
meas tran forward1_max max forward1
meas tran forward2_max max forward2
meas tran top1_min min v(xpump.top1)
meas tran top2_min min v(xpump.top2)
meas tran vpump_zero avg v(vpump) from=9u to=10u
* The idle current read here moves by tens of microamps with the timestep, and with a 0 V meter in a supply pin, so treat it as a rough figure.
meas tran supply_zero avg i(vsupply) from=8u to=10u
let plate_fwd_v = max(forward1_max, forward2_max)
let plate_min_v = min(top1_min, top2_min)
let iq_ua = -supply_zero * 1e6
echo "vpump_0ua = $&vpump_zero"
echo "iq_ua = $&iq_ua"
echo "plate_fwd_v = $&plate_fwd_v"
echo "plate_min_v = $&plate_min_v"
set vpump_zero = "$&vpump_zero"
destroy all

* load line
* Each resistor is set from the zero-load VPUMP and a rough output resistance of 1.2 kohm.
alterparam enable_low = 0
foreach label 50 100 145 200 250
  let target = $label * 1e-6
  let resistance = ($vpump_zero - 1.2e3 * target) / target
  alterparam rload = $&resistance
  reset
  tran 0.1n 9u 0 0.5n
  meas tran vpump_mean avg v(vpump) from=8u to=9u
  let load_ua = vpump_mean / resistance * 1e6
  echo "vpump_{$label}ua = $&vpump_mean"
  echo "load_{$label}ua = $&load_ua"

  * reverse charge at 100 uA
  if $label = 100
    * The kit reports the channel current as a magnitude, so its direction is taken from the sign of VDS.
    let reverse1 = @m.xpump.xmtx1.msky130_fd_pr__pfet_g5v0d10v5[id] * (v(vpump) gt v(xpump.top1))
    let reverse2 = @m.xpump.xmtx2.msky130_fd_pr__pfet_g5v0d10v5[id] * (v(vpump) gt v(xpump.top2))
    meas tran charge1 integ reverse1 from=8u to=9u
    meas tran charge2 integ reverse2 from=8u to=9u
    let rev_charge_pc = max(charge1, charge2) / 10 * 1e12
    echo "rev_charge_pc = $&rev_charge_pc"
  end

  * output resistance, ripple and skew at 145 uA
  if $label = 145
    let rout_ohm = ($vpump_zero - vpump_mean) / (load_ua * 1e-6)
    echo "rout_ohm = $&rout_ohm"
    meas tran vpump_high max v(vpump) from=8u to=9u
    meas tran vpump_low min v(vpump) from=8u to=9u
    let ripple_145ua_mv = (vpump_high - vpump_low) * 1e3
    echo "ripple_145ua_mv = $&ripple_145ua_mv"
    meas tran plate_high max v(bp1) from=8u to=9u
    let mid = plate_high / 2
    meas tran bp1_fall when v(bp1)=$&mid fall=1 td=8.525u
    meas tran bp2_rise when v(bp2)=$&mid rise=1 td=8.525u
    meas tran bp1_rise when v(bp1)=$&mid rise=1 td=8.525u
    meas tran bp2_fall when v(bp2)=$&mid fall=1 td=8.525u
    let skew_ns = max(abs(bp1_fall - bp2_rise), abs(bp1_rise - bp2_fall)) * 1e9
    echo "skew_ns = $&skew_ns"
  end

  destroy all
end
.endc
.end
