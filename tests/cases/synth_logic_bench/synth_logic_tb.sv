// =============================================================================
// synth_logic_tb.sv  Stand-in loop bench with two failures
// =============================================================================

module synth_logic_tb;

  initial begin
    $display("checks = 9");
    $display("failures = 2");
    $finish;
  end

endmodule
