MAYTAP capacitor network testbench

.include ../../build/dev/corner.spice
.include ../../build/dev/maytap_cells.spice
* Tighten the tolerances, because the charge check resolves 0.01%
.option reltol=1e-5 abstol=1e-13 chgtol=1e-17 method=gear

.param vcmnom=0.9 vcminom=0.5625 step=0.3

* Supply the chip and the reference
vsupply vdd 0 {vdd}
vrefp refp 0 1.35
vrefn refn 0 0.45

* Take vcm and vcmi from the bias cell, its outputs loaded by the OTA diodes
.subckt diode_load vdd ibias
xload ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
xbias vdd 0 refp refn vcm vcmi ib1 ib2 maytap_bias
xload1 vdd ib1 diode_load
xload2 vdd ib2 diode_load

* Drive every clock line through 50 Ohm with 1 ns edges
vp1 p1_source 0 pulse(0 {vdd} 2n 1n 1n 116n 250n)
rp1 p1_source p1 50
vp1b p1b_source 0 pulse({vdd} 0 2n 1n 1n 116n 250n)
rp1b p1b_source p1b 50
vp1d p1d_source 0 pulse(0 {vdd} 2n 1n 1n 116.7n 250n)
rp1d p1d_source p1d 50
vp1db p1db_source 0 pulse({vdd} 0 2n 1n 1n 116.7n 250n)
rp1db p1db_source p1db 50
vp2 p2_source 0 pulse(0 {vdd} 125.7n 1n 1n 117.3n 250n)
rp2 p2_source p2 50
vp2b p2b_source 0 pulse({vdd} 0 125.7n 1n 1n 117.3n 250n)
rp2b p2b_source p2b 50
vp2d p2d_source 0 pulse(0 {vdd} 125.7n 1n 1n 118n 250n)
rp2d p2d_source p2d 50
vp2db p2db_source 0 pulse({vdd} 0 125.7n 1n 1n 118n 250n)
rp2db p2db_source p2db 50
va1s a1s_source 0 pulse(0 {vdd} 2n 1n 1n 116.7n 250n)
ra1s a1s_source a1s 50
va1sb a1sb_source 0 pulse({vdd} 0 2n 1n 1n 116.7n 250n)
ra1sb a1sb_source a1sb 50
va1z a1z_source 0 pulse(0 {vdd} 125.7n 1n 1n 118n 250n)
ra1z a1z_source a1z 50
va1zb a1zb_source 0 pulse({vdd} 0 125.7n 1n 1n 118n 250n)
ra1zb a1zb_source a1zb 50
vd1h d1h_source 0 pwl(0 0 1875.7n 0 1876.7n {vdd} 1994.7n {vdd} 1995.7n 0 3875.7n 0 3876.7n {vdd} 3994.7n
+ {vdd} 3995.7n 0)
rd1h d1h_source d1h 50
vd1hb d1hb_source 0 pwl(0 {vdd} 1875.7n {vdd} 1876.7n 0 1994.7n 0 1995.7n {vdd} 3875.7n {vdd} 3876.7n 0
+ 3994.7n 0 3995.7n {vdd})
rd1hb d1hb_source d1hb 50
vd1l d1l_source 0 pwl(0 0 2125.7n 0 2126.7n {vdd} 2244.7n {vdd} 2245.7n 0 4125.7n 0 4126.7n {vdd} 4244.7n
+ {vdd} 4245.7n 0)
rd1l d1l_source d1l 50
vd1lb d1lb_source 0 pwl(0 {vdd} 2125.7n {vdd} 2126.7n 0 2244.7n 0 2245.7n {vdd} 4125.7n {vdd} 4126.7n 0
+ 4244.7n 0 4245.7n {vdd})
rd1lb d1lb_source d1lb 50
vd1z d1z_source 0 pwl(0 {vdd} 1869.7n {vdd} 1870.7n 0 2002n 0 2003n {vdd} 2119.7n {vdd} 2120.7n 0 2252n 0
+ 2253n {vdd} 3869.7n {vdd} 3870.7n 0 4002n 0 4003n {vdd} 4119.7n {vdd} 4120.7n 0 4252n 0 4253n {vdd} 5250n
+ {vdd} 5251n 0)
rd1z d1z_source d1z 50
vd1zb d1zb_source 0 pwl(0 0 1869.7n 0 1870.7n {vdd} 2002n {vdd} 2003n 0 2119.7n 0 2120.7n {vdd} 2252n {vdd}
+ 2253n 0 3869.7n 0 3870.7n {vdd} 4002n {vdd} 4003n 0 4119.7n 0 4120.7n {vdd} 4252n {vdd} 4253n 0 5250n 0
+ 5251n {vdd})
rd1zb d1zb_source d1zb 50
vdk dk_source 0 pwl(0 0 2375.7n 0 2376.7n {vdd} 2494.7n {vdd} 2495.7n 0 4375.7n 0 4376.7n {vdd} 4494.7n {vdd}
+ 4495.7n 0)
rdk dk_source dk 50
vdkb dkb_source 0 pwl(0 {vdd} 2375.7n {vdd} 2376.7n 0 2494.7n 0 2495.7n {vdd} 4375.7n {vdd} 4376.7n 0 4494.7n
+ 0 4495.7n {vdd})
rdkb dkb_source dkb 50
vdkz dkz_source 0 pwl(0 {vdd} 2369.7n {vdd} 2370.7n 0 2502n 0 2503n {vdd} 4369.7n {vdd} 4370.7n 0 4502n 0
+ 4503n {vdd} 5250n {vdd} 5251n 0)
rdkz dkz_source dkz 50
vdkzb dkzb_source 0 pwl(0 0 2369.7n 0 2370.7n {vdd} 2502n {vdd} 2503n 0 4369.7n 0 4370.7n {vdd} 4502n {vdd}
+ 4503n 0 5250n 0 5251n {vdd})
rdkzb dkzb_source dkzb 50
vd2h d2h_source 0 pwl(0 0 1752n 0 1753n {vdd} 1869.7n {vdd} 1870.7n 0 3752n 0 3753n {vdd} 3869.7n {vdd}
+ 3870.7n 0)
rd2h d2h_source d2h 50
vd2hb d2hb_source 0 pwl(0 {vdd} 1752n {vdd} 1753n 0 1869.7n 0 1870.7n {vdd} 3752n {vdd} 3753n 0 3869.7n 0
+ 3870.7n {vdd})
rd2hb d2hb_source d2hb 50
vd2l d2l_source 0 pwl(0 0 2002n 0 2003n {vdd} 2119.7n {vdd} 2120.7n 0 4002n 0 4003n {vdd} 4119.7n {vdd}
+ 4120.7n 0)
rd2l d2l_source d2l 50
vd2lb d2lb_source 0 pwl(0 {vdd} 2002n {vdd} 2003n 0 2119.7n 0 2120.7n {vdd} 4002n {vdd} 4003n 0 4119.7n 0
+ 4120.7n {vdd})
rd2lb d2lb_source d2lb 50
vd2z d2z_source 0 pwl(0 {vdd} 1744.7n {vdd} 1745.7n 0 1875.7n 0 1876.7n {vdd} 1994.7n {vdd} 1995.7n 0 2125.7n
+ 0 2126.7n {vdd} 3744.7n {vdd} 3745.7n 0 3875.7n 0 3876.7n {vdd} 3994.7n {vdd} 3995.7n 0 4125.7n 0 4126.7n
+ {vdd} 5250n {vdd} 5251n 0)
rd2z d2z_source d2z 50
vd2zb d2zb_source 0 pwl(0 0 1744.7n 0 1745.7n {vdd} 1875.7n {vdd} 1876.7n 0 1994.7n 0 1995.7n {vdd} 2125.7n
+ {vdd} 2126.7n 0 3744.7n 0 3745.7n {vdd} 3875.7n {vdd} 3876.7n 0 3994.7n 0 3995.7n {vdd} 4125.7n {vdd}
+ 4126.7n 0 5250n 0 5251n {vdd})
rd2zb d2zb_source d2zb 50

