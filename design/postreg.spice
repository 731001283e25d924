* Post-regulator
.subckt postreg VPUMP GND GATE VREG VSENSE FB PGTAP
+ w_pass=40 c_gate=7.67 c_ff=4.95
* c_gate and c_ff come from the corner-based search in runs/size-ea.log.

* pass device
XMPASS VREG GATE VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w={w_pass} l=0.5 nf=4 ad={0.25*w_pass} as={0.3*w_pass} pd={0.5*w_pass+8} ps={0.75*w_pass+10} $ 110 uA with under 200 mV of dropout at the slow corner

* gate to VPUMP capacitor
XCG GATE VPUMP sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_gate*500)} l={sqrt(c_gate*500)} $ makes the gate follow VPUMP above a few MHz, so pump ripple is rejected

* divider, 28 units of 10 kohm from VSENSE to ground
XR28 VSENSE d27 GND sky130_fd_pr__res_high_po_1p41 l=42.15 $ 10 kohm unit, w 1.41 um for matching; the length includes the heads
XR27 d27 d26 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR26 d26 d25 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR25 d25 d24 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR24 d24 d23 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR23 d23 d22 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR22 d22 d21 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR21 d21 d20 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR20 d20 d19 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR19 d19 d18 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR18 d18 d17 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR17 d17 d16 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR16 d16 d15 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR15 d15 d14 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR14 d14 PGTAP GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR13 PGTAP FB GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR12 FB d11 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR11 d11 d10 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR10 d10 d9 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR9 d9 d8 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR8 d8 d7 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR7 d7 d6 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR6 d6 d5 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR5 d5 d4 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR4 d4 d3 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR3 d3 d2 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR2 d2 d1 GND sky130_fd_pr__res_high_po_1p41 l=42.15
XR1 d1 GND GND sky130_fd_pr__res_high_po_1p41 l=42.15
XRDT GND GND GND sky130_fd_pr__res_high_po_1p41 l=42.15 $ dummy at the top end
XRDB GND GND GND sky130_fd_pr__res_high_po_1p41 l=42.15 $ dummy at the bottom end

* feed-forward capacitor across the upper section
XCFF FB VSENSE sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_ff*500)} l={sqrt(c_ff*500)} $ lead at the crossover; bottom plate on the stiff output side
.ends postreg
