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
C {ipin.sym} 480 -200 0 0 {name=p5 lab=TEST}
C {ipin.sym} 600 -200 0 0 {name=p6 lab=VREF}
C {ipin.sym} 720 -200 0 0 {name=p7 lab=IBIAS}
C {opin.sym} 840 -200 0 0 {name=p8 lab=VREG}
C {opin.sym} 960 -200 0 0 {name=p9 lab=PG}
C {clkgen.sym} 0 0 0 0 {name=xclk}
C {lab_pin.sym} -100 20 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 40 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -100 60 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} -100 80 0 0 {name=l4 lab=EN}
C {lab_pin.sym} -100 100 0 0 {name=l5 lab=LOSS}
C {lab_pin.sym} 100 20 0 1 {name=l6 lab=BP1}
C {lab_pin.sym} 100 40 0 1 {name=l7 lab=BP2}
C {lab_pin.sym} 100 60 0 1 {name=l8 lab=FULL}
C {doubler.sym} 480 0 0 0 {name=xdbl}
C {lab_pin.sym} 380 20 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 40 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 380 60 0 0 {name=l11 lab=BP1}
C {lab_pin.sym} 380 80 0 0 {name=l12 lab=BP2}
C {lab_pin.sym} 580 20 0 1 {name=l13 lab=VPUMP}
C {regctl.sym} 960 0 0 0 {name=xctl}
C {lab_pin.sym} 860 20 0 0 {name=l14 lab=VPUMP}
C {lab_pin.sym} 860 40 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 860 60 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 860 80 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 860 100 0 0 {name=l18 lab=FULL}
C {lab_pin.sym} 860 120 0 0 {name=l19 lab=TEST}
C {lab_pin.sym} 860 140 0 0 {name=l20 lab=IBIAS}
C {lab_pin.sym} 860 160 0 0 {name=l21 lab=VREF}
C {lab_pin.sym} 860 180 0 0 {name=l22 lab=VREG}
C {lab_pin.sym} 1060 20 0 1 {name=l23 lab=VREFSS}
C {lab_pin.sym} 1060 40 0 1 {name=l24 lab=IBEA}
C {lab_pin.sym} 1060 60 0 1 {name=l25 lab=IBREP}
C {lab_pin.sym} 1060 80 0 1 {name=l26 lab=IBPG}
C {lab_pin.sym} 1060 100 0 1 {name=l27 lab=ENH}
C {lab_pin.sym} 1060 120 0 1 {name=l28 lab=DISH}
C {lab_pin.sym} 1060 140 0 1 {name=l29 lab=VOK}
C {lab_pin.sym} 1060 160 0 1 {name=l30 lab=DISV}
C {lab_pin.sym} 1060 180 0 1 {name=l31 lab=LOSS}
C {regcore.sym} 1440 0 0 0 {name=xcore}
C {lab_pin.sym} 1340 20 0 0 {name=l32 lab=VPUMP}
C {lab_pin.sym} 1340 40 0 0 {name=l33 lab=GND}
C {lab_pin.sym} 1340 60 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1340 80 0 0 {name=l35 lab=VREFSS}
C {lab_pin.sym} 1340 100 0 0 {name=l36 lab=IBEA}
C {lab_pin.sym} 1340 120 0 0 {name=l37 lab=IBREP}
C {lab_pin.sym} 1340 140 0 0 {name=l38 lab=ENH}
C {lab_pin.sym} 1340 160 0 0 {name=l39 lab=DISH}
C {lab_pin.sym} 1340 180 0 0 {name=l40 lab=VOK}
C {lab_pin.sym} 1340 200 0 0 {name=l41 lab=DISV}
C {lab_pin.sym} 1540 20 0 1 {name=l42 lab=VREG}
C {lab_pin.sym} 1340 220 0 0 {name=l43 lab=VREG}
C {lab_pin.sym} 1540 40 0 1 {name=l44 lab=PGTAP}
C {pgcomp.sym} 1920 0 0 0 {name=xpg}
C {lab_pin.sym} 1820 20 0 0 {name=l45 lab=VPUMP}
C {lab_pin.sym} 1820 40 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1820 60 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 1820 80 0 0 {name=l48 lab=PGTAP}
C {lab_pin.sym} 1820 100 0 0 {name=l49 lab=VREF}
C {lab_pin.sym} 1820 120 0 0 {name=l50 lab=IBPG}
C {lab_pin.sym} 1820 140 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 2020 20 0 1 {name=l52 lab=PG}
