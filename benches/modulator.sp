MAYTAP whole modulator, -6 dBFS tone in the coherent bin nearest the notch
.include ../build/design/maytap_params.spice
.include ../spice/maytap.spice
.include ../build/netlist/maytap_int1_wired.spice
.include ../spice/maytap_int2.spice
.include ../build/syn/kit_cells.spice

* control logic in Icarus
.model maytap_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/syn/maytap_ctrl.vvp"]

.param sel=0
.param code=16
.param tone_bin={sel == 0 ? tone_bin0 : sel == 1 ? tone_bin1 : sel == 2 ? tone_bin2 : tone_bin3}
.param period={1 / sample_rate}
.param tone_freq={tone_bin * sample_rate / tone_record}
.param tone_peak={0.5 * full_scale * pow(10, -6 / 20)}
* reset is released a quarter cycle after a clock edge, never on one
.param release={6.25 * period}
.param record_start={32 * period + period / 2}
.param record_stop={record_start + tone_record * period}

* supply, reference and input, each through a source impedance
vsupply vdd 0 {vdd}
vrefp refp_source 0 1.35
vrefn refn_source 0 0.45
rrefp refp_source refp 20
rrefn refn_source refn 20
vinp inp_source 0 sin(0.9 {tone_peak} {tone_freq} 0 0 0)
vinn inn_source 0 sin(0.9 {-tone_peak} {tone_freq} 0 0 0)
rinp inp_source inp 1k
rinn inn_source inn 1k

* clock and pins
vclock clk_source 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclock clk_source clk 50
vsel0 sel0_source 0 {vdd * (sel - 2 * floor(sel / 2))}
vsel1 sel1_source 0 {vdd * floor(sel / 2)}
vtrim4 trim4_source 0 {vdd * floor(code / 16)}
vtrim3 trim3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rsel0 sel0_source sel_0 100
rsel1 sel1_source sel_1 100
rtrim0 trim0_source trim_0 100
rtrim1 trim1_source trim_1 100
rtrim2 trim2_source trim_2 100
rtrim3 trim3_source trim_3 100
rtrim4 trim4_source trim_4 100
rreset reset_source rst_n 100
rring 0 ringdown 100

xdut vdd 0 inp inn refp refn clk sel_0 sel_1 trim_0 trim_1 trim_2 trim_3 trim_4 ringdown rst_n bs maytap

* bitstream load: one kit flip-flop
xload clk bs 0 0 vdd vdd bs_next sky130_fd_sc_hd__dfxtp_1

* breakpoints across the comparator's decision and the switching after each clock edge
* The StrongARM regenerates in 35 to 50 ps, and a step across the split of its latch can flip the decision.
* A breakpoint every 0.2 ns from 1.6 to 3.2 ns after the clock's falling edge starts holds the step short there
* at every corner, for far less than a tight truncation-error limit over the whole cycle.
* Each clock edge is followed by switching that the truncation-error check lets the solver cross in one step
* of over 1 ns: the start of phase 2 and the DAC switches 5 to 8 ns after the falling edge, and the comparator's
* reset and the start of phase 1 3 to 8 ns after the rising edge. Such a step once set the latched comparator
* and its SR latch to their other states. A breakpoint every 1 ns from 3.2 to 8.2 ns after each edge keeps the
* steps there to about 0.5 ns and makes the first of them a damped backward-Euler step.
.param split={period / 2}
vbreak break 0 pwl(0 0 3.2n 0 4.2n 0 5.2n 0 6.2n 0 7.2n 0 8.2n 0
+ {split + 1.6n} 0 {split + 1.8n} 0 {split + 2.0n} 0 {split + 2.2n} 0 {split + 2.4n} 0 {split + 2.6n} 0
+ {split + 2.8n} 0 {split + 3.0n} 0 {split + 3.2n} 0
+ {split + 4.2n} 0 {split + 5.2n} 0 {split + 6.2n} 0 {split + 7.2n} 0 {split + 8.2n} 0 {period} 0) r=0
rbreak break 0 1meg

* chgtol 1e-13: the only registers that switch here are bs and its load, whose input settles half a cycle
* before the edge, and 1e-16 cost three times the CPU time
* Device bypass took the same 40 decisions at ff_hot and ss_cold as the deck without it, with x2 within 2 mV,
* for a tenth to a fifth less CPU time.
.options klu chgtol=1e-13 bypass=1
.save v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.q) v(xdut.int_reset) v(xdut.xclk.kick_held)
+ v(xdut.xclk.open_held) v(vdd) v(refp_source) v(refn_source) i(vsupply) i(vrefp) i(vrefn)
.tran {period / 4} {record_stop} {record_start} 10n

.control
* set the truncation-error factor here, since any XSPICE device makes ngspice force trtol to 1 without xtrtol
set xtrtol=7
run
rusage time
let first = abs(v(xdut.x1p) - v(xdut.x1n))
let second = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran first_peak max first
meas tran second_peak max second
let node_peak_v = (first_peak + second_peak + abs(first_peak - second_peak)) / 2
print node_peak_v
let drawn = -(v(vdd) * i(vsupply) + v(refp_source) * i(vrefp) + v(refn_source) * i(vrefn))
meas tran drawn_power avg drawn
let analog_power_mw = 1e3 * drawn_power
print analog_power_mw > analog_power.txt

* sample four times a cycle from the clock's falling edge for the post script
linearize v(bs) v(xdut.q) v(xdut.x2p) v(xdut.x2n) v(xdut.int_reset) v(xdut.xclk.kick_held) v(xdut.xclk.open_held)
wrdata record.txt v(bs) v(xdut.q) v(xdut.x2p) - v(xdut.x2n) v(xdut.int_reset) v(xdut.xclk.kick_held) v(xdut.xclk.open_held)
quit
.endc
