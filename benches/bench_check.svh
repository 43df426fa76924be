// =============================================================================
// bench_check.svh  Pass and failure count of a self-checking testbench
// =============================================================================

// Included inside a testbench module that has a string parameter NAME.

int failures = 0;
int checks   = 0;
bit over     = 1'b0;

task automatic check(input bit ok, input string what);
  checks = checks + 1;
  if (ok) begin
    $display("  ok    %0s: %0s", NAME, what);
  end else begin
    failures = failures + 1;
    $display("  FAIL  %0s: %0s", NAME, what);
  end
endtask
