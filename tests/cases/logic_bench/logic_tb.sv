// =============================================================================
// logic_tb.sv  Stand-in testbench with a known failure count
// =============================================================================

module logic_tb;
  initial begin
    $display("checks = 40");
    $display("  FAIL  stand-in: a failed check");
    $display("failures = 2");
    $finish;
  end
endmodule
