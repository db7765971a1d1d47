* maytap_clkgen testbench
.include ../../build/dev/corner.spice
.include ../../build/dev/maytap_cells.spice
.param vsup={vdd}
.param vh='vsup/2'

* power the block, and the stimulus drivers from their own rail
vdd vdd 0 {vsup}
vdrv vdrv 0 {vsup}
vclk clk_src 0 pulse(0 {vsup} 50n 1n 1n 124n 250n)
rclk clk_src clk 50

* buffer every stimulus through a kit inverter
.subckt driver in out vdrv
xp out in vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* drive the controls as the control logic does, 1 ns after clk falls (its output registers take the falling edge)
* assert open in cycles 0,8, kick in cycle 6, cross from cycle 5 on
vopen open_src 0 pwl(0n {0} 176n {0} 176.2n {vsup} 1926n {vsup} 1926.2n {0} 2176n {0} 2176.2n
+ {vsup})
xopen open_src open vdrv driver
vkick kick_src 0 pwl(0n {vsup} 1426n {vsup} 1426.2n {0} 1676n {0} 1676.2n {vsup})
xkick kick_src kick vdrv driver
vcross cross_src 0 pwl(0n {vsup} 1176n {vsup} 1176.2n {0})
xcross cross_src cross vdrv driver

* emulate the comparator, decisions 1011001010, late in cycles 3,6
vq q_src 0 pwl(0n {vsup} 179n {vsup} 179.2n {0} 429n {0} 429.2n {vsup} 679n {vsup} 679.2n {0} 1179n
+ {0} 1179.2n {vsup} 1705n {vsup} 1705.2n {0} 1929n {0} 1929.2n {vsup} 2179n {vsup} 2179.2n {0}
+ 2429n {0} 2429.2n {vsup})
vqb qb_src 0 pwl(0n {0} 179n {0} 179.2n {vsup} 429n {vsup} 429.2n {0} 679n {0} 679.2n {vsup} 1179n
+ {vsup} 1179.2n {0} 1705n {0} 1705.2n {vsup} 1929n {vsup} 1929.2n {0} 2179n {0} 2179.2n {vsup}
+ 2429n {vsup} 2429.2n {0})
vvalid valid_src 0 pwl(0n {vsup} 179.4n {vsup} 179.6n {0} 305n {0} 305.2n {vsup} 429.4n {vsup}
+ 429.6n {0} 555n {0} 555.2n {vsup} 679.4n {vsup} 679.6n {0} 805n {0} 805.2n {vsup} 955.4n {vsup}
+ 955.6n {0} 1055n {0} 1055.2n {vsup} 1179.4n {vsup} 1179.6n {0} 1305n {0} 1305.2n {vsup} 1429.4n
+ {vsup} 1429.6n {0} 1555n {0} 1555.2n {vsup} 1705.4n {vsup} 1705.6n {0} 1805n {0} 1805.2n {vsup}
+ 1929.4n {vsup} 1929.6n {0} 2055n {0} 2055.2n {vsup} 2179.4n {vsup} 2179.6n {0} 2305n {0} 2305.2n
+ {vsup} 2429.4n {vsup} 2429.6n {0} 2555n {0} 2555.2n {vsup})
xq q_src q vdrv driver
xqb qb_src qb vdrv driver
xvalid valid_src valid vdrv driver

* load phase lines with 0.4 pF, gate lines with 0.1 pF, cclk with the comparator clock gates
xcp1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcp1b p1b 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcp2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcp2b p2b 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcp1d p1d 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcp1db p1db 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcp2d p2d 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcp2db p2db 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xca1s a1s 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xca1sb a1sb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xca1z a1z 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xca1zb a1zb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd1h d1h 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd1hb d1hb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd1l d1l 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd1lb d1lb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd1z d1z 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd1zb d1zb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd2h d2h 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd2hb d2hb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd2l d2l 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd2lb d2lb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd2z d2z 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcd2zb d2zb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcdk dk 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcdkb dkb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcdkz dkz 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcdkzb dkzb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcclkn 0 cclk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcclkp vdd cclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vdd 0 clk open kick cross q qb valid p1 p1b p2 p2b p1d p1db p2d p2db cclk a1s a1sb a1z a1zb d1h
+ d1hb d1l d1lb d1z d1zb d2h d2hb d2l d2lb d2z d2zb dk dkb dkz dkzb maytap_clkgen

