// ============================================================================
// seq_expected.svh  Expected sequencer outputs after reset release
// ============================================================================

// Outputs {rdy, en_nic, en_main, en_bias} after the given number of rising
// edges since rst_n was released: two edges for the synchroniser, one to
// leave OFF, then four cycles in each of BIAS, MAIN and NIC.
function automatic logic [3:0] expected(input int edges);
  if (edges < 3)  return 4'b0000;
  if (edges < 7)  return 4'b0001;
  if (edges < 11) return 4'b0011;
  if (edges < 15) return 4'b0111;
  return 4'b1111;
endfunction