* Hold the static controls: reset off, trim code 16, every segment on in the first block
vrst rst 0 0
vtrim0 trim_0 0 {vdd*0}
vtrim1 trim_1 0 {vdd*0}
vtrim2 trim_2 0 {vdd*0}
vtrim3 trim_3 0 {vdd*0}
vtrim4 trim_4 0 {vdd*1}
ven_a1_0 en_a1_0 0 {vdd}
ven_a1_1 en_a1_1 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_a1_2 en_a1_2 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_a1_3 en_a1_3 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_b1_0 en_b1_0 0 {vdd}
ven_b1_1 en_b1_1 0 {vdd}
ven_b1_2 en_b1_2 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_b1_3 en_b1_3 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_cb_0 en_cb_0 0 {vdd}
ven_cb_1 en_cb_1 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_cb_2 en_cb_2 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_cb_3 en_cb_3 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_cg_0 en_cg_0 0 {vdd}
ven_cg_1 en_cg_1 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_cg_2 en_cg_2 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_cg_3 en_cg_3 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_b2_0 en_b2_0 0 {vdd}
ven_b2_1 en_b2_1 0 {vdd}
ven_b2_2 en_b2_2 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)
ven_b2_3 en_b2_3 0 pwl(0 {vdd} 2760n {vdd} 2761n 0)

* Feed the input through 1 kOhm and the integrator outputs through 200 Ohm
vinp inp_source 0 pwl(0 {vcmnom} 1170n {vcmnom} 1171n {vcmnom+step} 1420n {vcmnom+step} 1421n {vcmnom} 3170n
+ {vcmnom} 3171n {vcmnom+step} 3420n {vcmnom+step} 3421n {vcmnom})
rinp inp_source inp 1000
vinn inn_source 0 pwl(0 {vcmnom} 1170n {vcmnom} 1171n {vcmnom-step} 1420n {vcmnom-step} 1421n {vcmnom} 3170n
+ {vcmnom} 3171n {vcmnom-step} 3420n {vcmnom-step} 3421n {vcmnom})
rinn inn_source inn 1000
vx2p_drive x2p_drive_source 0 pwl(0 {vcmnom} 1420n {vcmnom} 1421n {vcmnom-step} 1670n {vcmnom-step} 1671n
+ {vcmnom} 3420n {vcmnom} 3421n {vcmnom-step} 3670n {vcmnom-step} 3671n {vcmnom})
rx2p_drive x2p_drive_source x2p_drive 200
vx2n_drive x2n_drive_source 0 pwl(0 {vcmnom} 1420n {vcmnom} 1421n {vcmnom+step} 1670n {vcmnom+step} 1671n
+ {vcmnom} 3420n {vcmnom} 3421n {vcmnom+step} 3670n {vcmnom+step} 3671n {vcmnom})
rx2n_drive x2n_drive_source x2n_drive 200
vx1p_drive x1p_drive_source 0 pwl(0 {vcmnom} 1300n {vcmnom} 1301n {vcmnom+step} 1550n {vcmnom+step} 1551n
+ {vcmnom} 3300n {vcmnom} 3301n {vcmnom+step} 3550n {vcmnom+step} 3551n {vcmnom})
rx1p_drive x1p_drive_source x1p_drive 200
vx1n_drive x1n_drive_source 0 pwl(0 {vcmnom} 1300n {vcmnom} 1301n {vcmnom-step} 1550n {vcmnom-step} 1551n
+ {vcmnom} 3300n {vcmnom} 3301n {vcmnom-step} 3550n {vcmnom-step} 3551n {vcmnom})
rx1n_drive x1n_drive_source x1n_drive 200

