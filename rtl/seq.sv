// ============================================================================
// seq.sv  Wake and mode sequencer of the line driver
// ============================================================================

`timescale 1ns / 1ps

module seq (
    input  logic clk,
    input  logic rst_n,
    input  logic lp,
    output logic en_bias,
    output logic en_main,
    output logic en_warm,
    output logic en_nic,
    output logic rdy,
    output logic idle
);

  // Each state code is {rdy, en_nic, en_warm, en_main, en_bias, dark}, so
  // every output is the Q of its own state flop. dark only tells DARK from
  // WARM. In MAIN, en_warm holds the wake's mode (low for the low-power mode).
  localparam logic [5:0] OFF     = 6'b00000_0;
  localparam logic [5:0] BIAS    = 6'b00001_0;
  localparam logic [5:0] MAIN    = 6'b00111_0;
  localparam logic [5:0] MAIN_LP = 6'b00011_0;
  localparam logic [5:0] NIC     = 6'b01111_0;
  localparam logic [5:0] RUN     = 6'b11111_0;
  localparam logic [5:0] DARK    = 6'b10111_1;
  localparam logic [5:0] RUN_LP  = 6'b10011_0;
  localparam logic [5:0] WARM    = 6'b10111_0;

  localparam logic [1:0] LAST_CYCLE = 2'd3;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Mode synchroniser
  // ---------------------------------------------------------------------------
  logic [1:0] lp_sync;
  logic       lp_synced;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) lp_sync <= 2'b00;
    else          lp_sync <= {lp_sync[0], lp};
  end

  assign lp_synced = lp_sync[1];

  // ---------------------------------------------------------------------------
  // State, step counter and idle flag
  // ---------------------------------------------------------------------------
  // The clock gate opens asynchronously on a change of LP but closes only on
  // idle. While idle is set, every state and counter flop holds, so an edge
  // that LP alone has let through can move nothing but the synchroniser and
  // idle itself, and a runt edge there cannot split the state code. A run
  // state is left only on an edge after idle has cleared.
  logic [5:0] state, state_next;
  logic [1:0] count, count_next;
  logic       idle_next;

  always_comb begin
    state_next = state;
    count_next = count + 2'd1;

    case (state)
      BIAS:
        if (count == LAST_CYCLE) state_next = lp_synced ? MAIN_LP : MAIN;
      MAIN:
        if (count == LAST_CYCLE) state_next = NIC;
      MAIN_LP:
        if (count == LAST_CYCLE) state_next = RUN_LP;
      NIC:
        if (count == LAST_CYCLE) state_next = RUN;
      WARM:
        if (count == LAST_CYCLE) state_next = RUN;
      DARK:
        state_next = RUN_LP;
      RUN: begin
        if (lp_synced) state_next = DARK;
        count_next = 2'd0;
      end
      RUN_LP: begin
        if (!lp_synced) state_next = WARM;
        count_next = 2'd0;
      end
      // OFF and every unused code
      default: begin
        state_next = BIAS;
        count_next = 2'd0;
      end
    endcase

    if (state_next != state) count_next = 2'd0;

    if (idle) begin
      state_next = state;
      count_next = count;
    end

    idle_next = (state == RUN && !lp_synced) || (state == RUN_LP && lp_synced);
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      count <= 2'd0;
      idle  <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      idle  <= idle_next;
    end
  end

  assign {rdy, en_nic, en_warm, en_main, en_bias} = state[5:1];

endmodule
