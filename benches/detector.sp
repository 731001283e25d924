VPUMP detector in the regulator's control

* supplies and inputs
* VPUMP ramps from 2 VDD - 1 V to 2 VDD and back at 25 mV/us, with 80 mV of 20 MHz ripple through the pump's 1 kohm.
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vramp ramp 0 pwl(0 {2*vdd-1} 2u {2*vdd-1} 42u {2*vdd} 82u {2*vdd-1})
Vripple pump_s ramp sin(0 40m 20meg)
Rpump pump_s vpump 1k
Ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd})
Ren en_s en 1k
Vref vref_s 0 {vref}
Rref vref_s vref 10k
Ibias 0 ibias {ibias}
Rbias ibias 0 10meg

* control alone, FULL tied to EN
XCTL vpump 0 vdd en en 0 ibias vref vreg vrefss ibea ibrep ibpg enh dish vok disv loss regctl
Rvreg vreg 0 1meg
XMPG ibpg ibpg vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

.control
save v(loss) v(ramp) v(vdd_s)
tran 2n 82u 0 2n
let half = v(vdd_s)[0]/2
let twice = 2*v(vdd_s)[0]

* mean VPUMP at each LOSS edge, below 2 VDD
meas tran rise_v find v(ramp) when v(loss)=$&half fall=1
meas tran fall_v find v(ramp) when v(loss)=$&half rise=1
let rise_below_2vdd_v = twice - rise_v
let fall_below_2vdd_v = twice - fall_v
let hyst_mv = (rise_v - fall_v)*1000
echo "rise_below_2vdd_v = $&rise_below_2vdd_v"
echo "fall_below_2vdd_v = $&fall_below_2vdd_v"
echo "hyst_mv = $&hyst_mv"

* LOSS edges after EN, one each way with the ripple on
let high = v(loss) gt half
let last = length(high) - 1
let steps = high[1,last] - high[0,last-1]
let loss_edges = mean(abs(steps))*last
echo "loss_edges = $&loss_edges"
.endc
.end
