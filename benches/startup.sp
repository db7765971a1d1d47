MAYTAP bias start-up after a fast and a slow supply ramp

.param fast=1u slow=100u

* one copy of the bias for each ramp
vfast vdd_fast 0 pwl(0 0 {fast} {vdd})
vslow vdd_slow 0 pwl(0 0 {slow} {vdd})
vrefp_fast refp_fast 0 1.35
vrefn_fast refn_fast 0 0.45
vrefp_slow refp_slow 0 1.35
vrefn_slow refn_slow 0 0.45
xfast vdd_fast 0 refp_fast refn_fast vcm_fast vcmi_fast ib1_fast ib2_fast maytap_bias
xslow vdd_slow 0 refp_slow refn_slow vcm_slow vcmi_slow ib1_slow ib2_slow maytap_bias

* each output loaded by the amplifier's bias diode, as XMPD of maytap_ota
.subckt diode_load vdd ibias
vsense vdd top 0
xdiode ibias ibias top top sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4 ad=4.35 as=4.35 pd=21.16 ps=21.16
.ends diode_load
xload1_fast vdd_fast ib1_fast diode_load
xload2_fast vdd_fast ib2_fast diode_load
xload1_slow vdd_slow ib1_slow diode_load
xload2_slow vdd_slow ib2_slow diode_load

* the divider levels load the amplifiers' common-mode inputs only, so they carry their own decoupling alone
.save i(v.xload1_fast.vsense) i(v.xload2_fast.vsense) i(v.xload1_slow.vsense) i(v.xload2_slow.vsense)
+ v(vcm_fast) v(vcmi_fast) v(vcm_slow) v(vcmi_slow)
.tran 20n 130u 0 50n uic

* read each output well after its ramp
.meas tran ib1_fast_a find i(v.xload1_fast.vsense) at=31u
.meas tran ib2_fast_a find i(v.xload2_fast.vsense) at=31u
.meas tran vcm_fast_v find v(vcm_fast) at=31u
.meas tran vcmi_fast_v find v(vcmi_fast) at=31u
.meas tran ib1_slow_a find i(v.xload1_slow.vsense) at=130u
.meas tran ib2_slow_a find i(v.xload2_slow.vsense) at=130u
.meas tran vcm_slow_v find v(vcm_slow) at=130u
.meas tran vcmi_slow_v find v(vcmi_slow) at=130u
