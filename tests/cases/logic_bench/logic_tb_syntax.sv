// =============================================================================
// logic_tb_syntax.sv  Stand-in testbench that does not compile
// =============================================================================

module logic_tb;
  initial begin
    $display("failures = 0")
  end
endmodule