.save v(xdut.window) v(xdut.kick_in) v(xdut.open_in) v(clk) v(open) v(kick) v(cross) v(q) v(qb) v(valid) v(cclk) v(p1) v(p1b) v(p2) v(p2b) v(p1d)
+ v(p1db) v(p2d) v(p2db) v(a1s) v(a1sb) v(a1z) v(a1zb) v(d1h) v(d1hb) v(d1l) v(d1lb) v(d1z) v(d1zb)
+ v(d2h) v(d2hb) v(d2l) v(d2lb) v(d2z) v(d2zb) v(dk) v(dkb) v(dkz) v(dkzb) i(vdd)
.tran 50p 2310n

* measure the non-overlap gaps at vdd/2 in cycle 2
.meas tran gap_p1_p2 trig v(p1) val=vh td=655n fall=1 targ v(p2) val=vh td=655n rise=1
.meas tran gap_p2_p1 trig v(p2) val=vh td=780n fall=1 targ v(p1) val=vh td=780n rise=1
.meas tran gap_p1d_p2d trig v(p1d) val=vh td=655n fall=1 targ v(p2d) val=vh td=655n rise=1
.meas tran gap_p2d_p1d trig v(p2d) val=vh td=780n fall=1 targ v(p1d) val=vh td=780n rise=1
.meas tran gap_p1d_p2 trig v(p1d) val=vh td=655n fall=1 targ v(p2) val=vh td=655n rise=1
.meas tran gap_p2d_p1 trig v(p2d) val=vh td=780n fall=1 targ v(p1) val=vh td=780n rise=1

* measure the delayed phases and the comparator clock
.meas tran late_p1_rise trig v(p1) val=vh td=780n rise=1 targ v(p1d) val=vh td=780n rise=1
.meas tran late_p1_fall trig v(p1) val=vh td=655n fall=1 targ v(p1d) val=vh td=655n fall=1
.meas tran late_p2_rise trig v(p2) val=vh td=655n rise=1 targ v(p2d) val=vh td=655n rise=1
.meas tran late_p2_fall trig v(p2) val=vh td=780n fall=1 targ v(p2d) val=vh td=780n fall=1
.meas tran cclk_after_p1d trig v(p1d) val=vh td=655n fall=1 targ v(cclk) val=vh td=655n rise=1
.meas tran cclk_after_p2d trig v(p2d) val=vh td=780n fall=1 targ v(cclk) val=vh td=780n fall=1
.meas tran cclk_before_p1 trig v(cclk) val=vh td=780n fall=1 targ v(p1) val=vh td=780n rise=1
.meas tran clk_to_p1_fall trig v(clk) val=vh td=655n fall=1 targ v(p1) val=vh td=655n fall=1
.meas tran clk_to_p2_fall trig v(clk) val=vh td=780n rise=1 targ v(p2) val=vh td=780n fall=1

* measure the edges of the phase lines and two gate lines, 10 to 90 percent
.meas tran rise_p1 trig v(p1) val='0.1*vsup' td=780n rise=1 targ v(p1) val='0.9*vsup' td=780n rise=1
.meas tran fall_p1 trig v(p1) val='0.9*vsup' td=655n fall=1 targ v(p1) val='0.1*vsup' td=655n fall=1
.meas tran rise_p1b trig v(p1b) val='0.1*vsup' td=655n rise=1 targ v(p1b) val='0.9*vsup' td=655n rise=1
.meas tran fall_p1b trig v(p1b) val='0.9*vsup' td=780n fall=1 targ v(p1b) val='0.1*vsup' td=780n fall=1
.meas tran rise_p2 trig v(p2) val='0.1*vsup' td=655n rise=1 targ v(p2) val='0.9*vsup' td=655n rise=1
.meas tran fall_p2 trig v(p2) val='0.9*vsup' td=780n fall=1 targ v(p2) val='0.1*vsup' td=780n fall=1
.meas tran rise_p2b trig v(p2b) val='0.1*vsup' td=780n rise=1 targ v(p2b) val='0.9*vsup' td=780n rise=1
.meas tran fall_p2b trig v(p2b) val='0.9*vsup' td=655n fall=1 targ v(p2b) val='0.1*vsup' td=655n fall=1
.meas tran rise_p1d trig v(p1d) val='0.1*vsup' td=780n rise=1 targ v(p1d) val='0.9*vsup' td=780n rise=1
.meas tran fall_p1d trig v(p1d) val='0.9*vsup' td=655n fall=1 targ v(p1d) val='0.1*vsup' td=655n fall=1
.meas tran rise_p1db trig v(p1db) val='0.1*vsup' td=655n rise=1 targ v(p1db) val='0.9*vsup' td=655n rise=1
.meas tran fall_p1db trig v(p1db) val='0.9*vsup' td=780n fall=1 targ v(p1db) val='0.1*vsup' td=780n fall=1
.meas tran rise_p2d trig v(p2d) val='0.1*vsup' td=655n rise=1 targ v(p2d) val='0.9*vsup' td=655n rise=1
.meas tran fall_p2d trig v(p2d) val='0.9*vsup' td=780n fall=1 targ v(p2d) val='0.1*vsup' td=780n fall=1
.meas tran rise_p2db trig v(p2db) val='0.1*vsup' td=780n rise=1 targ v(p2db) val='0.9*vsup' td=780n rise=1
.meas tran fall_p2db trig v(p2db) val='0.9*vsup' td=655n fall=1 targ v(p2db) val='0.1*vsup' td=655n fall=1
.meas tran rise_a1s trig v(a1s) val='0.1*vsup' td=780n rise=1 targ v(a1s) val='0.9*vsup' td=780n rise=1
.meas tran fall_a1s trig v(a1s) val='0.9*vsup' td=905n fall=1 targ v(a1s) val='0.1*vsup' td=905n fall=1
.meas tran rise_d1h trig v(d1h) val='0.1*vsup' td=655n rise=1 targ v(d1h) val='0.9*vsup' td=655n rise=1
.meas tran fall_d1h trig v(d1h) val='0.9*vsup' td=780n fall=1 targ v(d1h) val='0.1*vsup' td=780n fall=1

