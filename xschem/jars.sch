v {xschem version=3.4.7 file_version=1.2
* written by xschem/draw_views.py
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 -200 0 0 {name=p2 lab=GND}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=CLK}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=EN}
C {ipin.sym} 480 -200 0 0 {name=p5 lab=VREF}
C {ipin.sym} 600 -200 0 0 {name=p6 lab=IBIAS}
C {opin.sym} 720 -200 0 0 {name=p7 lab=VREG}
C {opin.sym} 840 -200 0 0 {name=p8 lab=PG}
C {clkgen.sym} 0 0 0 0 {name=xclk}
C {lab_pin.sym} -100 20 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 40 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -100 60 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} -100 80 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 100 20 0 1 {name=l5 lab=BP1}
C {lab_pin.sym} 100 40 0 1 {name=l6 lab=BP2}
C {doubler.sym} 480 0 0 0 {name=xdbl}
C {lab_pin.sym} 380 20 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 40 0 0 {name=l8 lab=GND}
C {lab_pin.sym} 380 60 0 0 {name=l9 lab=BP1}
C {lab_pin.sym} 380 80 0 0 {name=l10 lab=BP2}
C {lab_pin.sym} 580 20 0 1 {name=l11 lab=VPUMP}
C {regcore.sym} 960 0 0 0 {name=xcore}
C {lab_pin.sym} 860 20 0 0 {name=l12 lab=VPUMP}
C {lab_pin.sym} 860 40 0 0 {name=l13 lab=GND}
C {lab_pin.sym} 860 60 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 860 80 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 860 100 0 0 {name=l16 lab=IBIAS}
C {lab_pin.sym} 860 120 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 1060 20 0 1 {name=l18 lab=VREG}
C {lab_pin.sym} 860 140 0 0 {name=l19 lab=VREG}
C {lab_pin.sym} 1060 40 0 1 {name=l20 lab=PGTAP}
C {lab_pin.sym} 1060 60 0 1 {name=l21 lab=IBPG}
C {pgcomp.sym} 1440 0 0 0 {name=xpg}
C {lab_pin.sym} 1340 20 0 0 {name=l22 lab=VPUMP}
C {lab_pin.sym} 1340 40 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1340 60 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 1340 80 0 0 {name=l25 lab=PGTAP}
C {lab_pin.sym} 1340 100 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} 1340 120 0 0 {name=l27 lab=IBPG}
C {lab_pin.sym} 1340 140 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 1540 20 0 1 {name=l29 lab=PG}
