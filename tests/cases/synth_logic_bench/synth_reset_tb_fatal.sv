// =============================================================================
// synth_reset_tb_fatal.sv  Stand-in reset test that stops on an error
// =============================================================================

module synth_reset_tb;

  initial begin
    $display("unknown_outputs = 0");
    $fatal(1, "stand-in: stopped");
  end

endmodule
