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

* enable inverter
XMenbp enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, drives the plate hold's delay and the re-entry logic
XMenbn enable_b EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, drives the plate hold's delay and the re-entry logic

* drive steps counted in clock edges
* Soft drive lasts 32 rising edges of CLK and medium drive 16 more, then bits 4 and 5 stop the counter at full drive. A clock pause freezes the count, so a restart after the pause continues the step it was in.
XMcntclkpa count_clock_mid clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, a light load on clock_b that both phases share
XMcntclkpb count_clock count_full count_clock_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMcntclkna count_clock clock_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, a light load on clock_b that both phases share
XMcntclknb count_clock count_full GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds the counter's clock low at full drive, so the counter draws only leakage

* counter bit 0, clocked by the gated clock
XMbit0ckp bit0_clock_b count_clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, local clock for the four pass gates
XMbit0ckn bit0_clock_b count_clock GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, local clock for the four pass gates
XMbit0inn bit0_in bit0_clock_b bit0_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit0inp bit0_in count_clock bit0_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit0map bit0_master bit0_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit0mbp bit0_master count_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit0man bit0_master bit0_in bit0_master_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit0mbn bit0_master_mid count_reset_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit0fbp bit0_feedback bit0_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMbit0fbn bit0_feedback bit0_master GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit0hdn bit0_in count_clock bit0_feedback GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit0hdp bit0_in bit0_clock_b bit0_feedback VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit0trn bit0_slave count_clock bit0_master GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit0trp bit0_slave bit0_clock_b bit0_master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit0sap bit0_slave_mid count_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit0sbp bit0 bit0_slave bit0_slave_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit0san bit0 bit0_slave GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit0sbn bit0 count_reset GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit0qbp bit0_b bit0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives the next bit's clock
XMbit0qbn bit0_b bit0 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives the next bit's clock
XMbit0kpn bit0_slave bit0_clock_b bit0_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low
XMbit0kpp bit0_slave count_clock bit0_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low

* counter bit 1, clocked when bit 0 falls
XMbit1ckp bit1_clock_b bit0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, local clock for the four pass gates
XMbit1ckn bit1_clock_b bit0_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, local clock for the four pass gates
XMbit1inn bit1_in bit1_clock_b bit1_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit1inp bit1_in bit0_b bit1_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit1map bit1_master bit1_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit1mbp bit1_master count_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit1man bit1_master bit1_in bit1_master_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit1mbn bit1_master_mid count_reset_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit1fbp bit1_feedback bit1_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMbit1fbn bit1_feedback bit1_master GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit1hdn bit1_in bit0_b bit1_feedback GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit1hdp bit1_in bit1_clock_b bit1_feedback VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit1trn bit1_slave bit0_b bit1_master GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit1trp bit1_slave bit1_clock_b bit1_master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit1sap bit1_slave_mid count_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit1sbp bit1 bit1_slave bit1_slave_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit1san bit1 bit1_slave GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit1sbn bit1 count_reset GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit1qbp bit1_b bit1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives the next bit's clock
XMbit1qbn bit1_b bit1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives the next bit's clock
XMbit1kpn bit1_slave bit1_clock_b bit1_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low
XMbit1kpp bit1_slave bit0_b bit1_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low

* counter bit 2, clocked when bit 1 falls
XMbit2ckp bit2_clock_b bit1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, local clock for the four pass gates
XMbit2ckn bit2_clock_b bit1_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, local clock for the four pass gates
XMbit2inn bit2_in bit2_clock_b bit2_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit2inp bit2_in bit1_b bit2_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit2map bit2_master bit2_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit2mbp bit2_master count_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit2man bit2_master bit2_in bit2_master_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit2mbn bit2_master_mid count_reset_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit2fbp bit2_feedback bit2_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMbit2fbn bit2_feedback bit2_master GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit2hdn bit2_in bit1_b bit2_feedback GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit2hdp bit2_in bit2_clock_b bit2_feedback VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit2trn bit2_slave bit1_b bit2_master GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit2trp bit2_slave bit2_clock_b bit2_master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit2sap bit2_slave_mid count_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit2sbp bit2 bit2_slave bit2_slave_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit2san bit2 bit2_slave GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit2sbn bit2 count_reset GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit2qbp bit2_b bit2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives the next bit's clock
XMbit2qbn bit2_b bit2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives the next bit's clock
XMbit2kpn bit2_slave bit2_clock_b bit2_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low
XMbit2kpp bit2_slave bit1_b bit2_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low