* Bench only: ideal amplifiers hold each virtual ground at vcmi and integrate its charge on 10 pF,
* and ideal sources hold the integrator outputs at vcm
vground ground_ref 0 {vcminom}
.subckt charge_meter vg out ref
eamp out 0 ref vg 1e6
cfeedback vg out 10p
rleak vg out 1g
.ends
xmeter1p vg1p meter1p ground_ref charge_meter
xmeter1n vg1n meter1n ground_ref charge_meter
xmeter2p vg2p meter2p ground_ref charge_meter
xmeter2n vg2n meter2n ground_ref charge_meter
vout1p x1p_hold 0 {vcmnom} ac 1
vout1n x1n_hold 0 {vcmnom}
vout2p x2p_hold 0 {vcmnom} ac 1
vout2n x2n_hold 0 {vcmnom}

xcap1 vdd 0 vcm vcmi refp refn inp inn x2p_drive x2n_drive vg1p vg1n x1p_hold x1n_hold p1 p2 p1d p1db p2d p2db
+ a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb rst en_a1_0 en_a1_1 en_a1_2 en_a1_3
+ en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3 trim_0 trim_1 trim_2 trim_3 trim_4 maytap_capnet1
xcap2 vdd 0 vcm vcmi refp refn x1p_drive x1n_drive vg2p vg2n x2p_hold x2n_hold p1 p2 p1d p1db p2d p2db
+ d2h d2hb d2l d2lb d2z d2zb rst en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 maytap_capnet2

* Measure one unit and one trim capacitor alone at this corner
vunit unit 0 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
vtrimcap trimcap 0 0 ac 1
xtrimcap trimcap 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1

.save v(vdd) i(vunit) i(vtrimcap) v(meter1p) v(meter1n) v(meter2p) v(meter2n) v(vcm) v(vcmi) v(inp) v(inn)
+ v(x2p_drive) v(x2n_drive) v(x1p_drive) v(x1n_drive) v(xcap1.ca1p_t1) v(xcap1.ca1p_bot) v(xcap1.cbp_t1)
+ v(xcap1.cbp_bot) v(xcap1.cb1p_t1) v(xcap1.cb1p_bot) v(xcap1.kickp_top) v(xcap1.kickp_bot) v(xcap2.cgp_t1)
+ v(xcap2.cgp_bot) v(xcap2.cb2p_t1) v(xcap2.cb2p_bot)
.tran 0.1n 5000n 0 0.5n

.control
echo "capnet: running 20 clock cycles, every branch stepped with all segments on and at sel 0"
run

* Measure the unit capacitors and the feedback capacitors at trim code 16
meas tran vdd_level find v(vdd) at=1n
ac lin 1 1meg 1meg
let c_unit = mag(i(vunit)) / (2 * pi * 1e6)
let c_trim = mag(i(vtrimcap)) / (2 * pi * 1e6)
let c_unit_ff = c_unit * 1e15
let c_trim_ff = c_trim * 1e15
print c_unit_ff c_trim_ff
let cf2_ff = 1e4 * mag(v(meter2p))
let cf2_err_pct = 100 * (cf2_ff / (1e15 * 45 * c_unit) - 1)
print cf2_ff cf2_err_pct
setplot tran1
let c_unit = ac1.c_unit

