v {xschem version=3.4.7 file_version=1.2
* written by xschem/draw_views.py
}
G {}
K {type=subcircuit
spice_sym_def="** regcore is design/regcore.spice"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VPUMP dir=inout}
L 4 -100 20 -80 20 {}
T {VPUMP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GND dir=inout}
L 4 -100 40 -80 40 {}
T {GND} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
L 4 -100 60 -80 60 {}
T {VDD} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VREFSS dir=in}
L 4 -100 80 -80 80 {}
T {VREFSS} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IBEA dir=inout}
L 4 -100 100 -80 100 {}
T {IBEA} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IBREP dir=inout}
L 4 -100 120 -80 120 {}
T {IBREP} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ENH dir=in}
L 4 -100 140 -80 140 {}
T {ENH} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DISH dir=in}
L 4 -100 160 -80 160 {}
T {DISH} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=VOK dir=in}
L 4 -100 180 -80 180 {}
T {VOK} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=DISV dir=in}
L 4 -100 200 -80 200 {}
T {DISV} -75 194 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VREG dir=out}
L 4 100 20 80 20 {}
T {VREG} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=VSENSE dir=in}
L 4 -100 220 -80 220 {}
T {VSENSE} -75 214 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PGTAP dir=out}
L 4 100 40 80 40 {}
T {PGTAP} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 112 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -20 0 0 0.2 0.2 {hcenter=true}
