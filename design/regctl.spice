* Regulator control
.subckt regctl VPUMP GND VDD EN FULL TEST IBIAS VREF VREG VREFSS IBEA IBREP IBPG ENH DISH VOK DISV LOSS

* enable inverter and output discharge, VDD domain
XMI1P DISV EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the discharge switches and the core's clamps
XMI1N DISV EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the discharge switches and the core's clamps
XMDIS VREG DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ about 1.5 kohm at the slow corner, empties 200 pF within 2 us of EN falling; runs from VDD so it works without VPUMP
XMDISP VPUMP DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ half of XMDIS for half the capacitance, so VPUMP falls no faster than VREG and stays above it; empties the 100 pF reservoir so that every start after EN-low is a start from cold

* bias from IBIAS, switched by EN
XMBD IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ 10 uA diode, long L for mirror accuracy
XMBEA ib_s1 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ 2.5 uA to the amplifier
XMSEA IBEA EN ib_s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch, small drop
XMBPG IBPG IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=4 ad=0.8 as=0.8 pd=4.2 ps=4.2 $ 2 uA to the power-good comparator, not switched, so its decision is still valid when EN rises again
XMBDT ib_s3 ref_d GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink for the VPUMP detector, a copy of its reference PMOS's current; thin oxide, since XMSDT keeps its drain near 1 V
XMSDT det_out EN ib_s3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch
XMRDT det_out DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ clears the detector while EN is low, so that every enable waits for VPUMP as a start from cold does; thick oxide, since det_out swings to VPUMP
XMBPB ib_s4 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6 $ 1 uA through the core's replica of the pass device
XMSPB IBREP EN ib_s4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch; with EN low the replica carries nothing and the gate rises to VPUMP

* VPUMP detector
* The sink copies the current of XMDREF, whose gate sees VDD, so XMDET trips where VPUMP - det_gate equals VDD. XRHYS holds det_gate about 0.35 V below VDD, and 0.2 V lower still while VOK is high. VOK then rises near 2 VDD - 0.35 V and falls near 2 VDD - 0.55 V, which follows the pump's output over the corners, where a trip at VDD + |Vtp| would lie 0.5 V to 1 V below it.
XMDREF ref_d DISV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ matched to XMDET, long L against the channel-length modulation of their unequal drains; off while EN is low
XMDDI ref_d ref_d GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for XMBDT, low Vgs keeps XMDREF saturated
XMDET det_out det_gate VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ matched to XMDREF
XRHYS VDD det_gate GND sky130_fd_pr__res_high_po w=0.69 l=529 $ about 250 kohm
XMBOF ib_s6 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.36 l=4 ad=0.68 as=0.68 pd=3.48 ps=3.48 $ 1.7 uA, 0.35 V in XRHYS, so the rising trip lies below the pump's unloaded output and below 2 VDD - 0.29 V of the search's headroom copies
XMSOF det_gate EN ib_s6 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch
XMBHY ib_s5 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.72 l=4 ad=0.36 as=0.36 pd=2.6 ps=2.6 $ 0.9 uA, 0.2 V of hysteresis in XRHYS, over twice the pump's ripple
XMSHY det_gate VOK ib_s5 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ on while VOK is high; thick oxide, since VOK swings to VPUMP

* buffer the detector onto VOK
* det_out carries only the detector's few microamps, so it stays lightly loaded and the core's wiring hangs on VOK instead. The first inverter switches high, about a threshold below VPUMP, so a falling VPUMP is seen early.
XMVKP1 vok_b det_out VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ strong against the NMOS, for a high switching point
XMVKN1 vok_b det_out GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, for a high switching point
XMVKP2 VOK vok_b VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ drives the core's VOK wiring in a few nanoseconds
XMVKN2 VOK vok_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ drives the core's VOK wiring in a few nanoseconds

* loss of VPUMP at VDD level, for the clock generator's re-entry of soft drive
XMLSP LOSS VOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick oxide, since VOK swings to VPUMP
XMLSN LOSS VOK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick oxide, since VOK swings to VPUMP

* start condition, VPUMP good and the pump at full drive
* The core waits for the clock generator's full drive as well, because at fast and hot the detector trips while the plates are still driven softly, and the soft start's load then pulls VPUMP down and lifts a top plate over its well.
XMOKP nok_v VOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick oxide, since VOK swings to VPUMP
XMOKF nok_v FULL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMOKN nok_v VOK ok_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick oxide, since VOK swings to VPUMP
XMOKG ok_mid FULL GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the unit width

* internal enable, latched once EN is high and the start condition holds
* en_v = not(DISV or full_b or (nok_v and dis_v)). A dip of VPUMP under load never restarts the soft start, but a loss of VPUMP does, because the clock generator then drops FULL until its soft and medium drive have run again.
XMNR9 full_b FULL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMNR10 full_b FULL GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
XMNR1 nr_m DISV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMNR7 nr_f full_b nr_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMNR2 en_v nok_v nr_f VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
XMNR5 en_v dis_v nr_f VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up, holds en_v once set
XMNR3 en_v DISV GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ EN low clears the latch
XMNR8 en_v full_b GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ FULL low clears the latch
XMNR4 en_v nok_v nr_n GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, twice the unit width
XMNR6 nr_n dis_v GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, twice the unit width
XMI2P dis_v en_v VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the shifter and the soft-start switch
XMI2N dis_v en_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the shifter and the soft-start switch

