# ============================================================================
# build.tcl  runs one cell script in Magic, failing on any error
# ============================================================================

# Magic reports a Tcl error in a script given on its command line and
# then exits with status 0, so the cell script is sourced under catch.
if {![info exists ::env(CELL_SCRIPT)]} {
    puts stderr "layout: CELL_SCRIPT is not set"
    exit 2
}
# Magic locks every file it opens, and a second Magic that loads a locked
# subcell opens it read-only and then refuses to place it. Each cell file
# is written by one script only, so the scripts run without locks.
locking disable

if {[catch {source $::env(CELL_SCRIPT)} message]} {
    puts stderr "layout: $::env(CELL_SCRIPT): $message"
    exit 2
}
puts stderr "layout: $::env(CELL_SCRIPT) ended without an exit status"
exit 2