* counter bit 3, clocked when bit 2 falls
XMbit3ckp bit3_clock_b bit2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, local clock for the four pass gates
XMbit3ckn bit3_clock_b bit2_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, local clock for the four pass gates
XMbit3inn bit3_in bit3_clock_b bit3_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit3inp bit3_in bit2_b bit3_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit3map bit3_master bit3_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit3mbp bit3_master count_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit3man bit3_master bit3_in bit3_master_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit3mbn bit3_master_mid count_reset_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit3fbp bit3_feedback bit3_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMbit3fbn bit3_feedback bit3_master GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit3hdn bit3_in bit2_b bit3_feedback GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit3hdp bit3_in bit3_clock_b bit3_feedback VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit3trn bit3_slave bit2_b bit3_master GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit3trp bit3_slave bit3_clock_b bit3_master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit3sap bit3_slave_mid count_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit3sbp bit3 bit3_slave bit3_slave_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit3san bit3 bit3_slave GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit3sbn bit3 count_reset GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit3qbp bit3_b bit3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives the next bit's clock
XMbit3qbn bit3_b bit3 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives the next bit's clock
XMbit3kpn bit3_slave bit3_clock_b bit3_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low
XMbit3kpp bit3_slave bit2_b bit3_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low

* counter bit 4, clocked when bit 3 falls
XMbit4ckp bit4_clock_b bit3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, local clock for the four pass gates
XMbit4ckn bit4_clock_b bit3_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, local clock for the four pass gates
XMbit4inn bit4_in bit4_clock_b bit4_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit4inp bit4_in bit3_b bit4_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit4map bit4_master bit4_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit4mbp bit4_master count_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit4man bit4_master bit4_in bit4_master_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit4mbn bit4_master_mid count_reset_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit4fbp bit4_feedback bit4_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMbit4fbn bit4_feedback bit4_master GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit4hdn bit4_in bit3_b bit4_feedback GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit4hdp bit4_in bit4_clock_b bit4_feedback VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit4trn bit4_slave bit3_b bit4_master GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit4trp bit4_slave bit4_clock_b bit4_master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit4sap bit4_slave_mid count_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit4sbp bit4 bit4_slave bit4_slave_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit4san bit4 bit4_slave GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit4sbn bit4 count_reset GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit4qbp bit4_b bit4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives the next bit's clock
XMbit4qbn bit4_b bit4 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives the next bit's clock
XMbit4kpn bit4_slave bit4_clock_b bit4_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low
XMbit4kpp bit4_slave bit3_b bit4_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low

* counter bit 5, clocked when bit 4 falls
XMbit5ckp bit5_clock_b bit4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, local clock for the four pass gates
XMbit5ckn bit5_clock_b bit4_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, local clock for the four pass gates
XMbit5inn bit5_in bit5_clock_b bit5_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit5inp bit5_in bit4_b bit5_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master open while the clock is low
XMbit5map bit5_master bit5_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit5mbp bit5_master count_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMbit5man bit5_master bit5_in bit5_master_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit5mbn bit5_master_mid count_reset_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMbit5fbp bit5_feedback bit5_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMbit5fbn bit5_feedback bit5_master GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit5hdn bit5_in bit4_b bit5_feedback GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit5hdp bit5_in bit5_clock_b bit5_feedback VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, master holds while the clock is high
XMbit5trn bit5_slave bit4_b bit5_master GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit5trp bit5_slave bit5_clock_b bit5_master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave open while the clock is high
XMbit5sap bit5_slave_mid count_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit5sbp bit5 bit5_slave bit5_slave_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMbit5san bit5 bit5_slave GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit5sbn bit5 count_reset GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMbit5qbp bit5_b bit5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives the next bit's clock
XMbit5qbn bit5_b bit5 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives the next bit's clock
XMbit5kpn bit5_slave bit5_clock_b bit5_b GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low
XMbit5kpp bit5_slave bit4_b bit5_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate, slave holds while the clock is low


