// =============================================================================
// reset_tb.sv  Stand-in reset test with a known unknown count
// =============================================================================

module reset_tb;
  initial begin
    $display("unknown_outputs = 5");
    $finish;
  end
endmodule
