* Jars cross-coupled doubler
.subckt doubler VDD GND BP1 BP2 VPUMP

* flying and reservoir capacitors
XCfly1 top1 BP1 sky130_fd_pr__cap_mim_m3_1 w=158 l=158  $ 50 pF, 44.5 pF at cap low
XCfly2 top2 BP2 sky130_fd_pr__cap_mim_m3_1 w=158 l=158  $ 50 pF, 44.5 pF at cap low
XCres VPUMP GND sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5  $ 100 pF reservoir

* precharge pair
* Both devices sit in one isolated p-well tied to VDD, because in the substrate their threshold at the slow corner would equal their gate drive.
XMpre1 top1 top2 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=20 as=20 pd=84 ps=84 nf=6  $ about 85 ohm at the slow corner with 1.5 V of drive
XMpre2 top2 top1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=20 as=20 pd=84 ps=84 nf=6  $ about 85 ohm at the slow corner with 1.5 V of drive

* transfer pair
XMtx1 VPUMP top2 top1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 ad=45 as=45 pd=189 ps=189 nf=16  $ about 140 ohm at the slow corner, sets most of the pump's resistance
XMtx2 VPUMP top1 top2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 ad=45 as=45 pd=189 ps=189 nf=16  $ about 140 ohm at the slow corner, sets most of the pump's resistance

* bulk selectors
* While VPUMP is low each well rests a threshold above VPUMP, so its plate's rising edge must be slow enough for the switch to follow. The clock generator keeps the edges soft for the first microseconds after EN for this reason.
XMsel1a well1 VPUMP top1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=30 as=30 pd=123 ps=123 nf=4  $ holds well1 on top1 while VPUMP is low, follows a soft start-up edge within 0.3 V
XMsel1b well1 top1 VPUMP well1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ holds well1 on VPUMP while top1 precharges, 50 ns to settle
XMsel2a well2 VPUMP top2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=30 as=30 pd=123 ps=123 nf=4  $ holds well2 on top2 while VPUMP is low, follows a soft start-up edge within 0.3 V
XMsel2b well2 top2 VPUMP well2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ holds well2 on VPUMP while top2 precharges, 50 ns to settle

* well precharge
* A PMOS switch cannot lift a well that is still below its threshold, so these followers raise both wells to about 1 V with the supply, ahead of the plates that charge through the precharge junctions. They are off once a well is above VDD.
XMwp1 VDD VDD well1 GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81  $ charges well1 in a few ns from a discharged start
XMwp2 VDD VDD well2 GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81  $ charges well2 in a few ns from a discharged start

* isolation junctions
* The deep n-well is tied to VDD like the p-well above it, so this junction never sees bias and cannot charge the reservoir at power-up.
XDpwell VDD VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=400 perim=80  $ estimate, p-well of 15 um by 25 um round both NMOS
XDdnwell GND VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=130  $ estimate, deep n-well of 30 um by 35 um

* wire loads
Cw_BP1 BP1 GND 1p  $ estimate, 2% of the flying capacitor for its bottom plate
Cw_BP2 BP2 GND 1p  $ estimate, 2% of the flying capacitor for its bottom plate
Cw_top1 top1 GND 20f  $ estimate, straps to both pairs
Cw_top2 top2 GND 20f  $ estimate, straps to both pairs
Cw_well1 well1 GND 100f  $ estimate, n-well of about 500 um2 to substrate
Cw_well2 well2 GND 100f  $ estimate, n-well of about 500 um2 to substrate

* Guard rings: a p+ ring round each transfer well and an n+ ring round the deep n-well, both in the layout only.

.ends doubler
