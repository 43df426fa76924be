// =============================================================================
// mmd_tb.sv  Division ratios of mmd_back behind a model of cells 0 and 1
// =============================================================================

`timescale 1ns / 1fs

// -----------------------------------------------------------------------------
// Stand-ins for the transistor blocks, bench only
// -----------------------------------------------------------------------------

// Cells 0 and 1 as the same 2/3 cells as mmd_back's, each clocked by its own
// input. clk_out is cell 1's output through the CML-to-CMOS converter.
module mmd_front_model #(
  parameter real CELL_NS    = 0.02,
  parameter real CONVERT_NS = 0.05
) (
  input  logic fin,
  input  logic mod_in,
  input  logic p0,
  input  logic p1,
  output logic clk_out
);

  logic high0    = 1'b0;
  logic swallow0 = 1'b0;
  logic mod0     = 1'b0;
  logic high1    = 1'b0;
  logic swallow1 = 1'b0;
  logic mod1     = 1'b0;

  always @(posedge fin) begin
    high0    <= #(CELL_NS) ~high0 & ~swallow0;
    swallow0 <= #(CELL_NS) high0 & mod1 & p0;
    mod0     <= #(CELL_NS) high0 & mod1;
  end

  always @(posedge high0) begin
    high1    <= #(CELL_NS) ~high1 & ~swallow1;
    swallow1 <= #(CELL_NS) high1 & mod_in & p1;
    mod1     <= #(CELL_NS) high1 & mod_in;
  end

  always @(high1) clk_out <= #(CONVERT_NS) high1;

endmodule

// retime flop on clk_out, ahead of the phase detector
module retime_model #(
  parameter real FLOP_NS = 0.03
) (
  input  logic clk_out,
  input  logic div_out,
  output logic fb_div
);

  initial fb_div = 1'b0;

  always @(posedge clk_out) fb_div <= #(FLOP_NS) div_out;

endmodule

// -----------------------------------------------------------------------------
// One divider: front model, mmd_back, retime and a ratio source
// -----------------------------------------------------------------------------

// LATENCY_NS stands for the logic's clock tree and OUTPUT_NS for its output
// flops and wires to the front; the ratio source answers each fb_div edge
// after SOURCE_NS, as raglo_sdm does.
module mmd_rig #(
  parameter        NAME       = "2442",
  parameter real   FIN_MHZ    = 2442.0,
  parameter real   LATENCY_NS = 0.6,
  parameter real   OUTPUT_NS  = 0.4,
  parameter real   SOURCE_NS  = 3.0,
  parameter int    SEED       = 1
);

  logic       fin    = 1'b0;
  logic       rst_n;
  logic       search = 1'b1;
  logic [7:0] ratio  = 8'd150;

  logic clk_front;
  logic clk_logic;
  logic mod_logic;
  logic p0_logic;
  logic p1_logic;
  logic div_logic;
  logic mod_front;
  logic p0_front;
  logic p1_front;
  logic div_front;
  logic fb_div;

  always #(500.0 / FIN_MHZ) fin = ~fin;

  mmd_front_model front (
    .fin     (fin),
    .mod_in  (mod_front),
    .p0      (p0_front),
    .p1      (p1_front),
    .clk_out (clk_front)
  );

  // transport delays, so that no pulse shorter than the delay is lost
  always @(clk_front) clk_logic <= #(LATENCY_NS) clk_front;

  mmd_back dut (
    .clk_out      (clk_logic),
    .rst_n        (rst_n),
    .ratio        (ratio),
    .search       (search),
    .mod_to_front (mod_logic),
    .p0           (p0_logic),
    .p1           (p1_logic),
    .div_out      (div_logic)
  );

  always @(mod_logic) mod_front <= #(OUTPUT_NS) mod_logic;
  always @(p0_logic)  p0_front  <= #(OUTPUT_NS) p0_logic;
  always @(p1_logic)  p1_front  <= #(OUTPUT_NS) p1_logic;
  always @(div_logic) div_front <= #(OUTPUT_NS) div_logic;

  retime_model retime (
    .clk_out (clk_front),
    .div_out (div_front),
    .fb_div  (fb_div)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  `include "bench_check.svh"

  // ---------------------------------------------------------------------------
  // Interval count and ratio source
  // ---------------------------------------------------------------------------

  // Interval j runs from fb_div edge j to edge j + 1. The source drives
  // plan[j] after edge j, and interval j + 1 must hold exactly that many
  // input periods (32 in the search mode).
  localparam int EDGES = 2600;

  longint fin_count  = 0;
  longint last_count = 0;
  int     edge_index = -1;
  int     plan     [0:EDGES-1];
  int     interval [0:EDGES-1];

  always @(posedge fin) fin_count = fin_count + 1;

  always @(posedge fb_div) begin
    if (edge_index >= 0 && edge_index < EDGES)
      interval[edge_index] = int'(fin_count - last_count);
    last_count = fin_count;
    edge_index = edge_index + 1;
    if (edge_index < EDGES)
      ratio <= #(SOURCE_NS) 8'(plan[edge_index]);
  end

  task automatic wait_edge(input int index);
    while (edge_index < index)
      @(posedge fb_div);
  endtask

  // intervals first to last - 1, against 32 or the plan
  task automatic judge(input int first, input int last, input bit divide_32, input string label);
    int wrong;
    int expected;
    int shown;
    wrong = 0;
    shown = 0;
    for (int j = first; j < last; j++) begin
      expected = divide_32 ? 32 : plan[j - 1];
      if (interval[j] != expected) begin
        wrong = wrong + 1;
        if (shown < 5)
          $display("        %0s: interval %0d holds %0d input periods, expected %0d", NAME, j, interval[j], expected);
        shown = shown + 1;
      end
    end
    check(wrong == 0, $sformatf("%0s, %0d intervals exact (%0d wrong)", label, last - first, wrong));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // edges at which each part starts
  localparam int NORMAL = 40;
  localparam int SWEEP  = NORMAL + 4;
  localparam int ANY    = SWEEP + 128 * 3;
  localparam int NEAR   = ANY + 1000;
  localparam int BACK   = NEAR + 1000;

  initial begin
    int seed;
    seed = SEED;

    for (int j = 0; j < EDGES; j++)
      plan[j] = 150;
    for (int value = 128; value < 256; value++)
      for (int repeat_index = 0; repeat_index < 3; repeat_index++)
        plan[SWEEP - 1 + (value - 128) * 3 + repeat_index] = value;
    for (int j = ANY - 1; j < NEAR - 1; j++)
      plan[j] = 128 + $urandom(seed) % 128;
    for (int j = NEAR - 1; j < BACK - 1; j++)
      plan[j] = 147 + $urandom(seed) % 13;
    // driven here, so that the reset sees a falling edge at time zero
    rst_n = 1'b0;
    repeat (20) @(posedge fin);
    rst_n = 1'b1;

    // divide by 32 from reset
    wait_edge(NORMAL);
    judge(4, NORMAL, 1'b1, "search mode from reset, 32");

    // The mode changes on a load point in the interval after it reaches the
    // logic, so the first four intervals are not judged.
    search = 1'b0;
    wait_edge(BACK);
    report_first(NORMAL, SWEEP);
    judge(SWEEP, ANY, 1'b0, "every ratio 128 to 255, three intervals each");
    judge(ANY, NEAR, 1'b0, "a random ratio 128 to 255 every interval");
    judge(NEAR, BACK, 1'b0, "a random ratio 147 to 159 every interval");

    search = 1'b1;
    wait_edge(BACK + 24);
    report_first(BACK, BACK + 4);
    judge(BACK + 4, BACK + 24, 1'b1, "search mode again, 32");

    over = 1'b1;
  end

  task automatic report_first(input int first, input int last);
    string line;
    line = "";
    for (int j = first; j < last; j++)
      line = {line, $sformatf(" %0d", interval[j])};
    $display("        %0s: intervals %0d to %0d, not judged:%0s", NAME, first, last - 1, line);
  endtask

endmodule

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

module mmd_tb;

  mmd_rig #(.NAME("2442 MHz"), .FIN_MHZ(2442.0), .SEED(1)) nominal ();
  mmd_rig #(.NAME("3000 MHz"), .FIN_MHZ(3000.0), .SEED(2)) fastest ();

  localparam real TIMEOUT_NS = 1.0e6;

  initial begin : summary
    int unfinished;

    fork
      wait (nominal.over && fastest.over);
      #(TIMEOUT_NS);
    join_any
    disable fork;

    unfinished = !nominal.over + !fastest.over;
    if (unfinished != 0)
      $display("  FAIL  %0d cases did not end within %0.0f ns", unfinished, TIMEOUT_NS);

    $display("checks = %0d", nominal.checks + fastest.checks);
    $display("failures = %0d", nominal.failures + fastest.failures + unfinished);
    $finish;
  end

endmodule
