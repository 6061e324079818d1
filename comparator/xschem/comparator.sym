v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=clk dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=rstn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=vlat dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {inp} -115 -66 0 0 0.2 0.2 {}
T {inn} -115 -26 0 0 0.2 0.2 {}
T {clk} -115 14 0 0 0.2 0.2 {}
T {rstn} -115 54 0 0 0.2 0.2 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
T {outn} 115 14 0 1 0.2 0.2 {}
T {vdd} -40 -95 0 1 0.2 0.2 {}
T {vlat} 40 -95 0 0 0.2 0.2 {}
T {vss} 0 95 2 1 0.2 0.2 {}
T {power: vdd (output inverters), vlat (core), vss (ground)} -120 125 0 0 0.15 0.15 {layer=8}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 120 -120 0 0 0.2 0.2 {}
