// =============================================================================
// raglo_model.sv  Real-number model of the RAGLO output frequency
// =============================================================================

`timescale 1ns / 1fs

module raglo_model #(
  // inductor
  parameter real   L_TANK     = 1.4e-9,     // differential, H
  parameter real   Q_TANK     = 10.0,       // at the oscillation frequency

  // Capacitance per side to ground, F. These defaults are a sample part,
  // about 3% above typical in frequency, on which the logic testbench builds
  // its cases; the model and trim benches give a table from block runs.
  parameter real   C_CORE     = 707e-15,    // core at balance, with the inductor's own
  parameter real   C_LOAD     = 90e-15,     // divider clock input and wiring
  parameter real   C_TANK_0V2 = 271e-15,    // tank at code 0 against vtune
  parameter real   C_TANK_0V4 = 349e-15,
  parameter real   C_TANK_0V6 = 427e-15,
  parameter real   C_TANK_0V8 = 504e-15,
  parameter real   C_TANK_1V0 = 582e-15,
  parameter real   C_BIT0     = 24e-15,     // band array, added by each bit
  parameter real   C_BIT1     = 49e-15,
  parameter real   C_BIT2     = 97e-15,
  parameter real   C_BIT3     = 190e-15,

  // Characterisation table from block simulations at one corner. Where it is
  // given, its inductor Q, load and per-code core and tank capacitances
  // replace the values above.
  parameter        TABLE      = ""
) (
  input  real        vtune,
  input  logic [3:0] band,
  input  logic       en,
  output real        f_out_mhz,
  output logic       fb_div
);

  localparam real PI     = 3.14159265358979;
  localparam int  POINTS = 5;               // tuning grid 0.2 to 1.0 V
  localparam real V_LOW  = 0.2;
  localparam real V_STEP = 0.2;

  real q_tank;
  real c_load;
  real c_core;
  real c_tank;
  real c_side;
  real f_vco;
  bit  ready;

  real core_ff [0:15][0:POINTS-1];
  real tank_ff [0:15][0:POINTS-1];
  bit  present [0:15][0:POINTS-1];

  // ---------------------------------------------------------------------------
  // Table
  // ---------------------------------------------------------------------------

  initial begin
    q_tank = Q_TANK;
    c_load = C_LOAD;
    foreach (present[code, point]) present[code][point] = 0;
    if (TABLE != "") read_table();
    ready = 1;
  end

  task automatic read_table();
    int    file;
    int    code;
    int    point;
    real   value_a;
    real   value_b;
    real   vtune_at;
    string line;
    file = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "raglo_model: can't open %s", TABLE);
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "point %d %f %f %f", code, vtune_at, value_a, value_b) == 4) begin
        point = $rtoi((vtune_at - V_LOW) / V_STEP + 0.5);
        if (code < 0 || code > 15 || point < 0 || point >= POINTS
            || vtune_at < V_LOW + point * V_STEP - 1e-3 || vtune_at > V_LOW + point * V_STEP + 1e-3)
          $fatal(1, "raglo_model: point off the grid in %s: %s", TABLE, line);
        core_ff[code][point] = value_a;
        tank_ff[code][point] = value_b;
        present[code][point] = 1;
      end else if ($sscanf(line, "inductor %f", value_a) == 1) begin
        q_tank = value_a;
      end else if ($sscanf(line, "load %f", value_a) == 1) begin
        c_load = value_a * 1e-15;
      end else begin
        $fatal(1, "raglo_model: unread line in %s: %s", TABLE, line);
      end
    end
    $fclose(file);
  endtask

  // ---------------------------------------------------------------------------
  // Capacitances
  // ---------------------------------------------------------------------------

  // varactor branch, linear between the tuning points
  function automatic real tank_default(input real v);
    real position;
    int  index;
    real grid [0:POINTS-1];
    grid = '{C_TANK_0V2, C_TANK_0V4, C_TANK_0V6, C_TANK_0V8, C_TANK_1V0};
    position = (v - V_LOW) / V_STEP;
    if (position < 0.0) position = 0.0;
    if (position > POINTS - 1) position = POINTS - 1;
    index = (position >= POINTS - 1) ? POINTS - 2 : $rtoi(position);
    return grid[index] + (position - index) * (grid[index + 1] - grid[index]);
  endfunction

  // table entries of one code, linear between the nearest tuning points held
  function automatic real from_table(input int code, input real v, input bit core);
    int  below;
    int  above;
    real v_below;
    real v_above;
    real at_below;
    real at_above;
    below = -1;
    above = -1;
    for (int point = 0; point < POINTS; point++) begin
      if (present[code][point] && V_LOW + point * V_STEP <= v + 1e-6) below = point;
      if (present[code][point] && V_LOW + point * V_STEP >= v - 1e-6 && above < 0) above = point;
    end
    if (below < 0 && above < 0) $fatal(1, "raglo_model: no table entry for code %0d", code);
    if (below < 0) below = above;
    if (above < 0) above = below;
    at_below = core ? core_ff[code][below] : tank_ff[code][below];
    at_above = core ? core_ff[code][above] : tank_ff[code][above];
    if (above == below) return at_below * 1e-15;
    v_below = V_LOW + below * V_STEP;
    v_above = V_LOW + above * V_STEP;
    return (at_below + (v - v_below) / (v_above - v_below) * (at_above - at_below)) * 1e-15;
  endfunction

  // ---------------------------------------------------------------------------
  // Frequency
  // ---------------------------------------------------------------------------

  // resonance of the tank with the inductor's series loss
  always @* begin
    if (!ready) begin
      c_core = 0.0;
      c_tank = 0.0;
    end else if (TABLE != "") begin
      c_core = from_table(band, vtune, 1);
      c_tank = from_table(band, vtune, 0);
    end else begin
      c_core = C_CORE;
      c_tank = tank_default(vtune)
             + band[0] * C_BIT0 + band[1] * C_BIT1 + band[2] * C_BIT2 + band[3] * C_BIT3;
    end
    c_side = c_core + c_load + c_tank;
    f_vco  = 1.0 / (2.0 * PI * $sqrt(L_TANK * c_side / 2.0)) * $sqrt(1.0 - 1.0 / (q_tank * q_tank));
    f_out_mhz = (en && ready) ? f_vco / 2.0 / 1.0e6 : 0.0;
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
