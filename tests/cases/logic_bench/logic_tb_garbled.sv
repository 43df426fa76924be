// =============================================================================
// logic_tb_garbled.sv  Stand-in testbench whose figure is not a number
// =============================================================================

module logic_tb;
  initial begin
    $display("failures = two");
    $finish;
  end
endmodule
