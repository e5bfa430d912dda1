v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SHP dir=inout}
L 4 -80 0 -60 0 {}
T {SHP} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SHN dir=inout}
L 4 -80 20 -60 20 {}
T {SHN} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DACP dir=inout}
L 4 -80 40 -60 40 {}
T {DACP} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DACN dir=inout}
L 4 -80 60 -60 60 {}
T {DACN} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=OUTP dir=inout}
L 4 -80 80 -60 80 {}
T {OUTP} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=OUTN dir=inout}
L 4 -80 100 -60 100 {}
T {OUTN} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=IB_PRE dir=inout}
L 4 -80 120 -60 120 {}
T {IB_PRE} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=IB_AUX dir=inout}
L 4 -80 140 -60 140 {}
T {IB_AUX} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VDDA dir=inout}
L 4 -80 160 -60 160 {}
T {VDDA} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VSSA dir=inout}
L 4 -80 180 -60 180 {}
T {VSSA} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=BIAS_BLEED dir=inout}
L 4 -80 200.0 -60 200.0 {}
T {BIAS_BLEED} -55 194.0 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 245 0 0 0.2 0.2 {hcenter=true}
