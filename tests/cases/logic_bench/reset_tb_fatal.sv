// =============================================================================
// reset_tb_fatal.sv  Stand-in reset test that stops with an error
// =============================================================================

module reset_tb;
  initial begin
    $display("unknown_outputs = 0");
    $fatal(1, "stand-in run error");
  end
endmodule
