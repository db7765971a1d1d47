MAYTAP integrator 1 supply rejection at the notch frequency
.include ../build/design/maytap_params.spice
.include ../spice/maytap_int1.spice
.include ../spice/maytap_int2.spice
.include static_pins.spice

.param sel=0
.param code=16
.param period={1 / sample_rate}
.param notch_cycles={sel == 0 ? 16 : sel == 1 ? 12 : sel == 2 ? 8 : 6}
.param ripple_freq={sample_rate / notch_cycles}
* integrator 1 is released on the clock edge that opens the record, as int_reset is, so its offset ramps
* over the 47 cycles of the record only
.param clear={10 * period + 0.5n}
.param record_start={10 * period + 60n}
.param record_stop={record_start + 47 * period}

* supply with 50 mV at the notch frequency, reference and quiet input
vsupply vdd 0 sin({vdd} 0.05 {ripple_freq} 0 0 0)
vrefp refp_source 0 1.35
vrefn refn_source 0 0.45
rrefp refp_source refp 20
rrefn refn_source refn 20
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 1k
rinn inn_source inn 1k

* clock; both DACs idle; integrator 1 cleared until the record starts, integrator 2 held cleared
vclock clk_source 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclock clk_source clk 50
vopen loop_open 0 {vdd}
vkick kick 0 0
vdecision q 0 0
vdecisionb qb 0 {vdd}
vvalid valid 0 0
vclear1 clear1 0 pwl(0 {vdd} {clear} {vdd} {clear + 1n} 0)
vclear2 clear2 0 {vdd}

xbias vdd 0 refp refn vcm vcmi ib1 ib2 maytap_bias
xclk vdd 0 clk loop_open kick dac_cross q qb valid p1 p1b p2 p2b p1d p1db p2d p2db cclk
+ a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb d2h d2hb d2l d2lb d2z d2zb dk dkb dkz dkzb maytap_clkgen
xint1 vdd 0 vcm vcmi refp refn ib1 inp inn x2p x2n x1p x1n x1p x1n
+ p1 p1b p2 p2b p1d p1db p2d p2db a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb clear1
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ trim_q_0 trim_q_1 trim_q_2 trim_q_3 trim_q_4 maytap_int1
xint2 vdd 0 vcm vcmi refp refn ib2 x1p x1n x2p x2n
+ p1 p1b p2 p2b p1d p1db p2d p2db d2h d2hb d2l d2lb d2z d2zb clear2
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 maytap_int2

* reltol 1e-5 because the tone at the limit is tens of microvolts; trtol 20 moved a mismatch sample's tone by
* 0.1 uV of 179 uV against the default and takes a third of the CPU time
.options reltol=1e-5 klu trtol=20
.save v(x1p) v(x1n)
.tran {period} {record_stop} {record_start} 10n

.control
run
linearize v(x1p) v(x1n)
wrdata integrator.txt v(x1p) - v(x1n)
quit
.endc
