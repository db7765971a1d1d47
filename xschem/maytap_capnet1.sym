v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -270 80 -270 {}
L 4 -80 270 80 270 {}
L 4 -80 -270 -80 270 {}
L 4 80 -270 80 270 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=vdd dir=inout}
L 4 -100 -250 -80 -250 {}
T {vdd} -75 -255 0 0 0.15 0.15 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=vss dir=inout}
L 4 -100 -230 -80 -230 {}
T {vss} -75 -235 0 0 0.15 0.15 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=vcm dir=in}
L 4 -100 -210 -80 -210 {}
T {vcm} -75 -215 0 0 0.15 0.15 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=vcmi dir=in}
L 4 -100 -190 -80 -190 {}
T {vcmi} -75 -195 0 0 0.15 0.15 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=refp dir=in}
L 4 -100 -170 -80 -170 {}
T {refp} -75 -175 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=refn dir=in}
L 4 -100 -150 -80 -150 {}
T {refn} -75 -155 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=inp dir=in}
L 4 -100 -130 -80 -130 {}
T {inp} -75 -135 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=inn dir=in}
L 4 -100 -110 -80 -110 {}
T {inn} -75 -115 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=x2p dir=in}
L 4 -100 -90 -80 -90 {}
T {x2p} -75 -95 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=x2n dir=in}
L 4 -100 -70 -80 -70 {}
T {x2n} -75 -75 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vgp dir=inout}
L 4 -100 -50 -80 -50 {}
T {vgp} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vgn dir=inout}
L 4 -100 -30 -80 -30 {}
T {vgn} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=x1p dir=inout}
L 4 -100 -10 -80 -10 {}
T {x1p} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=x1n dir=inout}
L 4 -100 10 -80 10 {}
T {x1n} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=p1 dir=in}
L 4 -100 30 -80 30 {}
T {p1} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=p2 dir=in}
L 4 -100 50 -80 50 {}
T {p2} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=p1d dir=in}
L 4 -100 70 -80 70 {}
T {p1d} -75 65 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=p1db dir=in}
L 4 -100 90 -80 90 {}
T {p1db} -75 85 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=p2d dir=in}
L 4 -100 110 -80 110 {}
T {p2d} -75 105 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=p2db dir=in}
L 4 -100 130 -80 130 {}
T {p2db} -75 125 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=a1s dir=in}
L 4 -100 150 -80 150 {}
T {a1s} -75 145 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=a1sb dir=in}
L 4 -100 170 -80 170 {}
T {a1sb} -75 165 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=a1z dir=in}
L 4 -100 190 -80 190 {}
T {a1z} -75 185 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=a1zb dir=in}
L 4 -100 210 -80 210 {}
T {a1zb} -75 205 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=d1h dir=in}
L 4 -100 230 -80 230 {}
T {d1h} -75 225 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=d1hb dir=in}
L 4 -100 250 -80 250 {}
T {d1hb} -75 245 0 0 0.15 0.15 {}
B 5 97.5 -252.5 102.5 -247.5 {name=d1l dir=in}
L 4 100 -250 80 -250 {}
T {d1l} 75 -255 0 1 0.15 0.15 {}
B 5 97.5 -232.5 102.5 -227.5 {name=d1lb dir=in}
L 4 100 -230 80 -230 {}
T {d1lb} 75 -235 0 1 0.15 0.15 {}
B 5 97.5 -212.5 102.5 -207.5 {name=d1z dir=in}
L 4 100 -210 80 -210 {}
T {d1z} 75 -215 0 1 0.15 0.15 {}
B 5 97.5 -192.5 102.5 -187.5 {name=d1zb dir=in}
L 4 100 -190 80 -190 {}
T {d1zb} 75 -195 0 1 0.15 0.15 {}
B 5 97.5 -172.5 102.5 -167.5 {name=dk dir=in}
L 4 100 -170 80 -170 {}
T {dk} 75 -175 0 1 0.15 0.15 {}
B 5 97.5 -152.5 102.5 -147.5 {name=dkb dir=in}
L 4 100 -150 80 -150 {}
T {dkb} 75 -155 0 1 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=dkz dir=in}
L 4 100 -130 80 -130 {}
T {dkz} 75 -135 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=dkzb dir=in}
L 4 100 -110 80 -110 {}
T {dkzb} 75 -115 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=rst dir=in}
L 4 100 -90 80 -90 {}
T {rst} 75 -95 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=en_a1_0 dir=in}
L 4 100 -70 80 -70 {}
T {en_a1_0} 75 -75 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=en_a1_1 dir=in}
L 4 100 -50 80 -50 {}
T {en_a1_1} 75 -55 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=en_a1_2 dir=in}
L 4 100 -30 80 -30 {}
T {en_a1_2} 75 -35 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=en_a1_3 dir=in}
L 4 100 -10 80 -10 {}
T {en_a1_3} 75 -15 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=en_b1_0 dir=in}
L 4 100 10 80 10 {}
T {en_b1_0} 75 5 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=en_b1_1 dir=in}
L 4 100 30 80 30 {}
T {en_b1_1} 75 25 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=en_b1_2 dir=in}
L 4 100 50 80 50 {}
T {en_b1_2} 75 45 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=en_b1_3 dir=in}
L 4 100 70 80 70 {}
T {en_b1_3} 75 65 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=en_cb_0 dir=in}
L 4 100 90 80 90 {}
T {en_cb_0} 75 85 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=en_cb_1 dir=in}
L 4 100 110 80 110 {}
T {en_cb_1} 75 105 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=en_cb_2 dir=in}
L 4 100 130 80 130 {}
T {en_cb_2} 75 125 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=en_cb_3 dir=in}
L 4 100 150 80 150 {}
T {en_cb_3} 75 145 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=trim_0 dir=in}
L 4 100 170 80 170 {}
T {trim_0} 75 165 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=trim_1 dir=in}
L 4 100 190 80 190 {}
T {trim_1} 75 185 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=trim_2 dir=in}
L 4 100 210 80 210 {}
T {trim_2} 75 205 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=trim_3 dir=in}
L 4 100 230 80 230 {}
T {trim_3} 75 225 0 1 0.15 0.15 {}
B 5 97.5 247.5 102.5 252.5 {name=trim_4 dir=in}
L 4 100 250 80 250 {}
T {trim_4} 75 245 0 1 0.15 0.15 {}
T {@symname} -80 -300 0 0 0.25 0.25 {}
T {@name} -80 275 0 0 0.2 0.2 {}
