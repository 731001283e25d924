* Regulator core
.subckt regcore VPUMP GND VDD VREFSS IBEA IBREP ENH DISH VOK DISV VREG VSENSE PGTAP

* pass-gate pull-up while EN is low and while VPUMP ramps
* The gate is held at VPUMP until the detector sees VPUMP up, because the Miller capacitor's charging current on a fast VPUMP ramp would flow through the replica and turn the parked pass device on.
XMOFF GATE VOK off_mid VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ on until VPUMP passes the detector's trip
XMOFF2 off_mid ENH VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ series switch, off once the core runs, so a VPUMP sag under load never pulls the gate up

* pass-gate park at a replica of the pass device
XMREP IBREP IBREP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=10 as=12 pd=28 ps=40 $ the pass device's own size, so the parked pass device carries about the replica's 1 uA plus any imbalance of the amplifier's output stage
XMPU GATE ENH IBREP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ parks the gate at the replica's voltage, so start-up slews only the last few hundred mV
XMIB IBEA ENH VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ turns the amplifier's currents off while the core waits, so the replica alone sets the gate

* VDD only biases the layout's n-well ring round the amplifier's NMOS, which collects the electrons that their drains inject while VPUMP is emptied

* amplifier and post-regulator
XEA VPUMP GND FB VREFSS GATE IBEA DISH DISV ea
XPR VPUMP GND GATE VREG VSENSE FB PGTAP postreg
.ends regcore
