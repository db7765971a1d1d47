v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vdd dir=inout}
L 4 -100 -160 -80 -160 {}
T {vdd} -75 -165 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vss dir=inout}
L 4 -100 -140 -80 -140 {}
T {vss} -75 -145 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vcm dir=in}
L 4 -100 -120 -80 -120 {}
T {vcm} -75 -125 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vcmi dir=in}
L 4 -100 -100 -80 -100 {}
T {vcmi} -75 -105 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=refp dir=in}
L 4 -100 -80 -80 -80 {}
T {refp} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=refn dir=in}
L 4 -100 -60 -80 -60 {}
T {refn} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=x1p dir=in}
L 4 -100 -40 -80 -40 {}
T {x1p} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=x1n dir=in}
L 4 -100 -20 -80 -20 {}
T {x1n} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vgp dir=inout}
L 4 -100 0 -80 0 {}
T {vgp} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vgn dir=inout}
L 4 -100 20 -80 20 {}
T {vgn} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=x2p dir=inout}
L 4 -100 40 -80 40 {}
T {x2p} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=x2n dir=inout}
L 4 -100 60 -80 60 {}
T {x2n} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p1 dir=in}
L 4 -100 80 -80 80 {}
T {p1} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=p2 dir=in}
L 4 -100 100 -80 100 {}
T {p2} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p1d dir=in}
L 4 -100 120 -80 120 {}
T {p1d} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=p1db dir=in}
L 4 -100 140 -80 140 {}
T {p1db} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=p2d dir=in}
L 4 -100 160 -80 160 {}
T {p2d} -75 155 0 0 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=p2db dir=in}
L 4 100 -160 80 -160 {}
T {p2db} 75 -165 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=d2h dir=in}
L 4 100 -140 80 -140 {}
T {d2h} 75 -145 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=d2hb dir=in}
L 4 100 -120 80 -120 {}
T {d2hb} 75 -125 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=d2l dir=in}
L 4 100 -100 80 -100 {}
T {d2l} 75 -105 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=d2lb dir=in}
L 4 100 -80 80 -80 {}
T {d2lb} 75 -85 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=d2z dir=in}
L 4 100 -60 80 -60 {}
T {d2z} 75 -65 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=d2zb dir=in}
L 4 100 -40 80 -40 {}
T {d2zb} 75 -45 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=rst dir=in}
L 4 100 -20 80 -20 {}
T {rst} 75 -25 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=en_cg_0 dir=in}
L 4 100 0 80 0 {}
T {en_cg_0} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=en_cg_1 dir=in}
L 4 100 20 80 20 {}
T {en_cg_1} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=en_cg_2 dir=in}
L 4 100 40 80 40 {}
T {en_cg_2} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=en_cg_3 dir=in}
L 4 100 60 80 60 {}
T {en_cg_3} 75 55 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=en_b2_0 dir=in}
L 4 100 80 80 80 {}
T {en_b2_0} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=en_b2_1 dir=in}
L 4 100 100 80 100 {}
T {en_b2_1} 75 95 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=en_b2_2 dir=in}
L 4 100 120 80 120 {}
T {en_b2_2} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=en_b2_3 dir=in}
L 4 100 140 80 140 {}
T {en_b2_3} 75 135 0 1 0.15 0.15 {}
T {@symname} -80 -210 0 0 0.25 0.25 {}
T {@name} -80 185 0 0 0.2 0.2 {}
