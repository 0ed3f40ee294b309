// ============================================================================
// seq_expected.svh  Expected sequencer outputs after a release or a change
// ============================================================================

// Codes of {rdy, en_nic, en_warm, en_main, en_bias}
localparam logic [4:0] CODE_OFF     = 5'b00000;
localparam logic [4:0] CODE_BIAS    = 5'b00001;
localparam logic [4:0] CODE_MAIN    = 5'b00111;
localparam logic [4:0] CODE_MAIN_LP = 5'b00011;
localparam logic [4:0] CODE_NIC     = 5'b01111;
localparam logic [4:0] CODE_RUN     = 5'b11111;
localparam logic [4:0] CODE_WARM    = 5'b10111;
localparam logic [4:0] CODE_RUN_LP  = 5'b10011;

// DARK and WARM share one output code.
function automatic logic legal(input logic [4:0] code);
  case (code)
    CODE_OFF, CODE_BIAS, CODE_MAIN, CODE_MAIN_LP, CODE_NIC, CODE_RUN, CODE_WARM, CODE_RUN_LP:
      return 1'b1;
    default:
      return 1'b0;
  endcase
endfunction

// Run state of a mode, with idle set
function automatic logic [5:0] settled(input logic mode);
  return mode ? {CODE_RUN_LP, 1'b1} : {CODE_RUN, 1'b1};
endfunction

// Outputs {rdy, en_nic, en_warm, en_main, en_bias, idle} after the given
// number of rising edges since rst_n was released, with LP held at mode:
// two edges for the reset synchroniser, one to leave OFF, four cycles in
// BIAS, four in MAIN, then four in NIC, or none on the way to RUN_LP. idle
// follows one edge after the run state.
function automatic logic [5:0] expected(input int edges, input logic mode);
  if (edges < 3)  return {CODE_OFF, 1'b0};
  if (edges < 7)  return {CODE_BIAS, 1'b0};
  if (mode) begin
    if (edges < 11) return {CODE_MAIN_LP, 1'b0};
    if (edges < 12) return {CODE_RUN_LP, 1'b0};
    return {CODE_RUN_LP, 1'b1};
  end
  if (edges < 11) return {CODE_MAIN, 1'b0};
  if (edges < 15) return {CODE_NIC, 1'b0};
  if (edges < 16) return {CODE_RUN, 1'b0};
  return {CODE_RUN, 1'b1};
endfunction

// Outputs after the given number of rising edges of the free clock since LP
// changed to mode, with the sequencer idle in the other run state before.
// Edge 1 takes LP into the synchroniser, edge 2 through it, edge 3 clears
// idle, and edge 4 leaves the run state: for DARK one cycle, for WARM four.
function automatic logic [5:0] expected_change(input int edges, input logic mode);
  if (edges < 3) return settled(!mode);
  if (edges < 4) return {settled(!mode) & 6'b111110};
  if (mode) begin
    if (edges < 5) return {CODE_WARM, 1'b0};
    if (edges < 6) return {CODE_RUN_LP, 1'b0};
    return settled(1'b1);
  end
  if (edges < 8) return {CODE_WARM, 1'b0};
  if (edges < 9) return {CODE_RUN, 1'b0};
  return settled(1'b0);
endfunction