* decode full drive from bits 4 and 5
XMfulldpa count_full_b bit4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMfulldpb count_full_b bit5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMfulldna count_full_b bit4 count_full_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMfulldnb count_full_mid bit5 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, speed is not needed
XMfulldp count_full count_full_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, drives the full-drive NAND and the counter's clock gate
XMfulldn count_full count_full_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives the full-drive NAND and the counter's clock gate

* medium drive
* The output pair first runs through these small switches. Going straight from the soft drivers to full strength while VPUMP is still low would lift a plate 0.5 V over its well on the next edge.
XMmed1pa medium_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND, EN clears it without waiting for the counter
XMmed1pb medium_b bit5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND
XMmed1na medium_b EN medium_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMmed1nb medium_mid bit5 GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMmed2p medium medium_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
XMmed2n medium medium_b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMheadmed supply_strong medium_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 500 ohm in series with the pull-ups
XMfootmed ground_strong medium GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 400 ohm in series with the pull-downs

* full drive
* EN reaches these switches three gates ahead of the plates, so the last edge before a stop is a soft one too.
XMstr1pa strong_b1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND
XMstr1pb strong_b1 count_full VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum NAND
XMstr1na strong_b1 EN strong_mid GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
XMstr1nb strong_mid count_full GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the unit width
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
XMfull2p FULL full_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives two small gates in the regulator's control and the re-entry latch
XMfull2n FULL full_b GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives two small gates in the regulator's control and the re-entry latch

* re-entry after a loss of VPUMP
* The latch armed sets once FULL is high with VPUMP good (LOSS low, EN high) and clears once FULL is low with LOSS high or EN low, as a C-element of the two. A loss while armed resets the counter, and the reset holds until FULL has fallen and cleared armed, which takes about ten gate delays, far longer than a bit needs to settle. With VPUMP still low when the count returns to full drive, armed stays clear, so a second re-entry waits for VPUMP to come good first.
XMgoodp1 good_mid enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMgoodp2 vpump_good LOSS good_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NOR
XMgoodn1 vpump_good enable_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMgoodn2 vpump_good LOSS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMarmclrp1 armed_clear_mid FULL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, clears armed when both inputs are low
XMarmclrp2 armed_b vpump_good armed_clear_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, clears armed when both inputs are low
XMarmkeepp armed_keep_high armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum, holds armed clear while the inputs differ
XMarmkeepp1 armed_b FULL armed_keep_high VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMarmkeepp2 armed_b vpump_good armed_keep_high VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMarmsetn1 armed_b FULL armed_set_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, sets armed when both inputs are high
XMarmsetn2 armed_set_mid vpump_good GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, sets armed when both inputs are high
XMarmkeepn armed_keep_low armed GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, holds armed set while the inputs differ
XMarmkeepn1 armed_b FULL armed_keep_low GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMarmkeepn2 armed_b vpump_good armed_keep_low GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMarmp armed armed_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum
XMarmn armed armed_b GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* reset the counter while EN is low or on a loss while armed
XMlosspa loss_b armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMlosspb loss_b LOSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum NAND
XMlossna loss_b armed loss_mid GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMlossnb loss_mid LOSS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMrstpa count_reset EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND, drives the six slave NORs
XMrstpb count_reset loss_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND, drives the six slave NORs
XMrstna count_reset EN count_reset_mid GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, twice the unit width
XMrstnb count_reset_mid loss_b GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, twice the unit width
XMrstbp count_reset_b count_reset VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the six master NANDs
XMrstbn count_reset_b count_reset GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives the six master NANDs

* wire loads
Cw_gate_p1 gate_p1 GND 10f  $ estimate, gate bus along the 16 fingers
Cw_gate_p2 gate_p2 GND 10f  $ estimate, gate bus along the 16 fingers
Cw_BP1 BP1 GND 20f  $ estimate, route to the plate
Cw_BP2 BP2 GND 20f  $ estimate, route to the plate
Cw_supply_strong supply_strong GND 50f  $ estimate, rail along both output stages
Cw_ground_strong ground_strong GND 50f  $ estimate, rail along both output stages
Cw_FULL FULL GND 20f  $ estimate, route to the regulator's control

.ends clkgen
