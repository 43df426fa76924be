// =============================================================================
// raglo_model.sv  Real-number model of the RAGLO output frequency
// =============================================================================

`timescale 1ns / 1fs

module raglo_model #(
  // inductor
  parameter real L_TANK     = 1.4e-9,     // differential, H
  parameter real Q_TANK     = 10.0,       // at the oscillation frequency

  // capacitance per side to ground, F
  parameter real C_CORE     = 707e-15,    // core pairs and tail at balance
  parameter real C_LOAD     = 90e-15,     // divider clock input, inductor, wiring
  parameter real C_TANK_0V2 = 271e-15,    // tank at code 0 against vtune
  parameter real C_TANK_0V4 = 349e-15,
  parameter real C_TANK_0V6 = 427e-15,
  parameter real C_TANK_0V8 = 504e-15,
  parameter real C_TANK_1V0 = 582e-15,
  parameter real C_BIT0     = 24e-15,     // band array, added by each bit
  parameter real C_BIT1     = 49e-15,
  parameter real C_BIT2     = 97e-15,
  parameter real C_BIT3     = 190e-15
) (
  input  real        vtune,
  input  logic [3:0] band,
  input  logic       en,
  output real        f_out_mhz,
  output logic       fb_div
);

  localparam real PI = 3.14159265358979;

  real c_tank;
  real c_band;
  real c_side;
  real f_vco;

  // varactor branch, linear between the tuning points
  function automatic real tank_at(input real v);
    real position;
    real fraction;
    int  index;
    real table_ff [0:4];
    table_ff = '{C_TANK_0V2, C_TANK_0V4, C_TANK_0V6, C_TANK_0V8, C_TANK_1V0};
    position = (v - 0.2) / 0.2;
    if (position < 0.0) position = 0.0;
    if (position > 4.0) position = 4.0;
    index = (position >= 4.0) ? 3 : int'($floor(position));
    fraction = position - index;
    return table_ff[index] + fraction * (table_ff[index + 1] - table_ff[index]);
  endfunction

  // resonance of the tank with the inductor's series loss
  always @* begin
    c_tank = tank_at(vtune);
    c_band = band[0] * C_BIT0 + band[1] * C_BIT1 + band[2] * C_BIT2 + band[3] * C_BIT3;
    c_side = C_CORE + C_LOAD + c_tank + c_band;
    f_vco  = 1.0 / (2.0 * PI * $sqrt(L_TANK * c_side / 2.0)) * $sqrt(1.0 - 1.0 / (Q_TANK * Q_TANK));
    f_out_mhz = en ? f_vco / 2.0 / 1.0e6 : 0.0;
  end

  // feedback divider output, f_out / 32
  initial fb_div = 1'b0;

  always begin
    if (f_out_mhz > 0.0) begin
      #(16.0e3 / f_out_mhz) fb_div = ~fb_div;
    end else begin
      fb_div = 1'b0;
      @(f_out_mhz);
    end
  end

endmodule
