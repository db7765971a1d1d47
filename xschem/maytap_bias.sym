v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=refp dir=in}
L 4 -100 10 -80 10 {}
T {refp} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=refn dir=in}
L 4 -100 30 -80 30 {}
T {refn} -75 25 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vcm dir=out}
L 4 100 -30 80 -30 {}
T {vcm} 75 -35 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vcmi dir=out}
L 4 100 -10 80 -10 {}
T {vcmi} 75 -15 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=ib1 dir=inout}
L 4 100 10 80 10 {}
T {ib1} 75 5 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=ib2 dir=inout}
L 4 100 30 80 30 {}
T {ib2} 75 25 0 1 0.15 0.15 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} -80 55 0 0 0.2 0.2 {}
