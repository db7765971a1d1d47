v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -220 -100 220 {}
L 4 -100 -220 100 -20 {}
L 4 -100 220 100 20 {}
L 4 100 -20 100 20 {}
L 4 -120 -200 -100 -200 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=vdd dir=inout}
T {vdd} -95 -206 0 0 0.2 0.2 {}
L 4 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=vss dir=inout}
T {vss} -95 -166 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=ibias dir=in}
T {ibias} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vcm dir=in}
T {vcm} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=p1 dir=in}
T {p1} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=p1b dir=in}
T {p1b} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=p2 dir=in}
T {p2} -95 34 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=p2b dir=in}
T {p2b} -95 74 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=inp dir=in}
T {inp} -95 114 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=inn dir=in}
T {inn} -95 154 0 0 0.2 0.2 {}
L 4 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=outp dir=out}
T {outp} 95 -16 0 1 0.2 0.2 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=outn dir=out}
T {outn} 95 4 0 1 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -100 -250 0 0 0.25 0.25 {}
