// MAYTAP control logic

module maytap_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] sel,
    input  logic [4:0] trim,
    input  logic       ringdown,
    input  logic       v,
    output logic [3:0] en_a1,
    output logic [3:0] en_b1,
    output logic [3:0] en_cb,
    output logic [3:0] en_cg,
    output logic [3:0] en_b2,
    output logic       dac_cross,
    output logic [4:0] trim_q,
    output logic       int_reset,
    output logic       kick,
    output logic       loop_open,
    output logic       bs
);

  `include "maytap_enables.svh"

  typedef enum logic [1:0] {
    CLOSED  = 2'd0,
    CLEAR   = 2'd1,
    KICKING = 2'd2,
    RINGING = 2'd3
  } state_t;

  logic [1:0] reset_sync;
  logic       resume_n, resume_rise_n;
  logic [1:0] sel_q;
  logic       ringdown_q;
  logic       pins_valid, settings_changed;
  logic       clear_count;
  state_t     state;
  logic [3:0] a1_segments, b1_segments, b_segments, g_segments, b2_segments;
  logic [4:0] trim_reg;
  logic       reset_reg, kick_reg, open_reg, cross_reg, decision_reg;

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign resume_n = reset_sync[1];

  // release the rising-edge registers on the falling edge
  // Released by resume_n, they would leave reset one clock-to-output delay after the edge that clocks them,
  // inside the kit flip-flop's removal time (0.3 to 0.9 ns), so the transistors could leave reset one edge
  // earlier than the RTL. Each group now leaves reset half a cycle before its own edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) resume_rise_n <= 1'b0;
    else resume_rise_n <= resume_n;
  end

  // register the pins; only flip-flops see them
  always_ff @(posedge clk or negedge resume_rise_n) begin
    if (!resume_rise_n) begin
      pins_valid       <= 1'b0;
      sel_q            <= 2'd0;
      trim_reg         <= 5'd16;
      ringdown_q       <= 1'b0;
      settings_changed <= 1'b0;
    end else begin
      pins_valid       <= 1'b1;
      sel_q            <= sel;
      trim_reg         <= trim;
      ringdown_q       <= ringdown;
      settings_changed <= (sel != sel_q) || (trim != trim_reg);
    end
  end

  // ringdown sequencer: clear two cycles, kick one, then ring with the loop open
  always_ff @(posedge clk or negedge resume_rise_n) begin
    if (!resume_rise_n) begin
      state       <= CLOSED;
      clear_count <= 1'b0;
    end else if (!ringdown_q) begin
      state       <= CLOSED;
      clear_count <= 1'b0;
    end else if (state == CLOSED || settings_changed) begin
      state       <= CLEAR;
      clear_count <= 1'b0;
    end else begin
      case (state)
        CLEAR: begin
          clear_count <= 1'b1;
          if (clear_count) state <= KICKING;
        end
        KICKING: state <= RINGING;
        default: state <= state;
      endcase
    end
  end

  // decode the sequencer outputs into registers on the falling edge, half a cycle after the state they
  // decode: their inputs have settled, and kick, loop_open and dac_cross stay steady across the rising
  // edge, where the clock generator's window latches take them (a kick launched on the rising edge raced
  // the window that opens on that same edge)
  // The clear holds until the pin registers have taken their first values, because these registers leave reset
  // half a cycle earlier and would otherwise decode the ringdown pin's reset value for one cycle.
  always_ff @(negedge clk or negedge resume_n) begin
    if (!resume_n) begin
      reset_reg <= 1'b1;
      kick_reg  <= 1'b0;
      open_reg <= 1'b0;
      cross_reg <= CROSS_BY_SEL[0];
    end else begin
      reset_reg <= !pins_valid
                   || (ringdown_q && (state == CLOSED || settings_changed || (state == CLEAR && !clear_count)));
      kick_reg  <= ringdown_q && !settings_changed && state == CLEAR && clear_count;
      open_reg <= ringdown_q;
      cross_reg <= CROSS_BY_SEL[sel_q];
    end
  end

  // register the decision
  always_ff @(posedge clk or negedge resume_rise_n) begin
    if (!resume_rise_n) decision_reg <= 1'b0;
    else decision_reg <= v;
  end

  // decode the angle into segment enables, straight from flip-flops
  // The enables must settle within the 3 ns gap before phase 1 switches turn on; decoded after the angle's
  // register they took up to 3.1 ns at the slow library corner.
  function automatic logic [19:0] segments(input logic [1:0] angle);
    case (angle)
      2'd0: segments = {EN_CA1_SEL0, EN_CB1_SEL0, EN_CB_SEL0, EN_CG_SEL0, EN_CB2_SEL0};
      2'd1: segments = {EN_CA1_SEL1, EN_CB1_SEL1, EN_CB_SEL1, EN_CG_SEL1, EN_CB2_SEL1};
      2'd2: segments = {EN_CA1_SEL2, EN_CB1_SEL2, EN_CB_SEL2, EN_CG_SEL2, EN_CB2_SEL2};
      default: segments = {EN_CA1_SEL3, EN_CB1_SEL3, EN_CB_SEL3, EN_CG_SEL3, EN_CB2_SEL3};
    endcase
  endfunction

  always_ff @(posedge clk or negedge resume_rise_n) begin
    if (!resume_rise_n) {a1_segments, b1_segments, b_segments, g_segments, b2_segments} <= segments(2'd0);
    else {a1_segments, b1_segments, b_segments, g_segments, b2_segments} <= segments(sel);
  end

  assign {en_a1, en_b1, en_cb, en_cg, en_b2} = {a1_segments, b1_segments, b_segments, g_segments, b2_segments};
  assign {dac_cross, trim_q, int_reset, kick, loop_open, bs} = {cross_reg, trim_reg, reset_reg, kick_reg, open_reg,
                                                                decision_reg};

endmodule
