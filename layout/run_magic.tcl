# =============================================================================
# run_magic.tcl  Runs a cell's layout script and exits with its status
# =============================================================================

# The cell is named by CELL in the environment (make layout sets it).

if {[catch {
    set cell $::env(CELL)
    source [file join [file dirname [info script]] $cell.tcl]
} problem]} {
    puts "layout of [expr {[info exists cell] ? $cell : {an unnamed cell}}] failed: $problem\n$::errorInfo"
    exit 1
}
exit 0
