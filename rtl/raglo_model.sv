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
  // its cases. It is a linear resonance of fixed capacitances.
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

  // Characterisation table from block runs at one corner. Where it is given,
  // the oscillation is solved from the blocks' large-signal admittances.
  parameter        TABLE      = ""
) (
  input  real        vtune,
  input  logic [3:0] band,
  input  logic       en,
  output real        f_out_mhz,
  output logic       fb_div
);

  localparam real PI        = 3.14159265358979;
  localparam int  POINTS    = 5;                 // tuning grid 0.2 to 1.0 V
  localparam real V_LOW     = 0.2;
  localparam real V_STEP    = 0.2;
  localparam int  ROWS      = 64;                // per block curve
  localparam int  TANK_ROWS = 16 * POINTS * 8;
  localparam int  ITERATE   = 50;                // bisection steps

  // ---------------------------------------------------------------------------
  // Characterisation
  // ---------------------------------------------------------------------------

  // Curves per side against amplitude (V peak of the fundamental):
  // capacitance (F) and conductance (S). The inductor's is its susceptance
  // and conductance against frequency (Hz). TANK holds the present code and
  // vtune, taken from the tank rows.
  localparam int INDUCTOR = 0;
  localparam int CORE     = 1;
  localparam int LOAD     = 2;
  localparam int TANK     = 3;

  int  size   [0:3];
  real x_at   [0:3][0:ROWS-1];
  real c_at   [0:3][0:ROWS-1];
  real g_at   [0:3][0:ROWS-1];
  real c_wire;

  int  tank_rows;
  int  tank_code  [0:TANK_ROWS-1];
  int  tank_point [0:TANK_ROWS-1];
  real tank_a     [0:TANK_ROWS-1];
  real tank_c     [0:TANK_ROWS-1];
  real tank_g     [0:TANK_ROWS-1];

  bit  ready;

  initial begin
    foreach (size[curve]) size[curve] = 0;
    c_wire    = 0.0;
    tank_rows = 0;
    if (TABLE != "") read_table();
    ready = 1;
  end

  task automatic append(input int curve, input real x, input real c, input real g, input string line);
    if (size[curve] == ROWS) $fatal(1, "raglo_model: more than %0d rows in %s: %s", ROWS, TABLE, line);
    if (size[curve] > 0 && x <= x_at[curve][size[curve] - 1])
      $fatal(1, "raglo_model: rows out of order in %s: %s", TABLE, line);
    x_at[curve][size[curve]] = x;
    c_at[curve][size[curve]] = c;
    g_at[curve][size[curve]] = g;
    size[curve]++;
  endtask

  task automatic read_table();
    int    file;
    int    code;
    int    point;
    real   vtune_at;
    real   x;
    real   c;
    real   g;
    string line;
    file = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "raglo_model: can't open %s", TABLE);
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "tank %d %f %f %f %f", code, vtune_at, x, c, g) == 5) begin
        point = $rtoi((vtune_at - V_LOW) / V_STEP + 0.5);
        if (code < 0 || code > 15 || point < 0 || point >= POINTS
            || vtune_at < V_LOW + point * V_STEP - 1e-3 || vtune_at > V_LOW + point * V_STEP + 1e-3)
          $fatal(1, "raglo_model: point off the grid in %s: %s", TABLE, line);
        if (tank_rows == TANK_ROWS) $fatal(1, "raglo_model: too many tank rows in %s", TABLE);
        tank_code[tank_rows]  = code;
        tank_point[tank_rows] = point;
        tank_a[tank_rows]     = x;
        tank_c[tank_rows]     = c * 1e-15;
        tank_g[tank_rows]     = g * 1e-3;
        tank_rows++;
      end else if ($sscanf(line, "core %f %f %f", x, c, g) == 3) begin
        append(CORE, x, c * 1e-15, g * 1e-3, line);
      end else if ($sscanf(line, "load %f %f %f", x, c, g) == 3) begin
        append(LOAD, x, c * 1e-15, g * 1e-3, line);
      end else if ($sscanf(line, "inductor %f %f %f", x, g, c) == 3) begin
        append(INDUCTOR, x * 1e9, c * 1e-3, g * 1e-3, line);
      end else if ($sscanf(line, "wire %f", c) == 1) begin
        c_wire = c * 1e-15;
      end else begin
        $fatal(1, "raglo_model: unread line in %s: %s", TABLE, line);
      end
    end
    $fclose(file);
    if (size[INDUCTOR] < 2 || size[CORE] < 2 || size[LOAD] < 2 || tank_rows == 0)
      $fatal(1, "raglo_model: %s lacks the inductor, core, load or tank", TABLE);
  endtask

  // ---------------------------------------------------------------------------
  // Interpolation
  // ---------------------------------------------------------------------------

  function automatic real between(input real x, input real x0, input real x1, input real y0, input real y1);
    return y0 + (x - x0) / (x1 - x0) * (y1 - y0);
  endfunction

  // linear in x; a curve is never read beyond its ends
  function automatic real read_curve(input int curve, input real x, input bit conductance);
    int last;
    int index;
    last = size[curve] - 1;
    if (x < x_at[curve][0] - 1e-9 || x > x_at[curve][last] + 1e-9)
      $fatal(1, "raglo_model: %g outside the characterised %g to %g", x, x_at[curve][0], x_at[curve][last]);
    index = 0;
    while (index < last - 1 && x > x_at[curve][index + 1]) index++;
    return conductance ? between(x, x_at[curve][index], x_at[curve][index + 1], g_at[curve][index], g_at[curve][index + 1])
                       : between(x, x_at[curve][index], x_at[curve][index + 1], c_at[curve][index], c_at[curve][index + 1]);
  endfunction

  // The tank of one code and vtune, linear between the nearest tuning
  // points characterised, which must share one amplitude grid.
  task automatic select_tank(input int code, input real v);
    int  below;
    int  above;
    int  index;
    real weight;
    below = -1;
    above = -1;
    for (int row = 0; row < tank_rows; row++) begin
      if (tank_code[row] != code) continue;
      if (V_LOW + tank_point[row] * V_STEP <= v + 1e-6 && tank_point[row] > below) below = tank_point[row];
      if (V_LOW + tank_point[row] * V_STEP >= v - 1e-6 && (above < 0 || tank_point[row] < above))
        above = tank_point[row];
    end
    if (below < 0 && above < 0) $fatal(1, "raglo_model: no tank rows for code %0d", code);
    if (below < 0) below = above;
    if (above < 0) above = below;

    size[TANK] = 0;
    for (int row = 0; row < tank_rows; row++)
      if (tank_code[row] == code && tank_point[row] == below)
        append(TANK, tank_a[row], tank_c[row], tank_g[row], "tank rows");

    weight = (above == below) ? 0.0 : (v - V_LOW - below * V_STEP) / ((above - below) * V_STEP);
    index  = 0;
    for (int row = 0; row < tank_rows; row++)
      if (tank_code[row] == code && tank_point[row] == above) begin
        if (index >= size[TANK] || tank_a[row] != x_at[TANK][index])
          $fatal(1, "raglo_model: code %0d has unequal amplitude grids", code);
        c_at[TANK][index] = c_at[TANK][index] + weight * (tank_c[row] - c_at[TANK][index]);
        g_at[TANK][index] = g_at[TANK][index] + weight * (tank_g[row] - g_at[TANK][index]);
        index++;
      end
    if (index != size[TANK] || size[TANK] < 2)
      $fatal(1, "raglo_model: code %0d has unequal or short amplitude grids", code);
  endtask

  // ---------------------------------------------------------------------------
  // Oscillation
  // ---------------------------------------------------------------------------

  // capacitance and loss per side at amplitude a, with the inductor apart
  function automatic real c_side(input real a);
    return read_curve(CORE, a, 0) + read_curve(TANK, a, 0) + read_curve(LOAD, a, 0) + c_wire;
  endfunction

  function automatic real g_side(input real a);
    return read_curve(CORE, a, 1) + read_curve(TANK, a, 1) + read_curve(LOAD, a, 1);
  endfunction

  // resonance: b_ind(f) + 2 pi f C = 0, where the inductor's susceptance
  // rises through zero above its self-resonance only
  function automatic real resonance(input real c);
    real low;
    real high;
    real f;
    low  = x_at[INDUCTOR][0];
    high = x_at[INDUCTOR][size[INDUCTOR] - 1];
    if (read_curve(INDUCTOR, low, 0) + 2.0 * PI * low * c > 0.0
        || read_curve(INDUCTOR, high, 0) + 2.0 * PI * high * c < 0.0)
      $fatal(1, "raglo_model: %g F per side resonates outside the inductor's table", c);
    repeat (ITERATE) begin
      f = (low + high) / 2.0;
      if (read_curve(INDUCTOR, f, 0) + 2.0 * PI * f * c < 0.0) low = f;
      else high = f;
    end
    return (low + high) / 2.0;
  endfunction

  // net conductance per side at amplitude a, at that amplitude's resonance
  function automatic real g_net(input real a);
    return g_side(a) + read_curve(INDUCTOR, resonance(c_side(a)), 1);
  endfunction

  // energy balance: the core's negative conductance meets every loss
  function automatic real balance();
    real low;
    real high;
    real a;
    low  = 0.0;
    high = 1.0e9;
    foreach (size[curve])
      if (curve != INDUCTOR) begin
        if (x_at[curve][0] > low) low = x_at[curve][0];
        if (x_at[curve][size[curve] - 1] < high) high = x_at[curve][size[curve] - 1];
      end
    if (g_net(low) >= 0.0) $fatal(1, "raglo_model: no growth at %g V, the smallest amplitude characterised", low);
    if (g_net(high) <= 0.0) $fatal(1, "raglo_model: still growing at %g V, the largest amplitude characterised", high);
    repeat (ITERATE) begin
      a = (low + high) / 2.0;
      if (g_net(a) < 0.0) low = a;
      else high = a;
    end
    return (low + high) / 2.0;
  endfunction

  // linear resonance of the sample part, with the inductor's series loss
  function automatic real sample_resonance(input int code, input real v);
    real grid [0:POINTS-1];
    real position;
    int  index;
    real c;
    grid = '{C_TANK_0V2, C_TANK_0V4, C_TANK_0V6, C_TANK_0V8, C_TANK_1V0};
    position = (v - V_LOW) / V_STEP;
    if (position < 0.0) position = 0.0;
    if (position > POINTS - 1) position = POINTS - 1;
    index = (position >= POINTS - 1) ? POINTS - 2 : $rtoi(position);
    c = C_CORE + C_LOAD + grid[index] + (position - index) * (grid[index + 1] - grid[index])
      + code[0] * C_BIT0 + code[1] * C_BIT1 + code[2] * C_BIT2 + code[3] * C_BIT3;
    return 1.0 / (2.0 * PI * $sqrt(L_TANK * c / 2.0)) * $sqrt(1.0 - 1.0 / (Q_TANK * Q_TANK));
  endfunction

  real amplitude;        // V peak per side
  real f_vco;

  always @* begin
    if (!ready) begin
      amplitude = 0.0;
      f_vco     = 0.0;
    end else if (TABLE != "") begin
      select_tank(band, vtune);
      amplitude = balance();
      f_vco     = resonance(c_side(amplitude));
    end else begin
      amplitude = 0.0;
      f_vco     = sample_resonance(band, vtune);
    end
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
