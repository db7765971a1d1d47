MAYTAP bias start-up after a fast and a slow supply ramp

.param fast=1u slow=100u

* one copy of the bias for each ramp
vfast vdd_fast 0 pwl(0 0 {fast} {vdd})
vslow vdd_slow 0 pwl(0 0 {slow} {vdd})
vrefp_fast refp_fast 0 1.35
vrefn_fast refn_fast 0 0.45
vrefp_slow refp_slow 0 1.35
vrefn_slow refn_slow 0 0.45
xfast vdd_fast 0 refp_fast refn_fast vcm_fast vcmi_fast out1_fast out2_fast maytap_bias
xslow vdd_slow 0 refp_slow refn_slow vcm_slow vcmi_slow out1_slow out2_slow maytap_bias

* each output loaded by the amplifier's input diode
.subckt diode_load vdd ibias
vsense vdd top 0
xload ibias ibias top top sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends diode_load
xload1_fast vdd_fast out1_fast diode_load
xload2_fast vdd_fast out2_fast diode_load
xload1_slow vdd_slow out1_slow diode_load
xload2_slow vdd_slow out2_slow diode_load

.save i(v.xload1_fast.vsense) i(v.xload1_slow.vsense) v(vcm_slow) v(vcmi_slow)
.tran 20n 130u 0 50n uic

.meas tran reference_fast_a find i(v.xload1_fast.vsense) at=31u
.meas tran reference_slow_a find i(v.xload1_slow.vsense) at=130u
.meas tran vcm_v find v(vcm_slow) at=130u
.meas tran vcmi_v find v(vcmi_slow) at=130u