* measure the skew of each complementary pair at vdd/2
.meas tran skew_p1_rise trig v(p1) val=vh td=780n rise=1 targ v(p1b) val=vh td=780n fall=1
.meas tran skew_p1_fall trig v(p1) val=vh td=655n fall=1 targ v(p1b) val=vh td=655n rise=1
.meas tran skew_p2_rise trig v(p2) val=vh td=655n rise=1 targ v(p2b) val=vh td=655n fall=1
.meas tran skew_p2_fall trig v(p2) val=vh td=780n fall=1 targ v(p2b) val=vh td=780n rise=1
.meas tran skew_p1d_rise trig v(p1d) val=vh td=780n rise=1 targ v(p1db) val=vh td=780n fall=1
.meas tran skew_p1d_fall trig v(p1d) val=vh td=655n fall=1 targ v(p1db) val=vh td=655n rise=1
.meas tran skew_p2d_rise trig v(p2d) val=vh td=655n rise=1 targ v(p2db) val=vh td=655n fall=1
.meas tran skew_p2d_fall trig v(p2d) val=vh td=780n fall=1 targ v(p2db) val=vh td=780n rise=1
.meas tran skew_a1s_rise trig v(a1s) val=vh td=780n rise=1 targ v(a1sb) val=vh td=780n fall=1
.meas tran skew_a1s_fall trig v(a1s) val=vh td=905n fall=1 targ v(a1sb) val=vh td=905n rise=1
.meas tran skew_a1z_rise trig v(a1z) val=vh td=655n rise=1 targ v(a1zb) val=vh td=655n fall=1
.meas tran skew_a1z_fall trig v(a1z) val=vh td=780n fall=1 targ v(a1zb) val=vh td=780n rise=1
.meas tran skew_d1h_rise trig v(d1h) val=vh td=655n rise=1 targ v(d1hb) val=vh td=655n fall=1
.meas tran skew_d1h_fall trig v(d1h) val=vh td=780n fall=1 targ v(d1hb) val=vh td=780n rise=1
.meas tran skew_d1l_rise trig v(d1l) val=vh td=405n rise=1 targ v(d1lb) val=vh td=405n fall=1
.meas tran skew_d1l_fall trig v(d1l) val=vh td=530n fall=1 targ v(d1lb) val=vh td=530n rise=1
.meas tran skew_d1z_rise trig v(d1z) val=vh td=780n rise=1 targ v(d1zb) val=vh td=780n fall=1
.meas tran skew_d1z_fall trig v(d1z) val=vh td=905n fall=1 targ v(d1zb) val=vh td=905n rise=1
.meas tran skew_d2h_rise trig v(d2h) val=vh td=780n rise=1 targ v(d2hb) val=vh td=780n fall=1
.meas tran skew_d2h_fall trig v(d2h) val=vh td=905n fall=1 targ v(d2hb) val=vh td=905n rise=1
.meas tran skew_d2l_rise trig v(d2l) val=vh td=530n rise=1 targ v(d2lb) val=vh td=530n fall=1
.meas tran skew_d2l_fall trig v(d2l) val=vh td=655n fall=1 targ v(d2lb) val=vh td=655n rise=1
.meas tran skew_d2z_rise trig v(d2z) val=vh td=655n rise=1 targ v(d2zb) val=vh td=655n fall=1
.meas tran skew_d2z_fall trig v(d2z) val=vh td=780n fall=1 targ v(d2zb) val=vh td=780n rise=1
.meas tran skew_dk_rise trig v(dk) val=vh td=1655n rise=1 targ v(dkb) val=vh td=1655n fall=1
.meas tran skew_dk_fall trig v(dk) val=vh td=1780n fall=1 targ v(dkb) val=vh td=1780n rise=1
.meas tran skew_dkz_rise trig v(dkz) val=vh td=1780n rise=1 targ v(dkzb) val=vh td=1780n fall=1
.meas tran skew_dkz_fall trig v(dkz) val=vh td=1655n fall=1 targ v(dkzb) val=vh td=1655n rise=1

