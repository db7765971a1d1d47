* maytap_comp testbench
.include ../../build/dev/corner.spice
.include ../../build/dev/maytap_cells.spice
.param vsup={vdd}
.param vcm=0.9
.param tclk=250n

* power the comparator, and the clock driver from its own rail
vdd vdd 0 {vsup}
vdrv vdrv 0 {vsup}
vclk clk_src 0 pulse(0 {vsup} 125n 1n 1n 124n {tclk})
rclk clk_src clk_in 50

* buffer the clock like the generator's cclk stage
xdrv1p clk_mid clk_in vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv1n clk_mid clk_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv2p clk clk_mid vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrv2n clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* step the differential input while clk is low, one value per cycle
* (+500m -10m +10m -1m +1m -500m +1m -10m), then ramp it from -30 mV to +30 mV over 120 cycles
vdiff diff 0 pwl(0 0.5 260n 0.5 261n -0.01 510n -0.01 511n 0.01 760n 0.01 761n -0.001
+ 1010n -0.001 1011n 0.001 1260n 0.001 1261n -0.5 1510n -0.5 1511n 0.001 1760n 0.001 1761n -0.01
+ 2010n -0.01 2011n -0.03 32010n 0.03)
bsrcp srcp 0 v={vcm + v(diff)/2}
bsrcn srcn 0 v={vcm - v(diff)/2}

* feed the inputs like integrator 2 does, through 5 kOhm onto 1.6 pF
rsp srcp inp 5k
rsn srcn inn 5k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1

* load q and qb with a flip-flop and the gating inputs, valid with one gate
xcq q 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xcvalid valid 0 sky130_fd_pr__cap_mim_m3_1 W=1.45 L=1.45 MF=1 m=1

xdut vdd 0 clk inp inn q qb valid maytap_comp

* hold the step to 20 ps for 2.5 ns after each rising clock edge, where the latch regenerates, and let it
* grow between decisions; a 20 ps limit on the whole ramp would cost a hundred times more
vbreak break 0 pwl(0 0 125.00n 0 125.02n 0 125.04n 0 125.06n 0 125.08n 0 125.10n 0 125.12n 0 125.14n 0 125.16n 0 125.18n 0 125.20n 0 125.22n 0
+ 125.24n 0 125.26n 0 125.28n 0 125.30n 0 125.32n 0 125.34n 0 125.36n 0 125.38n 0 125.40n 0 125.42n 0 125.44n 0 125.46n 0
+ 125.48n 0 125.50n 0 125.52n 0 125.54n 0 125.56n 0 125.58n 0 125.60n 0 125.62n 0 125.64n 0 125.66n 0 125.68n 0 125.70n 0
+ 125.72n 0 125.74n 0 125.76n 0 125.78n 0 125.80n 0 125.82n 0 125.84n 0 125.86n 0 125.88n 0 125.90n 0 125.92n 0 125.94n 0
+ 125.96n 0 125.98n 0 126.00n 0 126.02n 0 126.04n 0 126.06n 0 126.08n 0 126.10n 0 126.12n 0 126.14n 0 126.16n 0 126.18n 0
+ 126.20n 0 126.22n 0 126.24n 0 126.26n 0 126.28n 0 126.30n 0 126.32n 0 126.34n 0 126.36n 0 126.38n 0 126.40n 0 126.42n 0
+ 126.44n 0 126.46n 0 126.48n 0 126.50n 0 126.52n 0 126.54n 0 126.56n 0 126.58n 0 126.60n 0 126.62n 0 126.64n 0 126.66n 0
+ 126.68n 0 126.70n 0 126.72n 0 126.74n 0 126.76n 0 126.78n 0 126.80n 0 126.82n 0 126.84n 0 126.86n 0 126.88n 0 126.90n 0
+ 126.92n 0 126.94n 0 126.96n 0 126.98n 0 127.00n 0 127.02n 0 127.04n 0 127.06n 0 127.08n 0 127.10n 0 127.12n 0 127.14n 0
+ 127.16n 0 127.18n 0 127.20n 0 127.22n 0 127.24n 0 127.26n 0 127.28n 0 127.30n 0 127.32n 0 127.34n 0 127.36n 0 127.38n 0
+ 127.40n 0 127.42n 0 127.44n 0 127.46n 0 127.48n 0 127.50n 0 250n 0) r=0
rbreak break 0 1meg

