* Regulator core
.subckt regcore VPUMP GND VDD EN IBIAS VREF VREG VSENSE PGTAP IBPG
+ r_ss=53.95
* r_ss comes from the corner-based search in runs/size-ea.log.

* enable inverter and output discharge, VDD domain
XMI1P enb_v EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small gates
XMI1N enb_v EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives two small gates
XMDIS VREG enb_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ about 1.5 kohm at the slow corner, empties 200 pF within 2 us of EN falling; runs from VDD so it works without VPUMP
XMDISP VPUMP enb_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ half of XMDIS for half the capacitance, so VPUMP falls no faster than VREG and stays above it; empties the 100 pF reservoir so that every start after EN-low is a start from cold

* bias from IBIAS, switched by EN
XMBD IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ 10 uA diode, long L for mirror accuracy
XMBEA ib_s1 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ 2.5 uA to the amplifier
XMSEA ib_ea EN ib_s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch, small drop
XMBPG IBPG IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=4 ad=0.8 as=0.8 pd=4.2 ps=4.2 $ 2 uA to the power-good comparator, not switched, so its decision is still valid when EN rises again
XMBDT ib_s3 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6 $ 1 uA sink for the VPUMP detector
XMSDT okr EN ib_s3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch
XMRDT okr enb_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ clears the detector while EN is low, so that every enable waits for VPUMP as a start from cold does; thick oxide, since okr swings to VPUMP

* VPUMP detector, conducts once VPUMP exceeds VDD by a PMOS threshold
XMDET okr VDD VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 $ trips near VDD + |Vtp|, above the pump's soft-start plateau, so the core starts after the pump has full drive
XMOKP nok_v okr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick oxide, since okr swings to VPUMP
XMOKN nok_v okr GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick oxide, since okr swings to VPUMP

* internal enable, latched once EN is high and VPUMP is good
* en_v = not(enb_v or (nok_v and dis_v)), so a dip of VPUMP under load never restarts the soft start
XMNR1 nr_m enb_v VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMNR2 en_v nok_v nr_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
XMNR5 en_v dis_v nr_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up, holds en_v once set
XMNR3 en_v enb_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ EN low clears the latch
XMNR4 en_v nok_v nr_n GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, twice the unit width
XMNR6 nr_n dis_v GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, twice the unit width
XMI2P dis_v en_v VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the shifter and the soft-start switch
XMI2N dis_v en_v GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the shifter and the soft-start switch

* level shifter to VPUMP
XMLS1 dis_h en_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLS2 en_h dis_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLS3 dis_h en_h VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load
XMLS4 en_h dis_h VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load

* EN alone shifted to VPUMP
XMLE1 dis_e EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLE2 en_e enb_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ overpowers the PMOS with 1.71 V of drive
XMLE3 dis_e en_e VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load
XMLE4 en_e dis_e VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak cross-coupled load
XMOFF GATE en_e VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ holds the pass device fully off while EN is low, when the replica carries no current

* pass-gate pull-up to a replica of the pass device at 1 uA
XMBPB ib_s4 IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6 $ 1 uA through the replica
XMSPB pre EN ib_s4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ enable switch; with EN low the replica carries nothing and the gate rises to VPUMP
XMREP pre pre VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=10 as=12 pd=28 ps=40 $ the pass device's own size, so the parked pass device carries about the replica's 1 uA plus any imbalance of the amplifier's output stage
XMPU GATE en_h pre VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ parks the gate at the replica's voltage, so start-up slews only the last few hundred mV

* soft start on the reference
XRSS VREF vref_ss GND sky130_fd_pr__res_high_po w=0.69 l={(r_ss*1000-409)*0.689/325-0.247} $ with the 10 kohm source and 20 pF it sets the reference's rise
XCSS vref_ss GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, keeps its kT/C noise near 14 uV rms
XMSS vref_ss dis_v GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ holds the reference at ground until enabled
Cw_ss vref_ss GND 10f $ estimate: wiring

* amplifier and post-regulator
XEA VPUMP GND FB vref_ss GATE ib_ea dis_h ea
XPR VPUMP GND GATE VREG VSENSE FB PGTAP postreg
.ends regcore
