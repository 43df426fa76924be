// =============================================================================
// synth_reset_tb.sv  Stand-in reset test with three unknown bits
// =============================================================================

module synth_reset_tb;

  initial begin
    $display("unknown_outputs = 3");
    $finish;
  end

endmodule
