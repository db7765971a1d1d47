MAYTAP integrator 1 supply rejection at the notch frequency
.include ../build/design/maytap_params.spice
.include ../build/netlist/maytap_int1_wired.spice
.include ../spice/maytap_int2.spice
.include static_pins.spice

.param sel=0
.param code=16
.param period={1 / sample_rate}
.param notch_cycles={sel == 0 ? 16 : sel == 1 ? 12 : sel == 2 ? 8 : 6}
.param ripple_freq={sample_rate / notch_cycles}
* The record holds whole ripple periods at every angle, the nearest to 32 cycles: 32, 36, 32 and 30.
.param record_cycles={notch_cycles * floor(32 / notch_cycles + 0.5)}
* Integrator 1 is released on the clock edge that opens the record, so its offset ramps over the record only.
* The common-mode levels need 20 cycles from the operating point. After 10, sel 3 sample 2 read 44.6 uV of tone
* with no ripple at all, and after 20 it read 1.3 uV. With the ripple on, the tone still rose after 20 cycles
* (sel 3 sample 2 read 39.3 uV after 20 and 44.1 uV after 26), so the run-in adds one ripple period, which also
* keeps the release at the ripple phase of a 20-cycle lead.
.param lead_cycles={20 + notch_cycles}
.param tight_cycles=4
.param clear={lead_cycles * period + 0.5n}
.param record_start={lead_cycles * period + 60n}
.param record_stop={record_start + (record_cycles - 1) * period}
.csparam loose_stop={(lead_cycles - tight_cycles) * period - 20n}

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

* clock, and the sequencer levels: loop open, no kick, integrator 1 cleared until the record, integrator 2 held
vclock clk_source 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclock clk_source clk 50
vopen open_level 0 {vdd}
vkick kick_level 0 0
vclear1 clear1_level 0 pwl(0 {vdd} {clear} {vdd} {clear + 1n} 0)
vclear2 clear2_level 0 {vdd}

* Every line into the analog cells comes from its own kit buffer on the rippled supply, as in the whole
* circuit. The levels above and in static_pins.spice reach each buffer input through 1 kOhm.
.subckt psr_line level line vdd vss
rinput level input 1k
xbuffer input vss vss vdd vdd line sky130_fd_sc_hd__buf_2
.ends psr_line
xl_open open_level loop_open vdd 0 psr_line
xl_kick kick_level kick vdd 0 psr_line
xl_cross dac_cross cross_line vdd 0 psr_line
xl_clear1 clear1_level clear1 vdd 0 psr_line
xl_clear2 clear2_level clear2 vdd 0 psr_line
xl_a1_0 en_a1_0 a1_0 vdd 0 psr_line
xl_a1_1 en_a1_1 a1_1 vdd 0 psr_line
xl_a1_2 en_a1_2 a1_2 vdd 0 psr_line
xl_a1_3 en_a1_3 a1_3 vdd 0 psr_line
xl_b1_0 en_b1_0 b1_0 vdd 0 psr_line
xl_b1_1 en_b1_1 b1_1 vdd 0 psr_line
xl_b1_2 en_b1_2 b1_2 vdd 0 psr_line
xl_b1_3 en_b1_3 b1_3 vdd 0 psr_line
xl_cb_0 en_cb_0 cb_0 vdd 0 psr_line
xl_cb_1 en_cb_1 cb_1 vdd 0 psr_line
xl_cb_2 en_cb_2 cb_2 vdd 0 psr_line
xl_cb_3 en_cb_3 cb_3 vdd 0 psr_line
xl_cg_0 en_cg_0 cg_0 vdd 0 psr_line
xl_cg_1 en_cg_1 cg_1 vdd 0 psr_line
xl_cg_2 en_cg_2 cg_2 vdd 0 psr_line
xl_cg_3 en_cg_3 cg_3 vdd 0 psr_line
xl_b2_0 en_b2_0 b2_0 vdd 0 psr_line
xl_b2_1 en_b2_1 b2_1 vdd 0 psr_line
xl_b2_2 en_b2_2 b2_2 vdd 0 psr_line
xl_b2_3 en_b2_3 b2_3 vdd 0 psr_line
xl_trim_0 trim_q_0 trim_0 vdd 0 psr_line
xl_trim_1 trim_q_1 trim_1 vdd 0 psr_line
xl_trim_2 trim_q_2 trim_2 vdd 0 psr_line
xl_trim_3 trim_q_3 trim_3 vdd 0 psr_line
xl_trim_4 trim_q_4 trim_4 vdd 0 psr_line

* bias, quantizer and clocks as in the modulator
xbias vdd 0 refp refn vcm vcmi ib1 ib2 maytap_bias
xcomp vdd 0 cclk x2p x2n q qb valid maytap_comp
xclk vdd 0 clk loop_open kick cross_line q qb valid p1 p1b p2 p2b p1d p1db p2d p2db cclk
+ a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb d2h d2hb d2l d2lb d2z d2zb dk dkb dkz dkzb maytap_clkgen

* integrators
xint1 vdd 0 vcm vcmi refp refn ib1 inp inn x2p x2n x1p x1n x1p x1n
+ p1 p1b p2 p2b p1d p1db p2d p2db a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb clear1
+ a1_0 a1_1 a1_2 a1_3 b1_0 b1_1 b1_2 b1_3 cb_0 cb_1 cb_2 cb_3
+ trim_0 trim_1 trim_2 trim_3 trim_4 maytap_int1
xint2 vdd 0 vcm vcmi refp refn ib2 x1p x1n x2p x2n
+ p1 p1b p2 p2b p1d p1db p2d p2db d2h d2hb d2l d2lb d2z d2zb clear2
+ cg_0 cg_1 cg_2 cg_3 b2_0 b2_1 b2_2 b2_3 maytap_int2

* estimated wire loads between cells, as in the modulator
cwp1 p1 0 60f
cwp2 p2 0 60f
cwp1d p1d 0 60f
cwp1db p1db 0 60f
cwp2d p2d 0 60f
cwp2db p2db 0 60f
cwcclk cclk 0 10f
cwq q 0 15f
cwqb qb 0 15f
cwvcm vcm 0 40f
cwvcmi vcmi 0 40f

* At sel 3 the tone at the limit is 39 uV at x1. Against reltol 1e-5, reltol 1e-4 moved sel 3 sample 1's tone from
* 10.21 to 10.51 uV for half the CPU time, and chgtol 1e-13 on top of it moved the tone to 18.5 uV, so chgtol
* stays at its default.
.options reltol=1e-4 klu trtol=20
.save v(x1p) v(x1n)
.tran {period} {record_stop} {record_start} 10n

.control
* Settle the common-mode levels at reltol 1e-3 for a quarter of the CPU time a cycle, then run the last
* tight_cycles of the run-in, the release and the record at the deck's reltol. The error the looser tolerance leaves
* in the levels decays over those cycles. The pause prints the message of the operating point's first Newton
* attempt ("Too many iterations without convergence"), and the run goes on.
option reltol=1e-3
stop when time > $&loose_stop
run
rusage time
delete all
option reltol=1e-4
resume
linearize v(x1p) v(x1n)
wrdata integrator.txt v(x1p) - v(x1n)
rusage time traniter tranpoints
quit
.endc
