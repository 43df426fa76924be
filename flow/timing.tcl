# =============================================================================
# timing.tcl  Routed timing of the band-select logic at one corner
# =============================================================================

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY FLOW_CORNER FLOW_TIMING} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# -----------------------------------------------------------------------------
# Design at one corner
# -----------------------------------------------------------------------------

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_SPEF)

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

puts "=== corner $::env(FLOW_CORNER) ==="
puts "liberty $::env(FLOW_LIBERTY)"

# The derates are printed as the session holds them, written back out.
set constraints [file join $::env(FLOW_TIMING) $::env(FLOW_CORNER).sdc]
write_sdc $constraints
set channel [open $constraints]
foreach line [split [read $channel] "\n"] {
  if { [string match "set_timing_derate*" $line] } {
    puts "derate $line"
  }
}
close $channel

puts "=== setup ==="
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap}
puts "=== hold ==="
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap}
puts "=== summary ==="
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "=== checks ==="
check_setup -verbose
puts "=== area ==="
report_design_area
puts "=== end ==="
