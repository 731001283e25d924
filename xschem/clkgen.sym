v {xschem version=3.4.7 file_version=1.2
* written by xschem/draw_views.py
}
G {}
K {type=subcircuit
spice_sym_def="** clkgen is design/clkgen.spice"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
L 4 -100 20 -80 20 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GND dir=inout}
L 4 -100 40 -80 40 {}
T {GND} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CLK dir=in}
L 4 -100 60 -80 60 {}
T {CLK} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
L 4 -100 80 -80 80 {}
T {EN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=LOSS dir=in}
L 4 -100 100 -80 100 {}
T {LOSS} -75 94 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=BP1 dir=out}
L 4 100 20 80 20 {}
T {BP1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=BP2 dir=out}
L 4 100 40 80 40 {}
T {BP2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=FULL dir=out}
L 4 100 60 80 60 {}
T {FULL} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 52 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -20 0 0 0.2 0.2 {hcenter=true}
