// MAYTAP control logic, RTL against gate netlist

`timescale 1ns / 1ps

module maytap_ctrl_match_tb;

  localparam real PERIOD = 250.0;
  localparam integer RELEASE_CYCLES = 6;
  localparam integer CYCLES = 160;

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg [1:0] sel = 2'd0;
  reg [4:0] trim = 5'd16;
  reg ringdown = 1'b1;
  reg v = 1'b0;
  reg [31:0] noise = 32'h1234_5678;
  integer span = 30;
  integer cycle;
  real release_ns;

  wire [29:0] lines;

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

  // clock as the benches drive it, crossing mid-rail 0.5 ns into each period
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // release reset a quarter cycle after an edge, as the benches do
  initial begin
    if ($value$plusargs("span=%d", span)) ;
    if (!$value$plusargs("release=%f", release_ns)) release_ns = PERIOD * (RELEASE_CYCLES + 0.25);
    #(release_ns) rst_n = 1'b1;
  end

  // step sel 30 ns after each span's first edge, and the trim once at the end
  initial begin
    #(PERIOD * (RELEASE_CYCLES + 2) + 30.0);
    repeat (3) begin
      #(PERIOD * span) sel = sel + 2'd1;
    end
    #(PERIOD * span) trim = 5'd21;
  end

  // change the decision a few nanoseconds after each falling edge, as the comparator does
  always @(negedge clk) begin
    #3 v = noise[0];
    noise = {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
  end

  // print every line mid-way through each half cycle
  initial begin
    $display("match: span %0d cycles", span);
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      #(PERIOD / 2 - 60.0) $display("%0d high %b", cycle, lines);
      #(PERIOD / 2) $display("%0d low %b", cycle, lines);
      #60.0;
    end
    $finish;
  end

endmodule
