* Error amplifier
.subckt ea VPUMP GND INP INN OUT IB ENB DISV
+ w_in=16.78 l_in=2.26 w_ld=4.79 l_ld=2.88 w_t=7.83 w_p2=12.59 l_b=4 cc=9.22 rz=79.84
* Every parameter but l_b comes from the corner-based search in runs/size-ea.log, rounded to 10 nm, 10 fF and 10 ohm.

* bias diode and mirrors
XMB IB IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l={l_b} ad=1 as=1 pd=5 ps=5 $ 2.5 uA reference, long L for mirror accuracy
XMT tail IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w={w_t} l={l_b} ad={0.5*w_t} as={0.5*w_t} pd={2*w_t+1} ps={2*w_t+1} $ tail current, ratio w_t/2 of the reference
XMP2 OUT IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w={w_p2} l={l_b} ad={0.5*w_p2} as={0.5*w_p2} pd={2*w_p2+1} ps={2*w_p2+1} $ second-stage load, its gate follows VPUMP so the output does too

* input pair, two units a side for a common centroid
XMIP1 n1 INP tail VPUMP sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*w_in+1} ps={2*w_in+1} $ large area against offset and flicker noise
XMIP2 n1 INP tail VPUMP sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*w_in+1} ps={2*w_in+1} $ matched unit
XMIN1 nd INN tail VPUMP sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*w_in+1} ps={2*w_in+1} $ matched unit
XMIN2 nd INN tail VPUMP sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*w_in+1} ps={2*w_in+1} $ matched unit

* mirror load
XML1 nd nd GND GND sky130_fd_pr__nfet_g5v0d10v5 w={w_ld} l={l_ld} ad={0.5*w_ld} as={0.5*w_ld} pd={2*w_ld+1} ps={2*w_ld+1} $ long L, low gm so its mismatch stays small at the input
XML2 n1 nd GND GND sky130_fd_pr__nfet_g5v0d10v5 w={w_ld} l={l_ld} ad={0.5*w_ld} as={0.5*w_ld} pd={2*w_ld+1} ps={2*w_ld+1} $ matched to XML1

* second stage
XM2 OUT n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w={2*w_ld*w_p2/w_t} l={l_ld} ad={w_ld*w_p2/w_t} as={w_ld*w_p2/w_t} pd={4*w_ld*w_p2/w_t+1} ps={4*w_ld*w_p2/w_t+1} $ the load's W/L scaled by the current ratio, so n1 sits at the mirror's gate voltage and the offset is nil

* Miller capacitor and nulling resistor
XCC nz OUT sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc*500)} l={sqrt(cc*500)} $ sets the dominant pole; bottom plate on the driven output
* The nulling resistor is 16 equal units in series, as drawn, since each unit's heads add about 409 ohm to the body.
XRZ1 n1 nr1 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)} $ above 1/gm2 in all, so its zero falls below the loop crossover
XRZ2 nr1 nr2 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ3 nr2 nr3 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ4 nr3 nr4 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ5 nr4 nr5 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ6 nr5 nr6 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ7 nr6 nr7 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ8 nr7 nr8 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ9 nr8 nr9 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ10 nr9 nr10 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ11 nr10 nr11 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ12 nr11 nr12 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ13 nr12 nr13 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ14 nr13 nr14 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ15 nr14 nr15 GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}
XRZ16 nr15 nz GND sky130_fd_pr__res_high_po_0p69 l={max(0.5,(rz*1000/16-409)*0.689/325-0.247)}

* disable switch
XMD1 n1 ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ holds the second stage off while the core waits, so the Miller capacitor cannot turn it on as VPUMP ramps

* power-down clamps, driven from VDD
* While EN is low VPUMP is emptied and the Miller and gate capacitors drag these nodes under ground. The level-shifted disable collapses with VPUMP, so only a VDD-level gate can hold them.
XMC1 n1 DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ takes the Miller capacitor's discharge with little drop
XMC2 nd DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ same as XMC1
XMC3 nz DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ same as XMC1, on the capacitor's side of the nulling resistor
XMC4 tail DISV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ the tail floats once the bias is off, and its well capacitance drags it down with VPUMP
.ends ea
