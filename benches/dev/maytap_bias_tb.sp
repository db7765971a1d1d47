MAYTAP bias start-up testbench

.include ../../build/dev/corner.spice
.include ../../build/dev/maytap_cells.spice

* Ramp the supply fast and slow, one copy of the bias each
.param fast=1u slow=100u
vfast vdd_fast 0 pwl(0 0 {fast} {vdd})
vslow vdd_slow 0 pwl(0 0 {slow} {vdd})

* Supply the reference, one source pair for each copy
vrefp_fast refp_fast 0 1.35
vrefn_fast refn_fast 0 0.45
vrefp_slow refp_slow 0 1.35
vrefn_slow refn_slow 0 0.45

* Load each output with the OTA's diode
.subckt diode_load vdd ibias
vsense vdd top 0
xload ibias ibias top top sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

xfast vdd_fast 0 refp_fast refn_fast vcm_fast vcmi_fast out1_fast out2_fast maytap_bias
xload1_fast vdd_fast out1_fast diode_load
xload2_fast vdd_fast out2_fast diode_load

xslow vdd_slow 0 refp_slow refn_slow vcm_slow vcmi_slow out1_slow out2_slow maytap_bias
xload1_slow vdd_slow out1_slow diode_load
xload2_slow vdd_slow out2_slow diode_load

.save v(vcm_fast) v(vcmi_fast) v(vcm_slow) v(vcmi_slow) i(vfast) i(vslow) i(vrefp_slow)
.save i(v.xload1_fast.vsense) i(v.xload2_fast.vsense) i(v.xload1_slow.vsense) i(v.xload2_slow.vsense)
.tran 20n 130u 0 50n

.control
echo "bias: running a 1 us and a 100 us supply ramp"
run

* Read the settled state 30 us after each ramp
meas tran ib1_fast find i(v.xload1_fast.vsense) at=31u
meas tran ib2_fast find i(v.xload2_fast.vsense) at=31u
meas tran ib1_slow find i(v.xload1_slow.vsense) at=130u
meas tran ib2_slow find i(v.xload2_slow.vsense) at=130u
meas tran ib1_slow_early find i(v.xload1_slow.vsense) at=120u
meas tran supply_slow find i(vslow) at=130u
meas tran vcm find v(vcm_slow) at=130u
meas tran vcmi find v(vcmi_slow) at=130u
meas tran reference_current find i(vrefp_slow) at=130u

* Convert to microamps, current out of the supply positive
let ib1_fast_ua = ib1_fast * 1e6
let ib2_fast_ua = ib2_fast * 1e6
let ib1_slow_ua = ib1_slow * 1e6
let ib2_slow_ua = ib2_slow * 1e6
let supply_current_ua = -supply_slow * 1e6
let bias_current_ua = supply_current_ua - ib1_slow_ua - ib2_slow_ua
let divider_current_ua = -reference_current * 1e6
let drift_pct = 100 * abs(ib1_slow - ib1_slow_early) / ib1_slow

* Call a start-up good when both ramps end inside the corner window of ib1
let started_fast = (ib1_fast_ua gt 5) and (ib1_fast_ua lt 20)
let started_slow = (ib1_slow_ua gt 5) and (ib1_slow_ua lt 20)
let started = started_fast and started_slow

print ib1_fast_ua ib2_fast_ua ib1_slow_ua ib2_slow_ua
print supply_current_ua bias_current_ua divider_current_ua vcm vcmi drift_pct
print started_fast started_slow started
.endc
.end