* Read each cycle's charge from the meters, p minus n
meas tran q1p_4 find v(meter1p) at=1372n
meas tran s1p_4 find v(meter1p) at=1122n
meas tran q1n_4 find v(meter1n) at=1372n
meas tran s1n_4 find v(meter1n) at=1122n
meas tran q1p_10 find v(meter1p) at=2872n
meas tran s1p_10 find v(meter1p) at=2622n
meas tran q1n_10 find v(meter1n) at=2872n
meas tran s1n_10 find v(meter1n) at=2622n
let base1_all = -1e-11 * (q1p_4 - s1p_4 - q1n_4 + s1n_4 + q1p_10 - s1p_10 - q1n_10 + s1n_10) / 2
meas tran q2p_5 find v(meter2p) at=1497n
meas tran s2p_5 find v(meter2p) at=1247n
meas tran q2n_5 find v(meter2n) at=1497n
meas tran s2n_5 find v(meter2n) at=1247n
meas tran q2p_10 find v(meter2p) at=2747n
meas tran s2p_10 find v(meter2p) at=2497n
meas tran q2n_10 find v(meter2n) at=2747n
meas tran s2n_10 find v(meter2n) at=2497n
let base2_all = -1e-11 * (q2p_5 - s2p_5 - q2n_5 + s2n_5 + q2p_10 - s2p_10 - q2n_10 + s2n_10) / 2
meas tran qp_ca1_all find v(meter1p) at=1622n
meas tran sp_ca1_all find v(meter1p) at=1372n
meas tran qn_ca1_all find v(meter1n) at=1622n
meas tran sn_ca1_all find v(meter1n) at=1372n
meas tran levelp_ca1_all find v(inp) at=1350n
meas tran leveln_ca1_all find v(inn) at=1350n
let charge_ca1_all = -1e-11 * (qp_ca1_all - sp_ca1_all - qn_ca1_all + sn_ca1_all) - base1_all
let expect_ca1_all = -1 * 9 * c_unit * (levelp_ca1_all - leveln_ca1_all)
meas tran qp_cb_all find v(meter1p) at=1872n
meas tran sp_cb_all find v(meter1p) at=1622n
meas tran qn_cb_all find v(meter1n) at=1872n
meas tran sn_cb_all find v(meter1n) at=1622n
meas tran levelp_cb_all find v(x2n_drive) at=1600n
meas tran leveln_cb_all find v(x2p_drive) at=1600n
let charge_cb_all = -1e-11 * (qp_cb_all - sp_cb_all - qn_cb_all + sn_cb_all) - base1_all
let expect_cb_all = -1 * 39 * c_unit * (levelp_cb_all - leveln_cb_all)
meas tran qp_cb1_high_all find v(meter1p) at=2122n
meas tran sp_cb1_high_all find v(meter1p) at=1872n
meas tran qn_cb1_high_all find v(meter1n) at=2122n
meas tran sn_cb1_high_all find v(meter1n) at=1872n
let charge_cb1_high_all = -1e-11 * (qp_cb1_high_all - sp_cb1_high_all - qn_cb1_high_all + sn_cb1_high_all) - base1_all
let expect_cb1_high_all = 1 * 3 * c_unit * (1.35 - 0.45)
meas tran qp_cb1_low_all find v(meter1p) at=2372n
meas tran sp_cb1_low_all find v(meter1p) at=2122n
meas tran qn_cb1_low_all find v(meter1n) at=2372n
meas tran sn_cb1_low_all find v(meter1n) at=2122n
let charge_cb1_low_all = -1e-11 * (qp_cb1_low_all - sp_cb1_low_all - qn_cb1_low_all + sn_cb1_low_all) - base1_all
let expect_cb1_low_all = 1 * 3 * c_unit * (0.45 - 1.35)
meas tran qp_kick_all find v(meter1p) at=2622n
meas tran sp_kick_all find v(meter1p) at=2372n
meas tran qn_kick_all find v(meter1n) at=2622n
meas tran sn_kick_all find v(meter1n) at=2372n
let charge_kick_all = -1e-11 * (qp_kick_all - sp_kick_all - qn_kick_all + sn_kick_all) - base1_all
let expect_kick_all = 1 * 10 * c_unit * (1.35 - 0.45)
meas tran qp_cg_all find v(meter2p) at=1747n
meas tran sp_cg_all find v(meter2p) at=1497n
meas tran qn_cg_all find v(meter2n) at=1747n
meas tran sn_cg_all find v(meter2n) at=1497n
meas tran levelp_cg_all find v(x1p_drive) at=1480n
meas tran leveln_cg_all find v(x1n_drive) at=1480n
let charge_cg_all = -1e-11 * (qp_cg_all - sp_cg_all - qn_cg_all + sn_cg_all) - base2_all
let expect_cg_all = -1 * 33 * c_unit * (levelp_cg_all - leveln_cg_all)
meas tran qp_cb2_high_all find v(meter2p) at=1997n
meas tran sp_cb2_high_all find v(meter2p) at=1747n
meas tran qn_cb2_high_all find v(meter2n) at=1997n
meas tran sn_cb2_high_all find v(meter2n) at=1747n
let charge_cb2_high_all = -1e-11 * (qp_cb2_high_all - sp_cb2_high_all - qn_cb2_high_all + sn_cb2_high_all) - base2_all
let expect_cb2_high_all = 1 * 11 * c_unit * (1.35 - 0.45)
meas tran qp_cb2_low_all find v(meter2p) at=2247n
meas tran sp_cb2_low_all find v(meter2p) at=1997n
meas tran qn_cb2_low_all find v(meter2n) at=2247n
meas tran sn_cb2_low_all find v(meter2n) at=1997n
let charge_cb2_low_all = -1e-11 * (qp_cb2_low_all - sp_cb2_low_all - qn_cb2_low_all + sn_cb2_low_all) - base2_all
let expect_cb2_low_all = 1 * 11 * c_unit * (0.45 - 1.35)

