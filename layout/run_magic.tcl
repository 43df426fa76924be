# =============================================================================
# run_magic.tcl  Runs divider.tcl in Magic and exits with its status
# =============================================================================

if {[catch {source ../../layout/divider.tcl} problem]} {
    puts "divider.tcl failed: $problem\n$::errorInfo"
    exit 1
}
exit 0
