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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=inout}
L 4 -80 0 -60 0 {}
T {INP} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=inout}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=inout}
L 4 -80 40 -60 40 {}
T {CLK} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=OUTP dir=inout}
L 4 -80 60 -60 60 {}
T {OUTP} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=OUTN dir=inout}
L 4 -80 80 -60 80 {}
T {OUTN} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDDA dir=inout}
L 4 -80 100 -60 100 {}
T {VDDA} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSSA dir=inout}
L 4 -80 120 -60 120 {}
T {VSSA} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=XP dir=inout}
L 4 -80 140.0 -60 140.0 {}
T {XP} -55 134.0 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=XN dir=inout}
L 4 -80 160.0 -60 160.0 {}
T {XN} -55 154.0 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=CLKB dir=inout}
L 4 -80 180.0 -60 180.0 {}
T {CLKB} -55 174.0 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
