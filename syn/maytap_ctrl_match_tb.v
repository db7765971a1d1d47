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

  `include "maytap_ctrl_lines.vh"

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