* check every signal or reference gate against its vcm gate over the whole run
.meas tran both_a1s_a1z max par('min(v(a1s),v(a1z))') from=20n to=2310n
.meas tran bothb_a1s_a1z max par('vsup-max(v(a1sb),v(a1zb))') from=20n to=2310n
.meas tran both_d1h_d1z max par('min(v(d1h),v(d1z))') from=20n to=2310n
.meas tran bothb_d1h_d1z max par('vsup-max(v(d1hb),v(d1zb))') from=20n to=2310n
.meas tran both_d1l_d1z max par('min(v(d1l),v(d1z))') from=20n to=2310n
.meas tran bothb_d1l_d1z max par('vsup-max(v(d1lb),v(d1zb))') from=20n to=2310n
.meas tran both_d2h_d2z max par('min(v(d2h),v(d2z))') from=20n to=2310n
.meas tran bothb_d2h_d2z max par('vsup-max(v(d2hb),v(d2zb))') from=20n to=2310n
.meas tran both_d2l_d2z max par('min(v(d2l),v(d2z))') from=20n to=2310n
.meas tran bothb_d2l_d2z max par('vsup-max(v(d2lb),v(d2zb))') from=20n to=2310n
.meas tran both_dk_dkz max par('min(v(dk),v(dkz))') from=20n to=2310n
.meas tran bothb_dk_dkz max par('vsup-max(v(dkb),v(dkzb))') from=20n to=2310n

* measure break before make at vdd/2
.meas tran bbm_a1z_a1s trig v(a1z) val=vh td=780n fall=1 targ v(a1s) val=vh td=780n rise=1
.meas tran bbm_a1s_a1z trig v(a1s) val=vh td=655n fall=1 targ v(a1z) val=vh td=655n rise=1
.meas tran bbm_d1z_d1h trig v(d1z) val=vh td=655n fall=1 targ v(d1h) val=vh td=655n rise=1
.meas tran bbm_d1h_d1z trig v(d1h) val=vh td=780n fall=1 targ v(d1z) val=vh td=780n rise=1
.meas tran bbm_d2z_d2h trig v(d2z) val=vh td=780n fall=1 targ v(d2h) val=vh td=780n rise=1
.meas tran bbm_d2h_d2z trig v(d2h) val=vh td=905n fall=1 targ v(d2z) val=vh td=905n rise=1
.meas tran bbm_dkz_dk trig v(dkz) val=vh td=1655n fall=1 targ v(dk) val=vh td=1655n rise=1
.meas tran bbm_dk_dkz trig v(dk) val=vh td=1780n fall=1 targ v(dkz) val=vh td=1780n rise=1

* check that a late valid delays its gate and leaves the other one off
.meas tran late3_valid_to_d1h trig v(valid) val=vh td=925n rise=1 targ v(d1h) val=vh td=925n rise=1
.meas tran late3_d1h_early max v(d1h) from=925n to=955n
.meas tran late3_d1l_max max v(d1l) from=925n to=1070n
.meas tran late6_valid_to_d1l trig v(valid) val=vh td=1675n rise=1 targ v(d1l) val=vh td=1675n rise=1
.meas tran late6_d1l_early max v(d1l) from=1675n to=1705n
.meas tran late6_d1h_max max v(d1h) from=1675n to=1820n

