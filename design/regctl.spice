* Regulator control
.subckt regctl VPUMP GND VDD EN FULL TEST IBIAS VREF VREG VREFSS IBEA IBREP IBPG ENH DISH VOK DISV LOSS
+ r_ss=53.95
* r_ss comes from the corner-based search in runs/size-ea.log.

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
XMBDT ib_s3 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6 $ 1 uA sink for the VPUMP detector
XMSDT VOK EN ib_s3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch
XMRDT VOK DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ clears the detector while EN is low, so that every enable waits for VPUMP as a start from cold does; thick oxide, since VOK swings to VPUMP
XMBPB ib_s4 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6 $ 1 uA through the core's replica of the pass device
XMSPB IBREP EN ib_s4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch; with EN low the replica carries nothing and the gate rises to VPUMP

* VPUMP detector, conducts once VPUMP exceeds VDD by a PMOS threshold
XMDET VOK VDD VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ trips near VDD + |Vtp|, above the pump's soft-start plateau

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
* en_v = not(DISV or (nok_v and dis_v)), so a dip of VPUMP under load never restarts the soft start
XMNR1 nr_m DISV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMNR2 en_v nok_v nr_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
XMNR5 en_v dis_v nr_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up, holds en_v once set
XMNR3 en_v DISV GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ EN low clears the latch
XMNR4 en_v nok_v nr_n GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, twice the unit width
XMNR6 nr_n dis_v GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, twice the unit width
XMI2P dis_v en_v VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the shifter and the soft-start switch
XMI2N dis_v en_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the shifter and the soft-start switch

* internal enable shifted to VPUMP
XMLS1 DISH en_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLS2 ENH dis_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLS3 DISH ENH VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load
XMLS4 ENH DISH VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load

* soft start on the reference
XRSS VREF VREFSS GND sky130_fd_pr__res_high_po w=0.69 l={(r_ss*1000-409)*0.689/325-0.247} $ with the 10 kohm source and 20 pF it sets the reference's rise
XCSS VREFSS GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, keeps its kT/C noise near 14 uV rms
XMSS VREFSS dis_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ holds the reference at ground until enabled

* wire loads
Cw_ss VREFSS GND 10f $ estimate: wiring
Cw_enh ENH GND 5f $ estimate: route to the core
Cw_dish DISH GND 5f $ estimate: route to the core
Cw_vok VOK GND 5f $ estimate: route to the core
Cw_disv DISV GND 10f $ estimate: route to the discharge switches and the core
.ends regctl
