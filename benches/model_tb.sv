// =============================================================================
// model_tb.sv  Model frequency at each point of a characterisation table
// =============================================================================

`timescale 1ns / 1fs

module model_tb;

  parameter TABLE = "model_table.txt";

  real        vtune;
  logic [3:0] band;
  logic       en;
  real        f_out_mhz;
  logic       fb_div;

  raglo_model #(.TABLE(TABLE)) model (
    .vtune(vtune), .band(band), .en(en), .f_out_mhz(f_out_mhz), .fb_div(fb_div)
  );

  int    file;
  int    code;
  int    last_code;
  real   vtune_at;
  real   last_vtune;
  real   amplitude;
  real   c_ff;
  real   g_ms;
  string line;

  // every code and vtune of the tank rows, once
  initial begin
    en         = 1'b1;
    last_code  = -1;
    last_vtune = -1.0;
    file = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "model_tb: can't open %s", TABLE);
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "tank %d %f %f %f %f", code, vtune_at, amplitude, c_ff, g_ms) != 5) continue;
      if (code == last_code && vtune_at == last_vtune) continue;
      last_code  = code;
      last_vtune = vtune_at;
      band  = code;
      vtune = vtune_at;
      #1;
      $display("model_code%0d_v%0d_mhz = %.3f", code, $rtoi(vtune_at * 10 + 0.5), f_out_mhz);
      $display("model_code%0d_v%0d_amplitude_v = %.4f", code, $rtoi(vtune_at * 10 + 0.5), model.amplitude);
    end
    $fclose(file);
    $finish;
  end

endmodule
