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
XM2 Y INF TAIL VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ matches XM1

* reference isolation
* The input pair's gate sits over a well on VPUMP, and a collapse of VPUMP couples some tenths of a picocoulomb
* through it. Taken straight from VREF this moved the pin by 16 mV to 29 mV through a 10 kohm source.
XRIN INN INF GND sky130_fd_pr__res_high_po w=0.69 l=1054 $ about 500 kohm, carries only gate current
XCIN INF GND sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF holds the coupled charge, so it leaks back into VREF over about 2 us

* cross-coupled load
XM3 X X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 $ unit load diode, 16 um2 keeps its offset near 2 mV
XM4 Y Y GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 $ unit load diode, matches XM3
XM5 X Y GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5.7 l=4 ad=2.85 as=2.85 pd=12.4 ps=12.4 $ 1.43 times XM4, sets the falling trip about 24 mV below INN
XM6 Y X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3.9 l=4 ad=1.95 as=1.95 pd=8.8 ps=8.8 $ just under XM3, since with XM5 at 1.43 this puts the rising trip at INN

* output stage
XM7 ABOVE X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 $ twice XM3, outsinks the pull-up whenever X conducts

* pump-low detector with hysteresis
* A threshold detector on VDD plus a PMOS threshold moved 0.45 V over the crossings of the
* supply, process and temperature ranges, so VPUMP is divided and compared with the reference
* instead, by a small comparator that runs from VDD and so still works while VPUMP is low.
* Each pump edge steps VPUMP by about 150 mV within 5 ns near the gate, so the divider is
* filtered ahead of the tap and the hysteresis switch sits below XCF, where it reaches the tap at once.
XRF1 VPUMP VF1 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ three units of about 50 kohm ahead of XCF, about 127 kohm with the string below, a 160 ns filter
XRF2 VF1 VF2 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ filter unit
XRF3 VF2 VPF GND sky130_fd_pr__res_high_po w=0.69 l=106 $ filter unit
XCF VPF GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, leaves about 8 mV of 160 mV ripple at 20 MHz and 16 mV at 10 MHz; bottom plate on GND
XRT1 VPF DT1 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ 8 units from the filter to the tap, 11 in all above it, 3 uA from VPUMP at 3 V
XRT2 DT1 DT2 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRT3 DT2 DT3 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRT4 DT3 DT4 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRT5 DT4 DT5 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRT6 DT5 DT6 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRT7 DT6 DT7 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRT8 DT7 DTAP GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRB1 DTAP DB1 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ 8 units below the tap, so the gate opens near 1.2 V x 19/8, 2.85 V
XRB2 DB1 DB2 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRB3 DB2 DB3 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRB4 DB3 DB4 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRB5 DB4 DB5 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRB6 DB5 DB6 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRB7 DB6 DB7 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRB8 DB7 DB8 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ divider unit
XRH DB8 GND GND sky130_fd_pr__res_high_po w=0.69 l=106 $ one unit, shorted while the pump is low, so the gate closes near 1.2 V x 20/9, 2.67 V, and its hysteresis exceeds the 160 mV of ripple
XMH DB8 PUMPLOW GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm, small against one unit

* filter the reference
* The main comparator's input pair couples each pump edge onto INN as a spike of about 10 mV,
* which this comparator would otherwise take as a step of the tap.
XRR1 INN RR1 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ four units, 200 kohm, carry only gate current
XRR2 RR1 RR2 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ reference filter unit
XRR3 RR2 RR3 GND sky130_fd_pr__res_high_po w=0.69 l=106 $ reference filter unit
XRR4 RR3 REFF GND sky130_fd_pr__res_high_po w=0.69 l=106 $ reference filter unit
XCR REFF GND sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, with XRR1 to XRR4 a 100 ns filter; bottom plate on GND

* comparator of the tap against the reference
XMC1 CX REFF CS GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, so the tail keeps its headroom at 1.2 V in from a 1.71 V supply, cold
XMC2 CY DTAP CS GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMC1
XMC3 CX CX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, leaves the input pair out of triode at the slow corner
XMC4 CY CX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output, CY falls once the tap passes the reference
XMC5 CS VDD CT GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two long devices in series from VDD sink about 1 uA, with no bias from VPUMP
XMC6 CT VDD GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail stack

* buffer to PUMPLOW
XMO1 PUMPOK CY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMO2 PUMPOK CY GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMO3 PUMPLOW PUMPOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMO4 PUMPLOW PUMPOK GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* level shift to VDD
XML1 BELOW ABOVE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ thick gate takes VPUMP
XML2 BELOW ABOVE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ thick gate takes VPUMP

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