* sample the gates late in each phase (d1h d1l dk in phase 2, a1s d2h d2l in phase 1)
.meas tran c0_d1h find v(d1h) at=290n
.meas tran c0_d1l find v(d1l) at=290n
.meas tran c0_d2h find v(d2h) at=415n
.meas tran c0_d2l find v(d2l) at=415n
.meas tran c0_dk find v(dk) at=290n
.meas tran c0_a1s find v(a1s) at=165n
.meas tran c1_d1h find v(d1h) at=540n
.meas tran c1_d1l find v(d1l) at=540n
.meas tran c1_d2h find v(d2h) at=665n
.meas tran c1_d2l find v(d2l) at=665n
.meas tran c1_dk find v(dk) at=540n
.meas tran c1_a1s find v(a1s) at=415n
.meas tran c2_d1h find v(d1h) at=790n
.meas tran c2_d1l find v(d1l) at=790n
.meas tran c2_d2h find v(d2h) at=915n
.meas tran c2_d2l find v(d2l) at=915n
.meas tran c2_dk find v(dk) at=790n
.meas tran c2_a1s find v(a1s) at=665n
.meas tran c3_d1h find v(d1h) at=1040n
.meas tran c3_d1l find v(d1l) at=1040n
.meas tran c3_d2h find v(d2h) at=1165n
.meas tran c3_d2l find v(d2l) at=1165n
.meas tran c3_dk find v(dk) at=1040n
.meas tran c3_a1s find v(a1s) at=915n
.meas tran c4_d1h find v(d1h) at=1290n
.meas tran c4_d1l find v(d1l) at=1290n
.meas tran c4_d2h find v(d2h) at=1415n
.meas tran c4_d2l find v(d2l) at=1415n
.meas tran c4_dk find v(dk) at=1290n
.meas tran c4_a1s find v(a1s) at=1165n
.meas tran c5_d1h find v(d1h) at=1540n
.meas tran c5_d1l find v(d1l) at=1540n
.meas tran c5_d2h find v(d2h) at=1665n
.meas tran c5_d2l find v(d2l) at=1665n
.meas tran c5_dk find v(dk) at=1540n
.meas tran c5_a1s find v(a1s) at=1415n
.meas tran c6_d1h find v(d1h) at=1790n
.meas tran c6_d1l find v(d1l) at=1790n
.meas tran c6_d2h find v(d2h) at=1915n
.meas tran c6_d2l find v(d2l) at=1915n
.meas tran c6_dk find v(dk) at=1790n
.meas tran c6_a1s find v(a1s) at=1665n
.meas tran c7_d1h find v(d1h) at=2040n
.meas tran c7_d1l find v(d1l) at=2040n
.meas tran c7_d2h find v(d2h) at=2165n
.meas tran c7_d2l find v(d2l) at=2165n
.meas tran c7_dk find v(dk) at=2040n
.meas tran c7_a1s find v(a1s) at=1915n
.meas tran c8_d1h find v(d1h) at=2290n
.meas tran c8_d1l find v(d1l) at=2290n
.meas tran c8_dk find v(dk) at=2290n
.meas tran c8_a1s find v(a1s) at=2165n

* measure the window before phase 1 and how soon the kick and open latches take a new level in it
.meas tran window_width trig v(xdut.window) val=vh td=1540n rise=1 targ v(xdut.window) val=vh td=1540n fall=1
.meas tran kick_write_rise trig v(xdut.window) val=vh td=1540n rise=1 targ v(xdut.kick_in) val='0.9*vsup' td=1540n rise=1
.meas tran kick_write_fall trig v(xdut.window) val=vh td=1790n rise=1 targ v(xdut.kick_in) val='0.1*vsup' td=1790n fall=1
.meas tran open_write_fall trig v(xdut.window) val=vh td=290n rise=1 targ v(xdut.open_in) val='0.1*vsup' td=290n fall=1
.meas tran open_write_rise trig v(xdut.window) val=vh td=2040n rise=1 targ v(xdut.open_in) val='0.9*vsup' td=2040n rise=1

* measure how far each held node moves toward the other level once its window has closed
.meas tran kick_low_after_close min v(xdut.kick_in) from=1565n to=1790n
.meas tran kick_high_after_close max v(xdut.kick_in) from=1815n to=2040n
.meas tran open_high_after_close max v(xdut.open_in) from=315n to=2040n

* average the supply current over eight cycles
.meas tran ivdd avg i(vdd) from=300n to=2300n
.end
