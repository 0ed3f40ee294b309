// ============================================================================
// seq.sv  Wake sequencer of the line driver
// ============================================================================

`timescale 1ns / 1ps

module seq (
    input  logic clk,
    input  logic rst_n,
    output logic en_bias,
    output logic en_main,
    output logic en_nic,
    output logic rdy
);

  // Each state code is the thermometer of {rdy, en_nic, en_main, en_bias},
  // so every output is the Q of its own state flop.
  localparam logic [3:0] OFF  = 4'b0000;
  localparam logic [3:0] BIAS = 4'b0001;
  localparam logic [3:0] MAIN = 4'b0011;
  localparam logic [3:0] NIC  = 4'b0111;
  localparam logic [3:0] RUN  = 4'b1111;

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
  // State and step counter
  // ---------------------------------------------------------------------------
  logic [3:0] state, state_next;
  logic [1:0] count, count_next;

  always_comb begin
    state_next = state;
    count_next = count + 2'd1;

    case (state)
      BIAS:    if (count == LAST_CYCLE) state_next = MAIN;
      MAIN:    if (count == LAST_CYCLE) state_next = NIC;
      NIC:     if (count == LAST_CYCLE) state_next = RUN;
      RUN: begin
        count_next = 2'd0;
      end
      // OFF and every unused code
      default: begin
        state_next = BIAS;
        count_next = 2'd0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      count <= 2'd0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  assign {rdy, en_nic, en_main, en_bias} = state;

endmodule
