* Power-good comparator
.subckt pgcomp VPUMP VDD GND INP INN IB EN PG

* bias from the IB sink
XMB0A IB IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ one of four 0.5 uA units of the 2 uA diode
XMB0B IB IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ diode unit
XMB0C IB IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ diode unit
XMB0D IB IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ diode unit
XMB1A TAIL IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ two diode units give the 1 uA tail
XMB1B TAIL IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ second tail unit
XMB2 ABOVE IB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1 as=1 pd=5 ps=5 $ unit width at four times the length, about 0.12 uA pull-up

* input pair
XM1 X INP TAIL VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ near weak inversion, area for offset
XM2 Y INN TAIL VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ matches XM1

* cross-coupled load
XM3 X X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 $ unit load diode, 16 um2 keeps its offset near 2 mV
XM4 Y Y GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 $ unit load diode, matches XM3
XM5 X Y GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5.7 l=4 ad=2.85 as=2.85 pd=12.4 ps=12.4 $ 1.43 times XM4, sets the falling trip about 24 mV below INN
XM6 Y X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3.9 l=4 ad=1.95 as=1.95 pd=8.8 ps=8.8 $ just under XM3, since with XM5 at 1.43 this puts the rising trip at INN

* output stage
XM7 ABOVE X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ twice XM3, outsinks the pull-up whenever X conducts

* pump-low detector with hysteresis
* The detector sees VPUMP through a 60 ns RC, because the pump's 20 MHz ripple grows with
* an overload and would otherwise toggle the gate as VPUMP sags through it.
XRF VPUMP VPF GND sky130_fd_pr__res_high_po w=0.69 l=106 $ about 50 kohm, drops about 40 mV more while the pump is low, which adds to the hysteresis
XCF VPF GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, leaves about 10 mV of 80 mV ripple at 20 MHz; bottom plate on GND
XMD PUMPOK VDD VPF VPF sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ small, so PG is released about 1.2 V above VDD; own well on VPF, since VPF lags VPUMP when it is emptied
XMK1 PUMPOK VDD K1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ five in series sink about 0.2 uA, the detector must beat them
XMK2 K1 VDD K2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ stack, models end at 20 um length
XMK3 K2 VDD K3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ stack, models end at 20 um length
XMK4 K3 VDD K4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ stack, models end at 20 um length
XMK5 K4 VDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ stack, models end at 20 um length
XMK6 PUMPOK PUMPLOW GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ about 0.8 uA more while the pump is low, five times the stack, so the gate opens about 0.2 V above where it closes

* level shift to VDD
XML1 BELOW ABOVE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ thick gate takes VPUMP
XML2 BELOW ABOVE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick gate takes VPUMP
XML3 PUMPLOW PUMPOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ thick gate takes VPUMP
XML4 PUMPLOW PUMPOK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick gate takes VPUMP

* enable inverter
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMI2 ENB EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* comparator reset while disabled
XMRST ABOVE ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ clears a stale decision, so PG cannot pulse high at re-enable before the bias is back

* output NOR of BELOW, PUMPLOW and ENB
XMN1 N1 BELOW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series drive 10 fF
XMN2 N2 PUMPLOW N1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series drive 10 fF
XMN3 PG ENB N2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series drive 10 fF
XMN4 PG BELOW GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum pull-down
XMN5 PG PUMPLOW GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum pull-down
XMN6 PG ENB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum pull-down

* wire loads
Cw_IB IB GND 5f $ estimate, net from the regulator core
Cw_ABOVE ABOVE GND 2f $ estimate
Cw_PG PG GND 3f $ estimate
.ends
