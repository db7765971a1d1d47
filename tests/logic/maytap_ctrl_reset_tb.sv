// MAYTAP control logic reset test

`timescale 1ns / 1ps

module maytap_ctrl_reset_tb;

  localparam real PERIOD = 250.0;
  localparam integer LEAD_CYCLES = 3;
  localparam integer RESET_CYCLES = 3;
  localparam integer AFTER_CYCLES = 8;
  localparam integer OUTPUTS = 30;

  reg clk = 1'b0;
  reg rst_n = 1'bx;
  reg [1:0] sel = 2'bxx;
  reg [4:0] trim = 5'bxxxxx;
  reg ringdown = 1'bx;
  reg v = 1'bx;

  wire [OUTPUTS-1:0] lines;

  `include "maytap_ctrl_lines.vh"

  function automatic [8*12-1:0] line_name(input integer index);
    case (index)
      20: line_name = "dac_cross";
      26: line_name = "int_reset";
      27: line_name = "kick";
      28: line_name = "loop_open";
      29: line_name = "bs";
      default: line_name = "";
    endcase
  endfunction

  // clock
  always #(PERIOD / 2) clk = !clk;

  // inputs that change at random every few nanoseconds
  integer seed = 7;
  reg scramble = 1'b0;
  reg scramble_reset = 1'b0;
  reg released = 1'b0;

  always #7.3 if (scramble) begin
    {sel, trim, ringdown, v} = $random(seed);
    if (scramble_reset) rst_n = $random(seed);
  end

  // record each output bit found unknown once reset has taken hold
  reg [OUTPUTS-1:0] unknown = '0;
  reg watching = 1'b0;
  integer bit_index;

  always @(posedge clk) if (watching) begin
    #(0.2 * PERIOD) note_unknown("high");
    #(0.5 * PERIOD) note_unknown("low");
  end

  task automatic note_unknown(input [8*6-1:0] half);
    for (bit_index = 0; bit_index < OUTPUTS; bit_index = bit_index + 1)
      if (lines[bit_index] !== 1'b0 && lines[bit_index] !== 1'b1 && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        if (bit_index < 20)
          $display("unknown: en_%0s[%0d] is %b at %0.1f ns (%0s)", bit_index < 4 ? "a1" : bit_index < 8 ? "b1" :
                   bit_index < 12 ? "cb" : bit_index < 16 ? "cg" : "b2", bit_index % 4, lines[bit_index], $realtime, half);
        else if (bit_index > 20 && bit_index < 26)
          $display("unknown: trim_q[%0d] is %b at %0.1f ns (%0s)", bit_index - 21, lines[bit_index], $realtime, half);
        else
          $display("unknown: %0s is %b at %0.1f ns (%0s)", line_name(bit_index), lines[bit_index], $realtime, half);
      end
  endtask

  // one reset with the given inputs before and during it, then known inputs
  task automatic reset_case(input random_inputs, input [8*80-1:0] name);
    begin
      $display("maytap_ctrl_reset_tb: %0s", name);
      released = 1'b0;
      scramble = random_inputs;
      scramble_reset = random_inputs;
      if (!random_inputs) {rst_n, sel, trim, ringdown, v} = 'x;
      repeat (LEAD_CYCLES) @(posedge clk);
      #(0.3 * PERIOD);
      scramble_reset = 1'b0;
      rst_n = 1'b0;
      @(posedge clk);
      watching = 1'b1;
      repeat (RESET_CYCLES - 1) @(posedge clk);
      #(0.3 * PERIOD);
      scramble = 1'b0;
      {sel, trim, ringdown} = $random(seed);
      v = 1'b0;
      rst_n = 1'b1;
      released = 1'b1;
      repeat (AFTER_CYCLES) @(posedge clk);
      #(0.9 * PERIOD) watching = 1'b0;
    end
  endtask

  always @(negedge clk) if (released) #3 v = $random(seed);

  initial begin
    reset_case(1'b0, "inputs and rst_n unknown before reset, inputs unknown during it");
    reset_case(1'b1, "inputs and rst_n random before reset, inputs random during it");
    $display("maytap_ctrl_reset_tb: %0d outputs unknown after reset", $countones(unknown));
    $finish;
  end

endmodule
