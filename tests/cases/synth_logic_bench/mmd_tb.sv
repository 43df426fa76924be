// =============================================================================
// mmd_tb.sv  Stand-in divider bench with one failure
// =============================================================================

module mmd_tb;

  initial begin
    $display("  FAIL  stand-in: one interval wrong");
    $display("failures = 1");
    $finish;
  end

endmodule