meas tran q1p_12 find v(meter1p) at=3372n
meas tran s1p_12 find v(meter1p) at=3122n
meas tran q1n_12 find v(meter1n) at=3372n
meas tran s1n_12 find v(meter1n) at=3122n
meas tran q1p_18 find v(meter1p) at=4872n
meas tran s1p_18 find v(meter1p) at=4622n
meas tran q1n_18 find v(meter1n) at=4872n
meas tran s1n_18 find v(meter1n) at=4622n
let base1_sel0 = -1e-11 * (q1p_12 - s1p_12 - q1n_12 + s1n_12 + q1p_18 - s1p_18 - q1n_18 + s1n_18) / 2
meas tran q2p_13 find v(meter2p) at=3497n
meas tran s2p_13 find v(meter2p) at=3247n
meas tran q2n_13 find v(meter2n) at=3497n
meas tran s2n_13 find v(meter2n) at=3247n
meas tran q2p_18 find v(meter2p) at=4747n
meas tran s2p_18 find v(meter2p) at=4497n
meas tran q2n_18 find v(meter2n) at=4747n
meas tran s2n_18 find v(meter2n) at=4497n
let base2_sel0 = -1e-11 * (q2p_13 - s2p_13 - q2n_13 + s2n_13 + q2p_18 - s2p_18 - q2n_18 + s2n_18) / 2
meas tran qp_ca1_sel0 find v(meter1p) at=3622n
meas tran sp_ca1_sel0 find v(meter1p) at=3372n
meas tran qn_ca1_sel0 find v(meter1n) at=3622n
meas tran sn_ca1_sel0 find v(meter1n) at=3372n
meas tran levelp_ca1_sel0 find v(inp) at=3350n
meas tran leveln_ca1_sel0 find v(inn) at=3350n
let charge_ca1_sel0 = -1e-11 * (qp_ca1_sel0 - sp_ca1_sel0 - qn_ca1_sel0 + sn_ca1_sel0) - base1_sel0
let expect_ca1_sel0 = -1 * 7 * c_unit * (levelp_ca1_sel0 - leveln_ca1_sel0)
meas tran qp_cb_sel0 find v(meter1p) at=3872n
meas tran sp_cb_sel0 find v(meter1p) at=3622n
meas tran qn_cb_sel0 find v(meter1n) at=3872n
meas tran sn_cb_sel0 find v(meter1n) at=3622n
meas tran levelp_cb_sel0 find v(x2n_drive) at=3600n
meas tran leveln_cb_sel0 find v(x2p_drive) at=3600n
let charge_cb_sel0 = -1e-11 * (qp_cb_sel0 - sp_cb_sel0 - qn_cb_sel0 + sn_cb_sel0) - base1_sel0
let expect_cb_sel0 = -1 * 14 * c_unit * (levelp_cb_sel0 - leveln_cb_sel0)
meas tran qp_cb1_high_sel0 find v(meter1p) at=4122n
meas tran sp_cb1_high_sel0 find v(meter1p) at=3872n
meas tran qn_cb1_high_sel0 find v(meter1n) at=4122n
meas tran sn_cb1_high_sel0 find v(meter1n) at=3872n
let charge_cb1_high_sel0 = -1e-11 * (qp_cb1_high_sel0 - sp_cb1_high_sel0 - qn_cb1_high_sel0 + sn_cb1_high_sel0) - base1_sel0
let expect_cb1_high_sel0 = 1 * 2 * c_unit * (1.35 - 0.45)
meas tran qp_cb1_low_sel0 find v(meter1p) at=4372n
meas tran sp_cb1_low_sel0 find v(meter1p) at=4122n
meas tran qn_cb1_low_sel0 find v(meter1n) at=4372n
meas tran sn_cb1_low_sel0 find v(meter1n) at=4122n
let charge_cb1_low_sel0 = -1e-11 * (qp_cb1_low_sel0 - sp_cb1_low_sel0 - qn_cb1_low_sel0 + sn_cb1_low_sel0) - base1_sel0
let expect_cb1_low_sel0 = 1 * 2 * c_unit * (0.45 - 1.35)
meas tran qp_kick_sel0 find v(meter1p) at=4622n
meas tran sp_kick_sel0 find v(meter1p) at=4372n
meas tran qn_kick_sel0 find v(meter1n) at=4622n
meas tran sn_kick_sel0 find v(meter1n) at=4372n
let charge_kick_sel0 = -1e-11 * (qp_kick_sel0 - sp_kick_sel0 - qn_kick_sel0 + sn_kick_sel0) - base1_sel0
let expect_kick_sel0 = 1 * 10 * c_unit * (1.35 - 0.45)
meas tran qp_cg_sel0 find v(meter2p) at=3747n
meas tran sp_cg_sel0 find v(meter2p) at=3497n
meas tran qn_cg_sel0 find v(meter2n) at=3747n
meas tran sn_cg_sel0 find v(meter2n) at=3497n
meas tran levelp_cg_sel0 find v(x1p_drive) at=3480n
meas tran leveln_cg_sel0 find v(x1n_drive) at=3480n
let charge_cg_sel0 = -1e-11 * (qp_cg_sel0 - sp_cg_sel0 - qn_cg_sel0 + sn_cg_sel0) - base2_sel0
let expect_cg_sel0 = -1 * 14 * c_unit * (levelp_cg_sel0 - leveln_cg_sel0)
meas tran qp_cb2_high_sel0 find v(meter2p) at=3997n
meas tran sp_cb2_high_sel0 find v(meter2p) at=3747n
meas tran qn_cb2_high_sel0 find v(meter2n) at=3997n
meas tran sn_cb2_high_sel0 find v(meter2n) at=3747n
let charge_cb2_high_sel0 = -1e-11 * (qp_cb2_high_sel0 - sp_cb2_high_sel0 - qn_cb2_high_sel0 + sn_cb2_high_sel0) - base2_sel0
let expect_cb2_high_sel0 = 1 * 8 * c_unit * (1.35 - 0.45)
meas tran qp_cb2_low_sel0 find v(meter2p) at=4247n
meas tran sp_cb2_low_sel0 find v(meter2p) at=3997n
meas tran qn_cb2_low_sel0 find v(meter2n) at=4247n
meas tran sn_cb2_low_sel0 find v(meter2n) at=3997n
let charge_cb2_low_sel0 = -1e-11 * (qp_cb2_low_sel0 - sp_cb2_low_sel0 - qn_cb2_low_sel0 + sn_cb2_low_sel0) - base2_sel0
let expect_cb2_low_sel0 = 1 * 8 * c_unit * (0.45 - 1.35)

