* MAYTAP modulator

.subckt maytap vdd vss inp inn refp refn clk sel_0 sel_1 trim_0 trim_1 trim_2 trim_3 trim_4 ringdown rst_n bs

* bias and common-mode levels
xbias vdd vss refp refn vcm vcmi ib1 ib2 maytap_bias

* integrators
xint1 vdd vss vcm vcmi refp refn ib1 inp inn x2p x2n x1p x1n x1p x1n
+ p1 p1b p2 p2b p1d p1db p2d p2db a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb int_reset
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ trim_q_0 trim_q_1 trim_q_2 trim_q_3 trim_q_4 maytap_int1
xint2 vdd vss vcm vcmi refp refn ib2 x1p x1n x2p x2n
+ p1 p1b p2 p2b p1d p1db p2d p2db d2h d2hb d2l d2lb d2z d2zb int_reset
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 maytap_int2

* quantizer and clocks
xcomp vdd vss cclk x2p x2n q qb valid maytap_comp
xclk vdd vss clk loop_open kick dac_cross q qb valid p1 p1b p2 p2b p1d p1db p2d p2db cclk
+ a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb d2h d2hb d2l d2lb d2z d2zb dk dkb dkz dkzb maytap_clkgen

* control logic, its gate netlist in Icarus behind kit buffers
xctrl vdd vss clk rst_n sel_0 sel_1 trim_0 trim_1 trim_2 trim_3 trim_4 ringdown q
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 dac_cross
+ trim_q_0 trim_q_1 trim_q_2 trim_q_3 trim_q_4 int_reset kick loop_open bs maytap_logic

* estimated wire loads between cells
cwp1 p1 vss 60f
cwp2 p2 vss 60f
cwp1d p1d vss 60f
cwp1db p1db vss 60f
cwp2d p2d vss 60f
cwp2db p2db vss 60f
cwcclk cclk vss 10f
cwq q vss 15f
cwqb qb vss 15f
cwvcm vcm vss 40f
cwvcmi vcmi vss 40f

.ends maytap

* Synthesised control logic run by Icarus through d_cosim. Each deck defines the model maytap_ctrl_cosim,
* because its path to build/syn/maytap_ctrl.vvp depends on where the project sits.
.subckt maytap_logic vdd vss clk rst_n sel_0 sel_1
+ trim_0 trim_1 trim_2 trim_3 trim_4 ringdown q
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 dac_cross trim_q_0 trim_q_1 trim_q_2
+ trim_q_3 trim_q_4 int_reset kick loop_open bs

* read the pins at half the supply
.model pin_read adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n
aread [clk rst_n sel_0 sel_1 trim_0 trim_1 trim_2 trim_3 trim_4 ringdown q]
+ [clk_d rst_n_d sel_0_d sel_1_d trim_0_d trim_1_d trim_2_d trim_3_d trim_4_d ringdown_d q_d] pin_read

* run the gate netlist
alogic [clk_d rst_n_d sel_0_d sel_1_d trim_0_d trim_1_d trim_2_d trim_3_d trim_4_d ringdown_d q_d]
+ [en_a1_0_d en_a1_1_d en_a1_2_d en_a1_3_d en_b1_0_d en_b1_1_d en_b1_2_d en_b1_3_d en_cb_0_d en_cb_1_d en_cb_2_d en_cb_3_d
+ en_cg_0_d en_cg_1_d en_cg_2_d en_cg_3_d en_b2_0_d en_b2_1_d en_b2_2_d en_b2_3_d dac_cross_d trim_q_0_d trim_q_1_d trim_q_2_d
+ trim_q_3_d trim_q_4_d int_reset_d kick_d loop_open_d bs_d] maytap_ctrl_cosim

