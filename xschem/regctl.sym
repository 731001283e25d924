v {xschem version=3.4.7 file_version=1.2
* written by xschem/draw_views.py
}
G {}
K {type=subcircuit
spice_sym_def="** regctl is design/regctl.spice"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VPUMP dir=inout}
L 4 -100 20 -80 20 {}
T {VPUMP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GND dir=inout}
L 4 -100 40 -80 40 {}
T {GND} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
L 4 -100 60 -80 60 {}
T {VDD} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
L 4 -100 80 -80 80 {}
T {EN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=FULL dir=in}
L 4 -100 100 -80 100 {}
T {FULL} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TEST dir=in}
L 4 -100 120 -80 120 {}
T {TEST} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IBIAS dir=inout}
L 4 -100 140 -80 140 {}
T {IBIAS} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VREF dir=in}
L 4 -100 160 -80 160 {}
T {VREF} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=VREG dir=inout}
L 4 -100 180 -80 180 {}
T {VREG} -75 174 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VREFSS dir=out}
L 4 100 20 80 20 {}
T {VREFSS} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IBEA dir=inout}
L 4 100 40 80 40 {}
T {IBEA} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=IBREP dir=inout}
L 4 100 60 80 60 {}
T {IBREP} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=IBPG dir=inout}
L 4 100 80 80 80 {}
T {IBPG} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ENH dir=out}
L 4 100 100 80 100 {}
T {ENH} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=DISH dir=out}
L 4 100 120 80 120 {}
T {DISH} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=VOK dir=out}
L 4 100 140 80 140 {}
T {VOK} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=DISV dir=out}
L 4 100 160 80 160 {}
T {DISV} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=LOSS dir=out}
L 4 100 180 80 180 {}
T {LOSS} 75 174 0 1 0.2 0.2 {}
T {@symname} 0 92 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -20 0 0 0.2 0.2 {hcenter=true}
