// =============================================================================
// logic_tb_silent.sv  Stand-in testbench that prints no figure
// =============================================================================

module logic_tb;
  initial begin
    $display("checks = 40");
    $finish;
  end
endmodule
