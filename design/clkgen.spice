* Jars clock generator
.subckt clkgen VDD GND CLK EN LOSS BP1 BP2 FULL

* input buffer
XMbuf1p clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ light load on the 1 kohm clock source
XMbuf1n clock_b CLK GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the 1 kohm clock source
XMbuf2p clock clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives one gating NAND
XMbuf2n clock clock_b GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives one gating NAND

* phase splitter
* The pass gate stands in for the second inverter of the other phase, so both phases leave clock_b after one matched delay.
XMpassn clock_late VDD clock_b GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ delay matched to the clock inverter
XMpassp clock_late GND clock_b VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ delay matched to the clock inverter

* enable gating, phase 1
XMen1pa drive1_b clock VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND matched to phase 2
XMen1pb drive1_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND matched to phase 2
XMen1na drive1_b clock enable1_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMen1nb enable1_mid EN GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width

* enable gating, phase 2
XMen2pa drive2_b clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND matched to phase 1
XMen2pb drive2_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND matched to phase 1
XMen2na drive2_b clock_late enable2_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMen2nb enable2_mid EN GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width

* break-before-make, phase 1
* The NOR waits for gate_n1 to fall before it starts the pull-up, and the NAND waits for gate_p1 to rise before it starts the pull-down, so the output pair never conducts together.
XMnor1pa nor1_mid drive1_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair against the NOR's weak pull-up
XMnor1pb pull1 gate_n1 nor1_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair against the NOR's weak pull-up
XMnor1na pull1 drive1_b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMnor1nb pull1 gate_n1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMnand1pa push1 drive1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum for a balanced NAND
XMnand1pb push1 gate_p1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum for a balanced NAND
XMnand1na push1 gate_p1 nand1_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMnand1nb nand1_mid drive1_b GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width

* pull-up predriver, phase 1
XMpre1p1 pull1_b pull1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ taper of about 4
XMpre1n1 pull1_b pull1 GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ taper of about 4
XMpre1p2 pull1_c pull1_b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ taper of about 4
XMpre1n2 pull1_c pull1_b GND GND sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ taper of about 4
XMpre1p3 gate_p1 pull1_c VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16 nf=2  $ about 0.5 ns on the 0.3 pF output gate, less crowbar than a stronger stage
XMpre1n3 gate_p1 pull1_c GND GND sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 0.5 ns on the 0.3 pF output gate, less crowbar than a stronger stage

* pull-down predriver, phase 1
XMpre1p4 push1_b push1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper of about 3
XMpre1n4 push1_b push1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ taper of about 3
XMpre1p5 push1_c push1_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ buffers the NAND
XMpre1n5 push1_c push1_b GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ buffers the NAND
XMpre1p6 gate_n1 push1_c VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 0.5 ns on the 0.07 pF output gate
XMpre1n6 gate_n1 push1_c GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about 0.5 ns on the 0.07 pF output gate

* plate driver, phase 1
XMout1p BP1 gate_p1 supply_strong VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=26.1 as=26.1 pd=185.22 ps=185.22 nf=16  $ 25 ohm at the slow corner, matched to the pull-down
XMout1n BP1 gate_n1 ground_strong GND sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 nf=4  $ 24 ohm at the slow corner, matched to the pull-up

* break-before-make, phase 2
XMnor2pa nor2_mid drive2_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair against the NOR's weak pull-up
XMnor2pb pull2 gate_n2 nor2_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair against the NOR's weak pull-up
XMnor2na pull2 drive2_b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMnor2nb pull2 gate_n2 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMnand2pa push2 drive2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum for a balanced NAND
XMnand2pb push2 gate_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum for a balanced NAND
XMnand2na push2 gate_p2 nand2_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMnand2nb nand2_mid drive2_b GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width

* pull-up predriver, phase 2
XMpre2p1 pull2_b pull2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ taper of about 4
XMpre2n1 pull2_b pull2 GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ taper of about 4
XMpre2p2 pull2_c pull2_b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ taper of about 4
XMpre2n2 pull2_c pull2_b GND GND sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ taper of about 4
XMpre2p3 gate_p2 pull2_c VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16 nf=2  $ about 0.5 ns on the 0.3 pF output gate, less crowbar than a stronger stage
XMpre2n3 gate_p2 pull2_c GND GND sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 0.5 ns on the 0.3 pF output gate, less crowbar than a stronger stage

* pull-down predriver, phase 2
XMpre2p4 push2_b push2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper of about 3
XMpre2n4 push2_b push2 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ taper of about 3
XMpre2p5 push2_c push2_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ buffers the NAND
XMpre2n5 push2_c push2_b GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ buffers the NAND
XMpre2p6 gate_n2 push2_c VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 0.5 ns on the 0.07 pF output gate
XMpre2n6 gate_n2 push2_c GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about 0.5 ns on the 0.07 pF output gate

* plate driver, phase 2
XMout2p BP2 gate_p2 supply_strong VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=26.1 as=26.1 pd=185.22 ps=185.22 nf=16  $ 25 ohm at the slow corner, matched to the pull-down
XMout2n BP2 gate_n2 ground_strong GND sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 nf=4  $ 24 ohm at the slow corner, matched to the pull-up

