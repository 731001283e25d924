Test-mode count against power-good, logic co-simulated with the transistors

.include build/xschem/jars.spice

* supplies and inputs, each through its source impedance
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 1k
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* EN from discharged, then two 2 us EN-low pulses that end 30 ns and 70 ns after a clock edge
Ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd}
+ 12.03u {vdd} 12.0305u 0 14.03u 0 14.0305u {vdd}
+ 25.07u {vdd} 25.0705u 0 27.07u 0 27.0705u {vdd})
Ren en_s en 1k

* TEST high, as the logic below sees it
Rtest vdd test 1k

* the IP, loaded by its own 100 uA test load while TEST is high
XJARS vdd 0 clk en test vref ibias vreg pg jars
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2

* any load above the 100 uA that the test load carries
Bextra vreg 0 i = {max(iload - 100u, 0)} * v(vreg) / 2.8
Cpg pg 0 10f

* test mode in Icarus, TEST high, window 0 to 1023
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
.model testmode_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/testmode.vvp"] delay=100p)
Aadc [clk vdd en pg 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd]
+ [d_clk d_test d_en d_pg d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] to_logic
Alogic [d_clk d_test d_en d_pg d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] [d_done d_pass d_scan] testmode_logic
Adac [d_done d_pass d_scan] [done pass scan_out] to_volts

.control
save v(vdd_s) v(en) v(pg) v(done) v(scan_out)
tran 0.5n 38u 0 0.5n
let half = v(vdd_s)[0]/2
let worst = 0

* each start: EN and PG on the transistors, then the count shifted out MSB first
let start = 1
while start <= 3
  meas tran t_en when v(en)=$&half rise=$&start
  meas tran t_pg when v(pg)=$&half rise=1 td=$&t_en
  meas tran t_done when v(done)=$&half rise=1 td=$&t_en
  let count = 0
  let bit = 0
  while bit < 10
    let t_bit = t_done + 50n + bit*100n
    meas tran scan_v find v(scan_out) at=$&t_bit
    let count = 2*count + (scan_v gt half)
    let bit = bit + 1
  end
  let pg_us = (t_pg - t_en)*1e6
  let error = abs(count - (t_pg - t_en)/100n)
  let worst = (worst gt error)*worst + (error ge worst)*error
  echo "count_$&start = $&count"
  echo "pg_us_$&start = $&pg_us"
  echo "count_error_$&start = $&error"
  let start = start + 1
end
echo "count_error_cycles = $&worst"
.endc
.end