* Compare each branch with its units times its differential step
let charge_worst_pct = 0
let err_ca1_all_pct = 100 * (charge_ca1_all - expect_ca1_all) / expect_ca1_all
let charge_worst_pct = charge_worst_pct + (abs(err_ca1_all_pct) - charge_worst_pct) * (abs(err_ca1_all_pct) gt charge_worst_pct)
let err_cb_all_pct = 100 * (charge_cb_all - expect_cb_all) / expect_cb_all
let charge_worst_pct = charge_worst_pct + (abs(err_cb_all_pct) - charge_worst_pct) * (abs(err_cb_all_pct) gt charge_worst_pct)
let err_cb1_high_all_pct = 100 * (charge_cb1_high_all - expect_cb1_high_all) / expect_cb1_high_all
let charge_worst_pct = charge_worst_pct + (abs(err_cb1_high_all_pct) - charge_worst_pct) * (abs(err_cb1_high_all_pct) gt charge_worst_pct)
let err_cb1_low_all_pct = 100 * (charge_cb1_low_all - expect_cb1_low_all) / expect_cb1_low_all
let charge_worst_pct = charge_worst_pct + (abs(err_cb1_low_all_pct) - charge_worst_pct) * (abs(err_cb1_low_all_pct) gt charge_worst_pct)
let err_kick_all_pct = 100 * (charge_kick_all - expect_kick_all) / expect_kick_all
let charge_worst_pct = charge_worst_pct + (abs(err_kick_all_pct) - charge_worst_pct) * (abs(err_kick_all_pct) gt charge_worst_pct)
let err_cg_all_pct = 100 * (charge_cg_all - expect_cg_all) / expect_cg_all
let charge_worst_pct = charge_worst_pct + (abs(err_cg_all_pct) - charge_worst_pct) * (abs(err_cg_all_pct) gt charge_worst_pct)
let err_cb2_high_all_pct = 100 * (charge_cb2_high_all - expect_cb2_high_all) / expect_cb2_high_all
let charge_worst_pct = charge_worst_pct + (abs(err_cb2_high_all_pct) - charge_worst_pct) * (abs(err_cb2_high_all_pct) gt charge_worst_pct)
let err_cb2_low_all_pct = 100 * (charge_cb2_low_all - expect_cb2_low_all) / expect_cb2_low_all
let charge_worst_pct = charge_worst_pct + (abs(err_cb2_low_all_pct) - charge_worst_pct) * (abs(err_cb2_low_all_pct) gt charge_worst_pct)
let err_ca1_sel0_pct = 100 * (charge_ca1_sel0 - expect_ca1_sel0) / expect_ca1_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_ca1_sel0_pct) - charge_worst_pct) * (abs(err_ca1_sel0_pct) gt charge_worst_pct)
let err_cb_sel0_pct = 100 * (charge_cb_sel0 - expect_cb_sel0) / expect_cb_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_cb_sel0_pct) - charge_worst_pct) * (abs(err_cb_sel0_pct) gt charge_worst_pct)
let err_cb1_high_sel0_pct = 100 * (charge_cb1_high_sel0 - expect_cb1_high_sel0) / expect_cb1_high_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_cb1_high_sel0_pct) - charge_worst_pct) * (abs(err_cb1_high_sel0_pct) gt charge_worst_pct)
let err_cb1_low_sel0_pct = 100 * (charge_cb1_low_sel0 - expect_cb1_low_sel0) / expect_cb1_low_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_cb1_low_sel0_pct) - charge_worst_pct) * (abs(err_cb1_low_sel0_pct) gt charge_worst_pct)
let err_kick_sel0_pct = 100 * (charge_kick_sel0 - expect_kick_sel0) / expect_kick_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_kick_sel0_pct) - charge_worst_pct) * (abs(err_kick_sel0_pct) gt charge_worst_pct)
let err_cg_sel0_pct = 100 * (charge_cg_sel0 - expect_cg_sel0) / expect_cg_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_cg_sel0_pct) - charge_worst_pct) * (abs(err_cg_sel0_pct) gt charge_worst_pct)
let err_cb2_high_sel0_pct = 100 * (charge_cb2_high_sel0 - expect_cb2_high_sel0) / expect_cb2_high_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_cb2_high_sel0_pct) - charge_worst_pct) * (abs(err_cb2_high_sel0_pct) gt charge_worst_pct)
let err_cb2_low_sel0_pct = 100 * (charge_cb2_low_sel0 - expect_cb2_low_sel0) / expect_cb2_low_sel0
let charge_worst_pct = charge_worst_pct + (abs(err_cb2_low_sel0_pct) - charge_worst_pct) * (abs(err_cb2_low_sel0_pct) gt charge_worst_pct)
print err_ca1_all_pct err_cb_all_pct err_cb1_high_all_pct err_cb1_low_all_pct
print err_kick_all_pct err_cg_all_pct err_cb2_high_all_pct err_cb2_low_all_pct
print err_ca1_sel0_pct err_cb_sel0_pct err_cb1_high_sel0_pct err_cb1_low_sel0_pct
print err_kick_sel0_pct err_cg_sel0_pct err_cb2_high_sel0_pct err_cb2_low_sel0_pct
let charge_pass = charge_worst_pct lt 0.1
print charge_worst_pct charge_pass

