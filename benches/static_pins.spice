* MAYTAP static control levels for benches without the logic

.func bit(word, index) {floor(word / pow(2, index)) - 2 * floor(word / pow(2, index + 1))}
.param word_a1={sel == 0 ? enable_ca1_sel0 : sel == 1 ? enable_ca1_sel1 : sel == 2 ? enable_ca1_sel2 : enable_ca1_sel3}
.param word_b1={sel == 0 ? enable_cb1_sel0 : sel == 1 ? enable_cb1_sel1 : sel == 2 ? enable_cb1_sel2 : enable_cb1_sel3}
.param word_cb={sel == 0 ? enable_cb_sel0 : sel == 1 ? enable_cb_sel1 : sel == 2 ? enable_cb_sel2 : enable_cb_sel3}
.param word_cg={sel == 0 ? enable_cg_sel0 : sel == 1 ? enable_cg_sel1 : sel == 2 ? enable_cg_sel2 : enable_cg_sel3}
.param word_b2={sel == 0 ? enable_cb2_sel0 : sel == 1 ? enable_cb2_sel1 : sel == 2 ? enable_cb2_sel2 : enable_cb2_sel3}
.param dac_sign={sel == 0 ? cross_sel0 : sel == 1 ? cross_sel1 : sel == 2 ? cross_sel2 : cross_sel3}

* segment enables
ven_a1_0 en_a1_0 0 {vdd * bit(word_a1, 0)}
ven_a1_1 en_a1_1 0 {vdd * bit(word_a1, 1)}
ven_a1_2 en_a1_2 0 {vdd * bit(word_a1, 2)}
ven_a1_3 en_a1_3 0 {vdd * bit(word_a1, 3)}
ven_b1_0 en_b1_0 0 {vdd * bit(word_b1, 0)}
ven_b1_1 en_b1_1 0 {vdd * bit(word_b1, 1)}
ven_b1_2 en_b1_2 0 {vdd * bit(word_b1, 2)}
ven_b1_3 en_b1_3 0 {vdd * bit(word_b1, 3)}
ven_cb_0 en_cb_0 0 {vdd * bit(word_cb, 0)}
ven_cb_1 en_cb_1 0 {vdd * bit(word_cb, 1)}
ven_cb_2 en_cb_2 0 {vdd * bit(word_cb, 2)}
ven_cb_3 en_cb_3 0 {vdd * bit(word_cb, 3)}
ven_cg_0 en_cg_0 0 {vdd * bit(word_cg, 0)}
ven_cg_1 en_cg_1 0 {vdd * bit(word_cg, 1)}
ven_cg_2 en_cg_2 0 {vdd * bit(word_cg, 2)}
ven_cg_3 en_cg_3 0 {vdd * bit(word_cg, 3)}
ven_b2_0 en_b2_0 0 {vdd * bit(word_b2, 0)}
ven_b2_1 en_b2_1 0 {vdd * bit(word_b2, 1)}
ven_b2_2 en_b2_2 0 {vdd * bit(word_b2, 2)}
ven_b2_3 en_b2_3 0 {vdd * bit(word_b2, 3)}
vcross dac_cross 0 {vdd * dac_sign}

* trim code
vtrim_0 trim_q_0 0 {vdd * bit(code, 0)}
vtrim_1 trim_q_1 0 {vdd * bit(code, 1)}
vtrim_2 trim_q_2 0 {vdd * bit(code, 2)}
vtrim_3 trim_q_3 0 {vdd * bit(code, 3)}
vtrim_4 trim_q_4 0 {vdd * bit(code, 4)}
