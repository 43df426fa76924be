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
  real   vtune_at;
  real   core_ff;
  real   tank_ff;
  string line;

  initial begin
    en = 1'b1;
    file = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "model_tb: can't open %s", TABLE);
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "point %d %f %f %f", code, vtune_at, core_ff, tank_ff) != 4) continue;
      band  = code;
      vtune = vtune_at;
      #1;
      $display("model_code%0d_v%0d_mhz = %.3f", code, $rtoi(vtune_at * 10 + 0.5), f_out_mhz);
    end
    $fclose(file);
    $finish;
  end

endmodule
