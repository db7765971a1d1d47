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

* control logic, synthesised to kit cells
xctrl vdd vss clk rst_n sel_0 sel_1 trim_0 trim_1 trim_2 trim_3 trim_4 ringdown q
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 dac_cross
+ trim_q_0 trim_q_1 trim_q_2 trim_q_3 trim_q_4 int_reset kick loop_open bs maytap_ctrl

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
