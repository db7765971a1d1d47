v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 580 100 580 {}
L 4 -100 -20 -100 580 {}
L 4 100 -20 100 580 {}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 40 -100 40 {}
T {clk} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
L 4 -120 60 -100 60 {}
T {open} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=open dir=in}
L 4 -120 80 -100 80 {}
T {kick} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=kick dir=in}
L 4 -120 100 -100 100 {}
T {cross} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=cross dir=in}
L 4 -120 120 -100 120 {}
T {q} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=q dir=in}
L 4 -120 140 -100 140 {}
T {qb} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=qb dir=in}
L 4 -120 160 -100 160 {}
T {valid} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=valid dir=in}
L 4 100 0 120 0 {}
T {p1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=p1 dir=out}
L 4 100 20 120 20 {}
T {p1b} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=p1b dir=out}
L 4 100 40 120 40 {}
T {p2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=p2 dir=out}
L 4 100 60 120 60 {}
T {p2b} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=p2b dir=out}
L 4 100 80 120 80 {}
T {p1d} 95 74 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=p1d dir=out}
L 4 100 100 120 100 {}
T {p1db} 95 94 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=p1db dir=out}
L 4 100 120 120 120 {}
T {p2d} 95 114 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=p2d dir=out}
L 4 100 140 120 140 {}
T {p2db} 95 134 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=p2db dir=out}
L 4 100 160 120 160 {}
T {cclk} 95 154 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=cclk dir=out}
L 4 100 180 120 180 {}
T {a1s} 95 174 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=a1s dir=out}
L 4 100 200 120 200 {}
T {a1sb} 95 194 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=a1sb dir=out}
L 4 100 220 120 220 {}
T {a1z} 95 214 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=a1z dir=out}
L 4 100 240 120 240 {}
T {a1zb} 95 234 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=a1zb dir=out}
L 4 100 260 120 260 {}
T {d1h} 95 254 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=d1h dir=out}
L 4 100 280 120 280 {}
T {d1hb} 95 274 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=d1hb dir=out}
L 4 100 300 120 300 {}
T {d1l} 95 294 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=d1l dir=out}
L 4 100 320 120 320 {}
T {d1lb} 95 314 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=d1lb dir=out}
L 4 100 340 120 340 {}
T {d1z} 95 334 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=d1z dir=out}
L 4 100 360 120 360 {}
T {d1zb} 95 354 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=d1zb dir=out}
L 4 100 380 120 380 {}
T {d2h} 95 374 0 1 0.2 0.2 {}
B 5 117.5 377.5 122.5 382.5 {name=d2h dir=out}
L 4 100 400 120 400 {}
T {d2hb} 95 394 0 1 0.2 0.2 {}
B 5 117.5 397.5 122.5 402.5 {name=d2hb dir=out}
L 4 100 420 120 420 {}
T {d2l} 95 414 0 1 0.2 0.2 {}
B 5 117.5 417.5 122.5 422.5 {name=d2l dir=out}
L 4 100 440 120 440 {}
T {d2lb} 95 434 0 1 0.2 0.2 {}
B 5 117.5 437.5 122.5 442.5 {name=d2lb dir=out}
L 4 100 460 120 460 {}
T {d2z} 95 454 0 1 0.2 0.2 {}
B 5 117.5 457.5 122.5 462.5 {name=d2z dir=out}
L 4 100 480 120 480 {}
T {d2zb} 95 474 0 1 0.2 0.2 {}
B 5 117.5 477.5 122.5 482.5 {name=d2zb dir=out}
L 4 100 500 120 500 {}
T {dk} 95 494 0 1 0.2 0.2 {}
B 5 117.5 497.5 122.5 502.5 {name=dk dir=out}
L 4 100 520 120 520 {}
T {dkb} 95 514 0 1 0.2 0.2 {}
B 5 117.5 517.5 122.5 522.5 {name=dkb dir=out}
L 4 100 540 120 540 {}
T {dkz} 95 534 0 1 0.2 0.2 {}
B 5 117.5 537.5 122.5 542.5 {name=dkz dir=out}
L 4 100 560 120 560 {}
T {dkzb} 95 554 0 1 0.2 0.2 {}
B 5 117.5 557.5 122.5 562.5 {name=dkzb dir=out}
T {@symname} 0 590 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -45 0 0 0.25 0.25 {hcenter=true}