* Fit each branch's time constant from the last 10% to 1% of its step
let tau_worst_ns = 0
let vc_ca1_sample = v(xcap1.ca1p_t1) - v(xcap1.ca1p_bot)
meas tran start_ca1_sample find vc_ca1_sample at=1251n
meas tran final_ca1_sample find vc_ca1_sample at=1368.5n
let ten_ca1_sample = final_ca1_sample - 0.1 * (final_ca1_sample - start_ca1_sample)
let one_ca1_sample = final_ca1_sample - 0.01 * (final_ca1_sample - start_ca1_sample)
meas tran t10_ca1_sample when vc_ca1_sample=$&ten_ca1_sample td=1252n cross=1
meas tran t1_ca1_sample when vc_ca1_sample=$&one_ca1_sample td=1252n cross=1
let tau_ca1_sample_ns = 1e9 * (t1_ca1_sample - t10_ca1_sample) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_ca1_sample_ns - tau_worst_ns) * (tau_ca1_sample_ns gt tau_worst_ns)
let vc_ca1_transfer = v(xcap1.ca1p_t1) - v(xcap1.ca1p_bot)
meas tran start_ca1_transfer find vc_ca1_transfer at=1374.7n
meas tran final_ca1_transfer find vc_ca1_transfer at=1493.5n
let ten_ca1_transfer = final_ca1_transfer - 0.1 * (final_ca1_transfer - start_ca1_transfer)
let one_ca1_transfer = final_ca1_transfer - 0.01 * (final_ca1_transfer - start_ca1_transfer)
meas tran t10_ca1_transfer when vc_ca1_transfer=$&ten_ca1_transfer td=1375.7n cross=1
meas tran t1_ca1_transfer when vc_ca1_transfer=$&one_ca1_transfer td=1375.7n cross=1
let tau_ca1_transfer_ns = 1e9 * (t1_ca1_transfer - t10_ca1_transfer) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_ca1_transfer_ns - tau_worst_ns) * (tau_ca1_transfer_ns gt tau_worst_ns)
let vc_cb_sample = v(xcap1.cbp_t1) - v(xcap1.cbp_bot)
meas tran start_cb_sample find vc_cb_sample at=1501n
meas tran final_cb_sample find vc_cb_sample at=1618.5n
let ten_cb_sample = final_cb_sample - 0.1 * (final_cb_sample - start_cb_sample)
let one_cb_sample = final_cb_sample - 0.01 * (final_cb_sample - start_cb_sample)
meas tran t10_cb_sample when vc_cb_sample=$&ten_cb_sample td=1502n cross=1
meas tran t1_cb_sample when vc_cb_sample=$&one_cb_sample td=1502n cross=1
let tau_cb_sample_ns = 1e9 * (t1_cb_sample - t10_cb_sample) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb_sample_ns - tau_worst_ns) * (tau_cb_sample_ns gt tau_worst_ns)
let vc_cb_transfer = v(xcap1.cbp_t1) - v(xcap1.cbp_bot)
meas tran start_cb_transfer find vc_cb_transfer at=1624.7n
meas tran final_cb_transfer find vc_cb_transfer at=1743.5n
let ten_cb_transfer = final_cb_transfer - 0.1 * (final_cb_transfer - start_cb_transfer)
let one_cb_transfer = final_cb_transfer - 0.01 * (final_cb_transfer - start_cb_transfer)
meas tran t10_cb_transfer when vc_cb_transfer=$&ten_cb_transfer td=1625.7n cross=1
meas tran t1_cb_transfer when vc_cb_transfer=$&one_cb_transfer td=1625.7n cross=1
let tau_cb_transfer_ns = 1e9 * (t1_cb_transfer - t10_cb_transfer) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb_transfer_ns - tau_worst_ns) * (tau_cb_transfer_ns gt tau_worst_ns)
let vc_cb1_high = v(xcap1.cb1p_t1) - v(xcap1.cb1p_bot)
meas tran start_cb1_high find vc_cb1_high at=1874.7n
meas tran final_cb1_high find vc_cb1_high at=1993.5n
let ten_cb1_high = final_cb1_high - 0.1 * (final_cb1_high - start_cb1_high)
let one_cb1_high = final_cb1_high - 0.01 * (final_cb1_high - start_cb1_high)
meas tran t10_cb1_high when vc_cb1_high=$&ten_cb1_high td=1875.7n cross=1
meas tran t1_cb1_high when vc_cb1_high=$&one_cb1_high td=1875.7n cross=1
let tau_cb1_high_ns = 1e9 * (t1_cb1_high - t10_cb1_high) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb1_high_ns - tau_worst_ns) * (tau_cb1_high_ns gt tau_worst_ns)
let vc_cb1_return = v(xcap1.cb1p_t1) - v(xcap1.cb1p_bot)
meas tran start_cb1_return find vc_cb1_return at=2001n
meas tran final_cb1_return find vc_cb1_return at=2118.5n
let ten_cb1_return = final_cb1_return - 0.1 * (final_cb1_return - start_cb1_return)
let one_cb1_return = final_cb1_return - 0.01 * (final_cb1_return - start_cb1_return)
meas tran t10_cb1_return when vc_cb1_return=$&ten_cb1_return td=2002n cross=1
meas tran t1_cb1_return when vc_cb1_return=$&one_cb1_return td=2002n cross=1
let tau_cb1_return_ns = 1e9 * (t1_cb1_return - t10_cb1_return) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb1_return_ns - tau_worst_ns) * (tau_cb1_return_ns gt tau_worst_ns)
let vc_cb1_low = v(xcap1.cb1p_t1) - v(xcap1.cb1p_bot)
meas tran start_cb1_low find vc_cb1_low at=2124.7n
meas tran final_cb1_low find vc_cb1_low at=2243.5n
let ten_cb1_low = final_cb1_low - 0.1 * (final_cb1_low - start_cb1_low)
let one_cb1_low = final_cb1_low - 0.01 * (final_cb1_low - start_cb1_low)
meas tran t10_cb1_low when vc_cb1_low=$&ten_cb1_low td=2125.7n cross=1
meas tran t1_cb1_low when vc_cb1_low=$&one_cb1_low td=2125.7n cross=1
let tau_cb1_low_ns = 1e9 * (t1_cb1_low - t10_cb1_low) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb1_low_ns - tau_worst_ns) * (tau_cb1_low_ns gt tau_worst_ns)
let vc_kick = v(xcap1.kickp_top) - v(xcap1.kickp_bot)
meas tran start_kick find vc_kick at=2374.7n
meas tran final_kick find vc_kick at=2493.5n
let ten_kick = final_kick - 0.1 * (final_kick - start_kick)
let one_kick = final_kick - 0.01 * (final_kick - start_kick)
meas tran t10_kick when vc_kick=$&ten_kick td=2375.7n cross=1
meas tran t1_kick when vc_kick=$&one_kick td=2375.7n cross=1
let tau_kick_ns = 1e9 * (t1_kick - t10_kick) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_kick_ns - tau_worst_ns) * (tau_kick_ns gt tau_worst_ns)
let vc_kick_return = v(xcap1.kickp_top) - v(xcap1.kickp_bot)
meas tran start_kick_return find vc_kick_return at=2501n
meas tran final_kick_return find vc_kick_return at=2618.5n
let ten_kick_return = final_kick_return - 0.1 * (final_kick_return - start_kick_return)
let one_kick_return = final_kick_return - 0.01 * (final_kick_return - start_kick_return)
meas tran t10_kick_return when vc_kick_return=$&ten_kick_return td=2502n cross=1
meas tran t1_kick_return when vc_kick_return=$&one_kick_return td=2502n cross=1
let tau_kick_return_ns = 1e9 * (t1_kick_return - t10_kick_return) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_kick_return_ns - tau_worst_ns) * (tau_kick_return_ns gt tau_worst_ns)
let vc_cg_sample = v(xcap2.cgp_t1) - v(xcap2.cgp_bot)
meas tran start_cg_sample find vc_cg_sample at=1374.7n
meas tran final_cg_sample find vc_cg_sample at=1493.5n
let ten_cg_sample = final_cg_sample - 0.1 * (final_cg_sample - start_cg_sample)
let one_cg_sample = final_cg_sample - 0.01 * (final_cg_sample - start_cg_sample)
meas tran t10_cg_sample when vc_cg_sample=$&ten_cg_sample td=1375.7n cross=1
meas tran t1_cg_sample when vc_cg_sample=$&one_cg_sample td=1375.7n cross=1
let tau_cg_sample_ns = 1e9 * (t1_cg_sample - t10_cg_sample) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cg_sample_ns - tau_worst_ns) * (tau_cg_sample_ns gt tau_worst_ns)
let vc_cg_transfer = v(xcap2.cgp_t1) - v(xcap2.cgp_bot)
meas tran start_cg_transfer find vc_cg_transfer at=1501n
meas tran final_cg_transfer find vc_cg_transfer at=1618.5n
let ten_cg_transfer = final_cg_transfer - 0.1 * (final_cg_transfer - start_cg_transfer)
let one_cg_transfer = final_cg_transfer - 0.01 * (final_cg_transfer - start_cg_transfer)
meas tran t10_cg_transfer when vc_cg_transfer=$&ten_cg_transfer td=1502n cross=1
meas tran t1_cg_transfer when vc_cg_transfer=$&one_cg_transfer td=1502n cross=1
let tau_cg_transfer_ns = 1e9 * (t1_cg_transfer - t10_cg_transfer) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cg_transfer_ns - tau_worst_ns) * (tau_cg_transfer_ns gt tau_worst_ns)
let vc_cb2_high = v(xcap2.cb2p_t1) - v(xcap2.cb2p_bot)
meas tran start_cb2_high find vc_cb2_high at=1751n
meas tran final_cb2_high find vc_cb2_high at=1868.5n
let ten_cb2_high = final_cb2_high - 0.1 * (final_cb2_high - start_cb2_high)
let one_cb2_high = final_cb2_high - 0.01 * (final_cb2_high - start_cb2_high)
meas tran t10_cb2_high when vc_cb2_high=$&ten_cb2_high td=1752n cross=1
meas tran t1_cb2_high when vc_cb2_high=$&one_cb2_high td=1752n cross=1
let tau_cb2_high_ns = 1e9 * (t1_cb2_high - t10_cb2_high) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb2_high_ns - tau_worst_ns) * (tau_cb2_high_ns gt tau_worst_ns)
let vc_cb2_return = v(xcap2.cb2p_t1) - v(xcap2.cb2p_bot)
meas tran start_cb2_return find vc_cb2_return at=1874.7n
meas tran final_cb2_return find vc_cb2_return at=1993.5n
let ten_cb2_return = final_cb2_return - 0.1 * (final_cb2_return - start_cb2_return)
let one_cb2_return = final_cb2_return - 0.01 * (final_cb2_return - start_cb2_return)
meas tran t10_cb2_return when vc_cb2_return=$&ten_cb2_return td=1875.7n cross=1
meas tran t1_cb2_return when vc_cb2_return=$&one_cb2_return td=1875.7n cross=1
let tau_cb2_return_ns = 1e9 * (t1_cb2_return - t10_cb2_return) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb2_return_ns - tau_worst_ns) * (tau_cb2_return_ns gt tau_worst_ns)
let vc_cb2_low = v(xcap2.cb2p_t1) - v(xcap2.cb2p_bot)
meas tran start_cb2_low find vc_cb2_low at=2001n
meas tran final_cb2_low find vc_cb2_low at=2118.5n
let ten_cb2_low = final_cb2_low - 0.1 * (final_cb2_low - start_cb2_low)
let one_cb2_low = final_cb2_low - 0.01 * (final_cb2_low - start_cb2_low)
meas tran t10_cb2_low when vc_cb2_low=$&ten_cb2_low td=2002n cross=1
meas tran t1_cb2_low when vc_cb2_low=$&one_cb2_low td=2002n cross=1
let tau_cb2_low_ns = 1e9 * (t1_cb2_low - t10_cb2_low) / ln(10)
let tau_worst_ns = tau_worst_ns + (tau_cb2_low_ns - tau_worst_ns) * (tau_cb2_low_ns gt tau_worst_ns)
print tau_ca1_sample_ns tau_ca1_transfer_ns tau_cb_sample_ns tau_cb_transfer_ns
print tau_cb1_high_ns tau_cb1_return_ns tau_cb1_low_ns tau_kick_ns
print tau_kick_return_ns tau_cg_sample_ns tau_cg_transfer_ns tau_cb2_high_ns
print tau_cb2_return_ns tau_cb2_low_ns
* Pass when 15 time constants fit in a 110 ns phase
let settle_margin = 110 / (15 * tau_worst_ns)
let settle_pass = settle_margin gt 1
print tau_worst_ns settle_margin settle_pass

