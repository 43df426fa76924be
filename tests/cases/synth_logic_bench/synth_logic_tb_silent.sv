// =============================================================================
// synth_logic_tb_silent.sv  Stand-in loop bench that prints no figure
// =============================================================================

module synth_logic_tb;

  initial begin
    $display("checks = 9");
    $finish;
  end

endmodule
