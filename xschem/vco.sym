v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 7 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
T {vdd} -55 -95 0 0 0.15 0.15 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
T {vss} -55 -75 0 0 0.15 0.15 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=outp dir=inout}
T {outp} -55 -55 0 0 0.15 0.15 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=outn dir=inout}
T {outn} -55 -35 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=tune_p dir=inout}
T {tune_p} -55 -15 0 0 0.15 0.15 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=tune_n dir=inout}
T {tune_n} -55 5 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=b0 dir=inout}
T {b0} -55 25 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=b1 dir=inout}
T {b1} -55 45 0 0 0.15 0.15 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=b2 dir=inout}
T {b2} -55 65 0 0 0.15 0.15 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=en dir=inout}
T {en} -55 85 0 0 0.15 0.15 {}
T {@symname} -50 -145 0 0 0.2 0.2 {}
T {@name} -50 125 0 0 0.2 0.2 {}
