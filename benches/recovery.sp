Whole circuit through a load step, an overload and two clock pauses after start-up

.include build/xschem/jars.spice

* event times; the control block below repeats them as numbers, since it cannot read parameters
.param t_down=13u t_up=19u t_over=25u t_release=30u
.param t_stop1=46.07u t_start1=49.07u t_stop2=65.07u t_start2=75.07u t_end=91u

* supplies and inputs, each through its source impedance
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd})
Ren en_s en 1k

* TEST at the row's level; with TEST high the step event below releases the test load and takes it back
Vtest test_s 0 pwl(0 {test*vdd} {t_down} {test*vdd} {t_down+10n} 0 {t_up} 0 {t_up+10n} {test*vdd})
Rtest test_s test 1k
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* clock held low twice with EN high, gated while it is low so that no edge is cut
Vclk clk_free 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Vgate clk_gate 0 pwl(0 1 {t_stop1} 1 {t_stop1+1n} 0 {t_start1} 0 {t_start1+1n} 1
+ {t_stop2} 1 {t_stop2+1n} 0 {t_start2} 0 {t_start2+1n} 1)
Bclk clk_s 0 v = v(clk_free)*v(clk_gate)
Rclk clk_s clk 1k

* the IP and its load
XJARS vdd 0 clk en test vref ibias vreg pg jars
XCL vreg 0 sky130_fd_pr__cap_mim_m3_1 w=316.2 l=316.2
Cpg pg 0 10f

* the row's load, dropped to zero and back with 10 ns edges
Vload load_on 0 pwl(0 1 {t_down} 1 {t_down+10n} 0 {t_up} 0 {t_up+10n} 1)
Bload vreg 0 i = v(vreg)*v(load_on)*{iload/2.8}

* 1 kohm overload for 5 us
Vover over_on 0 pwl(0 0 {t_over} 0 {t_over+10n} 1 {t_release} 1 {t_release+10n} 0)
Bover vreg 0 i = v(vreg)*v(over_on)/1k

.control
save v(vdd_s) v(vref_s) v(vreg) v(pg) v(vref) v(xjars.vpump) v(xjars.xdbl.top1) v(xjars.xdbl.top2) v(xjars.xdbl.well1) v(xjars.xdbl.well2)
tran 0.5n 91u 0 1n

let half = v(vdd_s)[0]/2
let vref_nominal = v(vref_s)[0]

* VREF pin current while EN is low
meas tran vref_low avg v(vref) from=0.5u to=0.95u
let vref_pin_ua = abs(vref_nominal - vref_low)/10k*1e6
echo "vref_pin_ua = $&vref_pin_ua"

* settled output before the events
meas tran vfinal avg v(vreg) from=11u to=13u
echo "vout_before_v = $&vfinal"
let band = abs(v(vreg) - vfinal) - 0.02*vfinal

* junction bias, VREF deviation and PG state over the whole run
let fwd1 = v(xjars.xdbl.top1) - v(xjars.xdbl.well1)
let fwd2 = v(xjars.xdbl.top2) - v(xjars.xdbl.well2)
let fwd = (fwd1 + fwd2)/2 + abs(fwd1 - fwd2)/2
let vref_dev = abs(v(vref) - vref_nominal)*1000
let high = v(pg) gt half
let last = length(high) - 1
let pg_step = high[1,last] - high[0,last-1]
let pg_time = time[1,last]

* start-up from EN to the first event
meas tran plate_fwd_enable_v max fwd from=1u to=13u
meas tran vref_step_enable_mv max vref_dev from=1u to=13u

* each event from its start to the next one
* Fields: name, start, release, end of the window. The time back is counted from the release.
let event_start = vector(4)
let event_release = vector(4)
let event_end = vector(4)
let event_start[0] = 13u
let event_release[0] = 19u
let event_end[0] = 25u
let event_start[1] = 25u
let event_release[1] = 30u
let event_end[1] = 46.07u
let event_start[2] = 46.07u
let event_release[2] = 49.07u
let event_end[2] = 65.07u
let event_start[3] = 65.07u
let event_release[3] = 75.07u
let event_end[3] = 90.99u
set event_names = ( step overload pause3 pause10 )

let index = 0
let plate_restart = -10
let edge_errors = 0
foreach name $event_names
  let t0 = event_start[index]
  let t1 = event_release[index]
  let t2 = event_end[index]
  meas tran vmax max v(vreg) from=$&t0 to=$&t2
  meas tran vmin min v(vreg) from=$&t0 to=$&t2
  meas tran vpump_low min v(xjars.vpump) from=$&t0 to=$&t2
  meas tran plate max fwd from=$&t0 to=$&t2
  meas tran vref_step max vref_dev from=$&t0 to=$&t2
  echo "vreg_max_{$name}_v = $&vmax"
  echo "vreg_min_{$name}_v = $&vmin"
  echo "vpump_min_{$name}_v = $&vpump_low"
  echo "plate_fwd_{$name}_v = $&plate"
  let plate_restart = (index gt 0)*((plate gt plate_restart)*plate + (plate le plate_restart)*plate_restart) + (index eq 0)*plate_restart
  echo "vref_step_{$name}_mv = $&vref_step"

  * time back within 2%: the last exit from the band after the release, or 1000 us if still out at the window's end
  let t_back = t1
  meas tran t_back when band=0 cross=last from=$&t1 to=$&t2
  meas tran band_end find band at=$&t2
  let back_us = (band_end le 0)*(t_back - t1)*1e6 + (band_end gt 0)*1000
  echo "back_{$name}_us = $&back_us"

  * PG edges inside the window
  let inside = (pg_time ge t0) and (pg_time lt t2)
  let rises = floor(mean((pg_step gt 0)*inside)*last + 0.5)
  let falls = floor(mean((pg_step lt 0)*inside)*last + 0.5)
  echo "pg_rises_{$name} = $&rises"
  echo "pg_falls_{$name} = $&falls"

  * PG must stay high through the load step, and fall and rise once at each other event
  let expected = (index gt 0)
  let edge_errors = edge_errors + abs(rises - expected) + abs(falls - expected)
  let index = index + 1
end

* worst over the restarts that follow a loss of VPUMP
echo "plate_fwd_restart_v = $&plate_restart"
echo "pg_edge_errors = $&edge_errors"
.endc
.end