.save v(clk) v(inp) v(inn) v(srcp) v(srcn) v(q) v(qb) v(valid) i(vdd)
.tran 20p 32100n 0 2n

* measure the decision delay from clk to q and qb at vdd/2
.meas tran dq1 trig v(clk) val='vsup/2' rise=2 targ v(q) val='vsup/2' cross=1 td=370n
.meas tran dqb1 trig v(clk) val='vsup/2' rise=2 targ v(qb) val='vsup/2' cross=1 td=370n
.meas tran dq2 trig v(clk) val='vsup/2' rise=3 targ v(q) val='vsup/2' cross=1 td=620n
.meas tran dqb2 trig v(clk) val='vsup/2' rise=3 targ v(qb) val='vsup/2' cross=1 td=620n
.meas tran dq3 trig v(clk) val='vsup/2' rise=4 targ v(q) val='vsup/2' cross=1 td=870n
.meas tran dqb3 trig v(clk) val='vsup/2' rise=4 targ v(qb) val='vsup/2' cross=1 td=870n
.meas tran dq4 trig v(clk) val='vsup/2' rise=5 targ v(q) val='vsup/2' cross=1 td=1120n
.meas tran dqb4 trig v(clk) val='vsup/2' rise=5 targ v(qb) val='vsup/2' cross=1 td=1120n
.meas tran dq5 trig v(clk) val='vsup/2' rise=6 targ v(q) val='vsup/2' cross=1 td=1370n
.meas tran dqb5 trig v(clk) val='vsup/2' rise=6 targ v(qb) val='vsup/2' cross=1 td=1370n
.meas tran dq6 trig v(clk) val='vsup/2' rise=7 targ v(q) val='vsup/2' cross=1 td=1620n
.meas tran dqb6 trig v(clk) val='vsup/2' rise=7 targ v(qb) val='vsup/2' cross=1 td=1620n
.meas tran dq7 trig v(clk) val='vsup/2' rise=8 targ v(q) val='vsup/2' cross=1 td=1870n
.meas tran dqb7 trig v(clk) val='vsup/2' rise=8 targ v(qb) val='vsup/2' cross=1 td=1870n
.meas tran dv1 trig v(clk) val='vsup/2' rise=2 targ v(valid) val='vsup/2' rise=2
.meas tran dv2 trig v(clk) val='vsup/2' rise=3 targ v(valid) val='vsup/2' rise=3
.meas tran dv3 trig v(clk) val='vsup/2' rise=4 targ v(valid) val='vsup/2' rise=4
.meas tran dv4 trig v(clk) val='vsup/2' rise=5 targ v(valid) val='vsup/2' rise=5
.meas tran dv5 trig v(clk) val='vsup/2' rise=6 targ v(valid) val='vsup/2' rise=6
.meas tran dv6 trig v(clk) val='vsup/2' rise=7 targ v(valid) val='vsup/2' rise=7
.meas tran dv7 trig v(clk) val='vsup/2' rise=8 targ v(valid) val='vsup/2' rise=8

* read each decision during the reset that follows
.meas tran q0 find v(q) at=370n
.meas tran q1 find v(q) at=620n
.meas tran q2 find v(q) at=870n
.meas tran q3 find v(q) at=1120n
.meas tran q4 find v(q) at=1370n
.meas tran q5 find v(q) at=1620n
.meas tran q6 find v(q) at=1870n
.meas tran q7 find v(q) at=1999n

* measure kickback at the inputs during evaluation
.meas tran kick1 max par('abs(v(inp)-v(inn)-v(srcp)+v(srcn))') from=374n to=500n
.meas tran kick5 max par('abs(v(inp)-v(inn)-v(srcp)+v(srcn))') from=1374n to=1500n
.meas tran kickcm max par('abs(v(inp)+v(inn)-v(srcp)-v(srcn))/2') from=374n to=500n

* read the input offset where the ramp first turns the decision over, to within one 0.5 mV step
.meas tran offset_v find v(diff) when v(q)='vsup/2' rise=1 td=2140n

* average the supply current over six cycles
.meas tran ivdd avg i(vdd) from=250n to=1750n
.end
