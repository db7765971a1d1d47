// maytap_ctrl behind its d_cosim wrapper, every output line in one vector
  maytap_ctrl_cosim dut (
      .clk(clk), .rst_n(rst_n), .sel_0(sel[0]), .sel_1(sel[1]),
      .trim_0(trim[0]), .trim_1(trim[1]), .trim_2(trim[2]), .trim_3(trim[3]), .trim_4(trim[4]),
      .ringdown(ringdown), .v(v),
      .en_a1_0(lines[0]), .en_a1_1(lines[1]), .en_a1_2(lines[2]), .en_a1_3(lines[3]),
      .en_b1_0(lines[4]), .en_b1_1(lines[5]), .en_b1_2(lines[6]), .en_b1_3(lines[7]),
      .en_cb_0(lines[8]), .en_cb_1(lines[9]), .en_cb_2(lines[10]), .en_cb_3(lines[11]),
      .en_cg_0(lines[12]), .en_cg_1(lines[13]), .en_cg_2(lines[14]), .en_cg_3(lines[15]),
      .en_b2_0(lines[16]), .en_b2_1(lines[17]), .en_b2_2(lines[18]), .en_b2_3(lines[19]),
      .dac_cross(lines[20]), .trim_q_0(lines[21]), .trim_q_1(lines[22]), .trim_q_2(lines[23]),
      .trim_q_3(lines[24]), .trim_q_4(lines[25]), .int_reset(lines[26]), .kick(lines[27]),
      .loop_open(lines[28]), .bs(lines[29]));
