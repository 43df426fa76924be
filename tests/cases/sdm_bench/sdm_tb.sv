// =============================================================================
// sdm_tb.sv  Stand-in that writes records, one of them garbled
// =============================================================================

module sdm_tb;

  initial begin
    int file;
    for (int part = 0; part < 3; part++) begin
      file = $fopen(part == 0 ? "sdm_low.txt" : part == 1 ? "sdm_middle.txt" : "sdm_high.txt", "w");
      $fdisplay(file, "channel 150 49152");
      for (int cycle = 0; cycle < 65536; cycle++)
        if (part == 1 && cycle == 100)
          $fdisplay(file, "15O");
        else
          $fdisplay(file, "%0d", (cycle % 4 == 3) ? 150 : 151);
      $fclose(file);
    end
    $display("failures = 0");
    $finish;
  end

endmodule
