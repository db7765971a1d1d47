// MAYTAP control logic testbench

`timescale 1ns / 1ps

module maytap_ctrl_tb;

  localparam real PERIOD = 250.0;
  localparam integer RELEASE_EDGES = 3;  // rising edges after the release of rst_n up to the first pin sample
  localparam integer CLEAR_CYCLES = 2;
  localparam integer NOMINAL_TRIM = 16;
  localparam integer RANDOM_CYCLES = 6000;

  `include "maytap_ctrl_expected.svh"

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg [1:0] sel = 2'd0;
  reg [4:0] trim = 5'd16;
  reg ringdown = 1'b0;
  reg v = 1'b0;

  wire [3:0] en_a1, en_b1, en_cb, en_cg, en_b2;
  wire [4:0] trim_q;
  wire dac_cross, int_reset, kick, loop_open, bs;

  maytap_ctrl_cosim dut (
      .clk(clk), .rst_n(rst_n), .sel_0(sel[0]), .sel_1(sel[1]),
      .trim_0(trim[0]), .trim_1(trim[1]), .trim_2(trim[2]), .trim_3(trim[3]), .trim_4(trim[4]),
      .ringdown(ringdown), .v(v),
      .en_a1_0(en_a1[0]), .en_a1_1(en_a1[1]), .en_a1_2(en_a1[2]), .en_a1_3(en_a1[3]),
      .en_b1_0(en_b1[0]), .en_b1_1(en_b1[1]), .en_b1_2(en_b1[2]), .en_b1_3(en_b1[3]),
      .en_cb_0(en_cb[0]), .en_cb_1(en_cb[1]), .en_cb_2(en_cb[2]), .en_cb_3(en_cb[3]),
      .en_cg_0(en_cg[0]), .en_cg_1(en_cg[1]), .en_cg_2(en_cg[2]), .en_cg_3(en_cg[3]),
      .en_b2_0(en_b2[0]), .en_b2_1(en_b2[1]), .en_b2_2(en_b2[2]), .en_b2_3(en_b2[3]),
      .dac_cross(dac_cross), .trim_q_0(trim_q[0]), .trim_q_1(trim_q[1]), .trim_q_2(trim_q[2]),
      .trim_q_3(trim_q[3]), .trim_q_4(trim_q[4]), .int_reset(int_reset), .kick(kick),
      .loop_open(loop_open), .bs(bs));

  // clock
  always #(PERIOD / 2) clk = !clk;

  // reference model
  // Pins are registered on the rising edge and the sequencer's levels change on the falling edge that follows.
  // A sequence starts when the registered ringdown pin rises, or when sel or trim changes while it is high:
  // CLEAR_CYCLES cycles of clear, one of kick, then the loop rings open until ringdown falls.
  integer release_edges = 0;
  integer step = 0;
  reg pins_taken = 1'b0;
  reg [1:0] model_sel = 2'd0;
  reg [4:0] model_trim = 5'd16;
  reg model_ringdown = 1'b0;
  reg model_bs = 1'b0;
  reg model_clear = 1'b1, model_kick = 1'b0, model_open = 1'b0;
  reg model_cross = 1'b0;
  reg started;

  integer failures = 0;
  integer checks = 0;
  integer cycle = 0;
  integer starts = 0, kicks = 0, sel_restarts = 0, trim_restarts = 0, reset_entries = 0;

  initial model_cross = crossed(0);

  always @(negedge rst_n) begin
    release_edges = 0;
    pins_taken = 1'b0;
    model_sel = 2'd0;
    model_trim = NOMINAL_TRIM;
    model_ringdown = 1'b0;
    model_bs = 1'b0;
    model_clear = 1'b1;
    model_kick = 1'b0;
    model_open = 1'b0;
    model_cross = crossed(0);
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      release_edges = release_edges + 1;
      if (release_edges >= RELEASE_EDGES) begin
        started = ringdown && (!model_ringdown || sel != model_sel || trim != model_trim);
        if (started) step = 0;
        else if (step < 1000) step = step + 1;
        pins_taken = 1'b1;
        model_sel = sel;
        model_trim = trim;
        model_ringdown = ringdown;
        model_bs = v;
        if (started) starts = starts + 1;
      end
    end
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      model_clear = !pins_taken || (model_ringdown && step < CLEAR_CYCLES);
      model_kick = pins_taken && model_ringdown && step == CLEAR_CYCLES;
      model_open = pins_taken && model_ringdown;
      model_cross = crossed(model_sel);
    end
  end

  // checks, mid-way through each half cycle

  task automatic mismatch(input [8*12-1:0] name, input [31:0] got, input [31:0] expected, input [8*6-1:0] half);
    failures = failures + 1;
    $display("mismatch: cycle %0d %0s, t = %0.1f ns: %0s is %0b, model %0b", cycle, half, $realtime, name, got, expected);
  endtask

  task automatic check_segments(input integer group, input [3:0] enables, input [8*6-1:0] half);
    integer units, segment;
    begin
      units = 0;
      for (segment = 0; segment < 4; segment = segment + 1)
        if (enables[segment] === 1'b1) units = units + segment_units(group, segment);
      if (^enables === 1'bx || !(enables == 4'b0001 || enables == 4'b0011 || enables == 4'b0111 || enables == 4'b1111)
          || units != needed_units(group, model_sel)) begin
        failures = failures + 1;
        $display("mismatch: cycle %0d %0s, t = %0.1f ns: %0s is %b, %0d units at sel %0d, model %0d units as a thermometer code",
                 cycle, half, $realtime, group_name(group), enables, units, model_sel, needed_units(group, model_sel));
      end
    end
  endtask

  function automatic [8*12-1:0] group_name(input integer group);
    case (group)
      0: group_name = "en_a1";
      1: group_name = "en_b1";
      2: group_name = "en_cb";
      3: group_name = "en_cg";
      default: group_name = "en_b2";
    endcase
  endfunction

  task automatic check_outputs(input [8*6-1:0] half);
    begin
      checks = checks + 1;
      check_segments(0, en_a1, half);
      check_segments(1, en_b1, half);
      check_segments(2, en_cb, half);
      check_segments(3, en_cg, half);
      check_segments(4, en_b2, half);
      if (dac_cross !== model_cross) mismatch("dac_cross", dac_cross, model_cross, half);
      if (trim_q !== model_trim) mismatch("trim_q", trim_q, model_trim, half);
      if (int_reset !== model_clear) mismatch("int_reset", int_reset, model_clear, half);
      if (kick !== model_kick) mismatch("kick", kick, model_kick, half);
      if (loop_open !== model_open) mismatch("loop_open", loop_open, model_open, half);
      if (bs !== model_bs) mismatch("bs", bs, model_bs, half);
      if (half == "low" && kick === 1'b1) kicks = kicks + 1;
    end
  endtask

  always @(posedge clk) begin
    cycle = cycle + 1;
    #(0.2 * PERIOD) check_outputs("high");
    #(0.5 * PERIOD) check_outputs("low");
  end

  // decision a few nanoseconds after each falling edge, as the comparator gives it
  integer seed = 1;
  always @(negedge clk) #3 v = $random(seed);

  // stimulus helpers
  // Every pin and reset change lands between 0.25 and 0.65 of a cycle after the rising edge, away from the
  // edge that registers it and from the checks.
  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
  endtask

  task automatic set_pins(input [1:0] new_sel, input [4:0] new_trim, input new_ringdown);
    begin
      @(posedge clk);
      #(0.3 * PERIOD);
      if (new_ringdown && ringdown && new_sel != sel) sel_restarts = sel_restarts + 1;
      if (new_ringdown && ringdown && new_trim != trim) trim_restarts = trim_restarts + 1;
      sel = new_sel;
      trim = new_trim;
      ringdown = new_ringdown;
    end
  endtask

  task automatic reset_for(input integer count);
    begin
      @(posedge clk);
      #(0.4 * PERIOD) rst_n = 1'b0;
      if (ringdown) reset_entries = reset_entries + 1;
      wait_cycles(count);
      #(0.3 * PERIOD) rst_n = 1'b1;
    end
  endtask

  integer index, offset;

  initial begin
    if ($value$plusargs("seed=%d", seed)) ;
    $display("maytap_ctrl_tb: seed %0d, %0d random cycles", seed, RANDOM_CYCLES);

    // reset with the ringdown pin high: the clear holds from the reset on
    ringdown = 1'b1;
    #(5.9 * PERIOD) rst_n = 1'b1;
    reset_entries = 1;
    wait_cycles(12);
    $display("maytap_ctrl_tb: ringdown from reset done at cycle %0d", cycle);

    // step sel through every angle while ringing, then change the trim
    for (index = 1; index < 4; index = index + 1) begin
      set_pins(index, trim, 1'b1);
      wait_cycles(10);
    end
    set_pins(sel, 5'd21, 1'b1);
    wait_cycles(10);
    $display("maytap_ctrl_tb: sel steps and trim change done at cycle %0d", cycle);

    // change sel or trim in each cycle of a sequence that is still running
    for (offset = 0; offset < 5; offset = offset + 1) begin
      set_pins(sel + 2'd1, trim, 1'b1);
      wait_cycles(offset);
      set_pins(sel, trim + 5'd1, 1'b1);
      wait_cycles(8);
    end
    $display("maytap_ctrl_tb: changes inside a sequence done at cycle %0d", cycle);

    // closed loop at every angle and code, then ringdown again, then reset with and without ringdown
    set_pins(2'd0, 5'd0, 1'b0);
    for (index = 0; index < 32; index = index + 1) begin
      set_pins(index % 4, index, 1'b0);
      wait_cycles(2);
    end
    set_pins(sel, trim, 1'b1);
    wait_cycles(8);
    reset_for(3);
    wait_cycles(8);
    set_pins(sel, trim, 1'b0);
    reset_for(2);
    wait_cycles(8);
    $display("maytap_ctrl_tb: closed loop and resets done at cycle %0d", cycle);

    // random pins, ringdown and reset
    for (index = 0; index < RANDOM_CYCLES; index = index + 1) begin
      @(posedge clk);
      offset = $random(seed);
      #((0.25 + 0.4 * (offset[7:0] / 256.0)) * PERIOD);
      offset = $random(seed);
      if (offset[4:0] == 0) begin
        if (ringdown && sel != offset[9:8]) sel_restarts = sel_restarts + 1;
        sel = offset[9:8];
      end
      if (offset[14:10] == 1) begin
        if (ringdown && trim != offset[19:15]) trim_restarts = trim_restarts + 1;
        trim = offset[19:15];
      end
      if (offset[25:20] == 2) ringdown = !ringdown;
      if (offset[31:26] == 3 && rst_n) begin
        rst_n = 1'b0;
        if (ringdown) reset_entries = reset_entries + 1;
      end else if (!rst_n && offset[22:21] == 0) begin
        rst_n = 1'b1;
      end
    end
    wait_cycles(2);

    // a bench that never ran a case proves nothing about it
    $display("maytap_ctrl_tb: %0d sequences, %0d kicks, %0d restarts on sel, %0d on trim, %0d resets with ringdown high",
             starts, kicks, sel_restarts, trim_restarts, reset_entries);
    if (starts == 0 || kicks == 0 || sel_restarts == 0 || trim_restarts == 0 || reset_entries == 0) begin
      failures = failures + 1;
      $display("mismatch: the stimulus left a case of the sequence unexercised");
    end
    $display("maytap_ctrl_tb: %0d failures in %0d checks over %0d cycles", failures, checks, cycle);
    $finish;
  end

endmodule