* soft plate drivers
* For the first microseconds after EN only these drive the plates, through about 1.8 kohm, so that a top plate never outruns its well selector while VPUMP is low. They share the gates of the output pair and keep its break-before-make.
XMsoft1p soft1 gate_p1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ small against the resistor, so the corners move the edge little
XMsoft1n soft1 gate_n1 GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small against the resistor, so the corners move the edge little
XRsoft1 soft1 BP1 GND sky130_fd_pr__res_high_po w=4 l=19.5  $ about 1.6 kohm, 4 um wide for the 1 mA edge current
XMsoft2p soft2 gate_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ small against the resistor, so the corners move the edge little
XMsoft2n soft2 gate_n2 GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small against the resistor, so the corners move the edge little
XRsoft2 soft2 BP2 GND sky130_fd_pr__res_high_po w=4 l=19.5  $ about 1.6 kohm, 4 um wide for the 1 mA edge current

* start-up delay
* The reset switches clear both delays as soon as EN falls, so a 2 us EN-low pulse restarts with soft edges.
XMenbp enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, drives two reset switches and the plate hold's delay
XMenbn enable_b EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, drives two reset switches and the plate hold's delay
XRdelay EN delay GND sky130_fd_pr__res_high_po w=0.69 l=847  $ about 400 kohm
XCdelay delay GND sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6  $ 15 pF, soft edges for about 3 us at the slow corner, long enough for VPUMP to pass 3 V
XMreset delay enable_b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties 15 pF in a few ns
XMdel1p delay_b delay VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, to limit the crowbar current on the slow ramp
XMdel1n delay_b delay GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, to limit the crowbar current on the slow ramp
XMdel2p delay_done delay_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ squares up the slow edge
XMdel2n delay_done delay_b GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ squares up the slow edge

* medium drive
* The output pair first runs through these small switches. Going straight from the soft drivers to full strength while VPUMP is still low would lift a plate 0.5 V over its well on the next edge.
XMmed1pa medium_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND, EN clears it without waiting for the delay
XMmed1pb medium_b delay_done VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND
XMmed1na medium_b EN medium_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMmed1nb medium_mid delay_done GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMmed2p medium medium_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
XMmed2n medium medium_b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMheadmed supply_strong medium_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 500 ohm in series with the pull-ups
XMfootmed ground_strong medium GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 400 ohm in series with the pull-downs

* second delay
* After a re-enable the regulator recharges its output from the pump, which holds VPUMP near 2 V through the soft phase at the slow corner. The medium drive therefore lasts about 2 us, so VPUMP is back within a few hundred millivolts of its final value before full drive.
XRdelay2 delay_done delay2 GND sky130_fd_pr__res_high_po w=0.69 l=1696  $ about 800 kohm
XCdelay2 delay2 GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, about 2 us of medium drive at the slow corner
XMreset2 delay2 enable_b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties 5 pF in a few ns
XMdel3p delay2_b delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, to limit the crowbar current on the slow ramp
XMdel3n delay2_b delay2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, to limit the crowbar current on the slow ramp
XMdel4p delay2_done delay2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ squares up the slow edge
XMdel4n delay2_done delay2_b GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ squares up the slow edge

* full drive
* EN reaches these switches three gates ahead of the plates, so the last edge before a stop is a soft one too.
XMstr1pa strong_b1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND
XMstr1pb strong_b1 delay2_done VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND
XMstr1na strong_b1 EN strong_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMstr1nb strong_mid delay2_done GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMstr2p strong strong_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drives the 0.2 pF footer gate and the next stage
XMstr2n strong strong_b1 GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the 0.2 pF footer gate and the next stage
XMstr3p strong_b strong VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.16 ps=49.16 nf=2  $ drives the 1 pF header gate
XMstr3n strong_b strong GND GND sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives the 1 pF header gate
XMhead supply_strong strong_b VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=0.15 ad=104.4 as=104.4 pd=740.88 ps=740.88 nf=64  $ 6 ohm at the slow corner, shared by both pull-ups, which never conduct together
XMfoot ground_strong strong GND GND sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=27.84 as=27.84 pd=198.96 ps=198.96 nf=16  $ 6 ohm at the slow corner, shared by both pull-downs

* plate hold while EN is low
* At a discharged start a top plate charges from VDD through its precharge junction within a nanosecond. A bottom plate held only by its soft driver rises with it, so the flying capacitor does not slow the top plate and the well follower falls behind. The output pull-downs are on whenever EN is low, so this switch under them holds both bottom plates near ground.
* The switch turns on through a delay of about 0.4 us, after the soft drivers have brought the plates down, so the last edge before a stop stays soft. EN releases it within a few nanoseconds.
XRhold enable_b hold_gate GND sky130_fd_pr__res_high_po w=0.69 l=847  $ about 400 kohm
XChold hold_gate GND sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, the hold waits about 0.4 us after EN falls
XMholdrst hold_gate EN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties 1 pF in a few ns when EN rises
XMhold ground_strong hold_gate GND GND sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=6.96 as=6.96 pd=49.74 ps=49.74 nf=4  $ matched to the output pull-down, so each plate sees about 50 ohm while EN is low

* full-drive flag for the regulator's enable
XMfull1p full_b strong VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, isolates the footer's gate net
XMfull1n full_b strong GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, isolates the footer's gate net
XMfull2p FULL full_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives two small gates in the regulator's control
XMfull2n FULL full_b GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives two small gates in the regulator's control

* wire loads
Cw_gate_p1 gate_p1 GND 10f  $ estimate, gate bus along the 16 fingers
Cw_gate_p2 gate_p2 GND 10f  $ estimate, gate bus along the 16 fingers
Cw_BP1 BP1 GND 20f  $ estimate, route to the plate
Cw_BP2 BP2 GND 20f  $ estimate, route to the plate
Cw_supply_strong supply_strong GND 50f  $ estimate, rail along both output stages
Cw_ground_strong ground_strong GND 50f  $ estimate, rail along both output stages
Cw_FULL FULL GND 20f  $ estimate, route to the regulator's control

.ends clkgen