* Report the ripple on vcm and vcmi over the last cycles
meas tran vcm_ripple pp v(vcm) from=3250n to=5000n
meas tran vcmi_ripple pp v(vcmi) from=3250n to=5000n
let vcm_ripple_mv = 1000 * vcm_ripple
let vcmi_ripple_mv = 1000 * vcmi_ripple
print vcm_ripple_mv vcmi_ripple_mv

* Read the integrator 1 feedback capacitance at trim codes 0, 16 and 31
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
ac lin 1 1meg 1meg
let cf1_code0_ff = 1e4 * mag(v(meter1p))
let cf1_code0_err_pct = 100 * (cf1_code0_ff / (1e15 * (27 * ac1.c_unit + 0 * ac1.c_trim)) - 1)
print cf1_code0_ff cf1_code0_err_pct
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = tran1.vdd_level
ac lin 1 1meg 1meg
let cf1_code16_ff = 1e4 * mag(v(meter1p))
let cf1_code16_err_pct = 100 * (cf1_code16_ff / (1e15 * (27 * ac1.c_unit + 16 * ac1.c_trim)) - 1)
print cf1_code16_ff cf1_code16_err_pct
alter vtrim0 dc = tran1.vdd_level
alter vtrim1 dc = tran1.vdd_level
alter vtrim2 dc = tran1.vdd_level
alter vtrim3 dc = tran1.vdd_level
alter vtrim4 dc = tran1.vdd_level
ac lin 1 1meg 1meg
let cf1_code31_ff = 1e4 * mag(v(meter1p))
let cf1_code31_err_pct = 100 * (cf1_code31_ff / (1e15 * (27 * ac1.c_unit + 31 * ac1.c_trim)) - 1)
print cf1_code31_ff cf1_code31_err_pct
.endc
.end