* internal enable shifted to VPUMP
XMLS1 DISH en_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLS2 ENH dis_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLS3 DISH ENH VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load
XMLS4 ENH DISH VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load

* soft-start capacitor and its discharge
XCSS VREFSS GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, keeps its kT/C noise near 14 uV rms
XMSS VREFSS dis_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ holds the reference at ground until enabled

* pair of VREF and VREFSS
* The tail is never switched, because a tail that turns on kicks the inputs' gate charge into VREF, and a 10 kohm source turns 0.2 uA into 2 mV.
* VREF reaches its gate through an RC, so the kick that remains when VREFSS is emptied stays off the pin.
* Every ratio here is made of separate unit devices, because the kit's width bins make a 6 um PMOS carry about 2.8 times a 1 um one.
XRCF VREF cmp_r GND sky130_fd_pr__res_high_po w=0.69 l=210.9 $ 100 kohm, the same unit as XRSS
XCCF cmp_r GND sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, about twenty times the gate it feeds
XMCT cmp_t IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6 $ about 0.86 uA from IBIAS
XMCA cmp_d cmp_r cmp_t GND sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit, long and narrow so the current moves over some 0.3 V of VREFSS
XMCB1 cmp_o VREFSS cmp_t GND sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one of five units, so the VREF side keeps a sixth of the tail at VREFSS = VREF
XMCB2 cmp_o VREFSS cmp_t GND sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one of five units, so the VREF side keeps a sixth of the tail at VREFSS = VREF
XMCB3 cmp_o VREFSS cmp_t GND sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one of five units, so the VREF side keeps a sixth of the tail at VREFSS = VREF
XMCB4 cmp_o VREFSS cmp_t GND sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one of five units, so the VREF side keeps a sixth of the tail at VREFSS = VREF
XMCB5 cmp_o VREFSS cmp_t GND sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one of five units, so the VREF side keeps a sixth of the tail at VREFSS = VREF
XMCD cmp_d cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode of the VREF side's current

* ramp, eight times the VREF side's current
* It runs at about 6.5 uA (0.33 V/us) until VREFSS is some 0.35 V below VREF, then slows to a fifth by the handover.
* The slow end matters, because a ramp that stops at full rate makes the output overshoot at the fast corner with no load.
XMSO1 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
XMSO2 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
XMSO3 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
XMSO4 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
XMSO5 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
XMSO6 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
XMSO7 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
XMSO8 ss_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of eight units
* The ramp switch takes hand_v itself, so a latch that rests halfway in an operating point still runs the ramp and VREFSS never floats.
XMSE ss_o dis_v ss_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while disabled, so the mirror draws nothing while VREFSS is held at ground
XMSR ss_p hand_v VREFSS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off once handed over; longer than minimum so that it leaks no more than 0.1 nA into VREFSS when hot

* handover comparator, trips once the VREFSS side carries four times the VREF side's current
* With the pair's 1:5 this is 8 mV to 11 mV below VREF.
XMCM1 cmp_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of four units
XMCM2 cmp_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of four units
XMCM3 cmp_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of four units
XMCM4 cmp_o cmp_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of four units
XMCIP trip_v cmp_o VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMCIN trip_v cmp_o GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* handover latch, cleared by dis_v
* hand_v = nor(dis_v, nhand_v), nhand_v = nor(trip_v, hand_v)
XMHA1 hand_m dis_v VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMHA2 hand_v nhand_v hand_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMHA3 hand_v dis_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum NOR
XMHA4 hand_v nhand_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum NOR
XMHB1 nhand_m trip_v VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMHB2 nhand_v hand_v nhand_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMHB3 nhand_v trip_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum NOR
XMHB4 nhand_v hand_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum NOR

* handover from VREF through 100 kohm
* The switch follows hand_v alone, so dis_v opens it before XMSS has moved VREFSS, whatever the comparator says.
* It sits at the capacitor's end, so its charge injection meets the resistor before it reaches VREF.
XMWP hand_b hand_v VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMWN hand_b hand_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XRSS VREF ss_r GND sky130_fd_pr__res_high_po w=0.69 l=210.9 $ 100 kohm, so a handover 10 mV short of VREF moves VREF by under 1 mV through a 10 kohm source
XMSW ss_r hand_b VREFSS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 kohm on, 9 kohm at the slow corner, small beside XRSS
XCSR ss_r GND sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, absorbs the switch's charge at both edges, which alone moved VREF by 4 mV

* test load on VREG, 100 uA while TEST is high
XMTL tl_s IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=40 as=40 pd=161 ps=161 $ ten times XMBD
XMTS VREG TEST tl_s GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41 $ switch and cascode, thick oxide since VREG reaches 3.4 V; wide for 1.71 V of drive

* wire loads
Cw_ss VREFSS GND 10f $ estimate: wiring
Cw_enh ENH GND 5f $ estimate: route to the core
Cw_dish DISH GND 5f $ estimate: route to the core
Cw_vok VOK GND 5f $ estimate: route to the core
Cw_det_gate det_gate GND 5f $ estimate: wiring of the detector's gate
Cw_det_out det_out GND 3f $ estimate: wiring of the detector's output
Cw_loss LOSS GND 10f $ estimate: route to the clock generator
Cw_disv DISV GND 10f $ estimate: route to the discharge switches and the core
.ends regctl