* drive each line from a kit buffer of its own on the logic's supply
.model line_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.2n t_fall=0.2n
adrive [en_a1_0_d en_a1_1_d en_a1_2_d en_a1_3_d en_b1_0_d en_b1_1_d en_b1_2_d en_b1_3_d en_cb_0_d en_cb_1_d en_cb_2_d en_cb_3_d
+ en_cg_0_d en_cg_1_d en_cg_2_d en_cg_3_d en_b2_0_d en_b2_1_d en_b2_2_d en_b2_3_d dac_cross_d trim_q_0_d trim_q_1_d trim_q_2_d
+ trim_q_3_d trim_q_4_d int_reset_d kick_d loop_open_d bs_d]
+ [en_a1_0_a en_a1_1_a en_a1_2_a en_a1_3_a en_b1_0_a en_b1_1_a en_b1_2_a en_b1_3_a en_cb_0_a en_cb_1_a en_cb_2_a en_cb_3_a
+ en_cg_0_a en_cg_1_a en_cg_2_a en_cg_3_a en_b2_0_a en_b2_1_a en_b2_2_a en_b2_3_a dac_cross_a trim_q_0_a trim_q_1_a trim_q_2_a
+ trim_q_3_a trim_q_4_a int_reset_a kick_a loop_open_a bs_a] line_drive
xbuffer_en_a1_0 en_a1_0_a vss vss vdd vdd en_a1_0 sky130_fd_sc_hd__buf_2
xbuffer_en_a1_1 en_a1_1_a vss vss vdd vdd en_a1_1 sky130_fd_sc_hd__buf_2
xbuffer_en_a1_2 en_a1_2_a vss vss vdd vdd en_a1_2 sky130_fd_sc_hd__buf_2
xbuffer_en_a1_3 en_a1_3_a vss vss vdd vdd en_a1_3 sky130_fd_sc_hd__buf_2
xbuffer_en_b1_0 en_b1_0_a vss vss vdd vdd en_b1_0 sky130_fd_sc_hd__buf_2
xbuffer_en_b1_1 en_b1_1_a vss vss vdd vdd en_b1_1 sky130_fd_sc_hd__buf_2
xbuffer_en_b1_2 en_b1_2_a vss vss vdd vdd en_b1_2 sky130_fd_sc_hd__buf_2
xbuffer_en_b1_3 en_b1_3_a vss vss vdd vdd en_b1_3 sky130_fd_sc_hd__buf_2
xbuffer_en_cb_0 en_cb_0_a vss vss vdd vdd en_cb_0 sky130_fd_sc_hd__buf_2
xbuffer_en_cb_1 en_cb_1_a vss vss vdd vdd en_cb_1 sky130_fd_sc_hd__buf_2
xbuffer_en_cb_2 en_cb_2_a vss vss vdd vdd en_cb_2 sky130_fd_sc_hd__buf_2
xbuffer_en_cb_3 en_cb_3_a vss vss vdd vdd en_cb_3 sky130_fd_sc_hd__buf_2
xbuffer_en_cg_0 en_cg_0_a vss vss vdd vdd en_cg_0 sky130_fd_sc_hd__buf_2
xbuffer_en_cg_1 en_cg_1_a vss vss vdd vdd en_cg_1 sky130_fd_sc_hd__buf_2
xbuffer_en_cg_2 en_cg_2_a vss vss vdd vdd en_cg_2 sky130_fd_sc_hd__buf_2
xbuffer_en_cg_3 en_cg_3_a vss vss vdd vdd en_cg_3 sky130_fd_sc_hd__buf_2
xbuffer_en_b2_0 en_b2_0_a vss vss vdd vdd en_b2_0 sky130_fd_sc_hd__buf_2
xbuffer_en_b2_1 en_b2_1_a vss vss vdd vdd en_b2_1 sky130_fd_sc_hd__buf_2
xbuffer_en_b2_2 en_b2_2_a vss vss vdd vdd en_b2_2 sky130_fd_sc_hd__buf_2
xbuffer_en_b2_3 en_b2_3_a vss vss vdd vdd en_b2_3 sky130_fd_sc_hd__buf_2
xbuffer_dac_cross dac_cross_a vss vss vdd vdd dac_cross sky130_fd_sc_hd__buf_2
xbuffer_trim_q_0 trim_q_0_a vss vss vdd vdd trim_q_0 sky130_fd_sc_hd__buf_2
xbuffer_trim_q_1 trim_q_1_a vss vss vdd vdd trim_q_1 sky130_fd_sc_hd__buf_2
xbuffer_trim_q_2 trim_q_2_a vss vss vdd vdd trim_q_2 sky130_fd_sc_hd__buf_2
xbuffer_trim_q_3 trim_q_3_a vss vss vdd vdd trim_q_3 sky130_fd_sc_hd__buf_2
xbuffer_trim_q_4 trim_q_4_a vss vss vdd vdd trim_q_4 sky130_fd_sc_hd__buf_2
xbuffer_int_reset int_reset_a vss vss vdd vdd int_reset sky130_fd_sc_hd__buf_2
xbuffer_kick kick_a vss vss vdd vdd kick sky130_fd_sc_hd__buf_2
xbuffer_loop_open loop_open_a vss vss vdd vdd loop_open sky130_fd_sc_hd__buf_2
xbuffer_bs bs_a vss vss vdd vdd bs sky130_fd_sc_hd__buf_2
.ends maytap_logic
