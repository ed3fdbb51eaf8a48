# ============================================================================
# fake_sweep.tcl  stands in for the sweep and prints its options
# ============================================================================

# The fake is provided before bin/hullpath is sourced, so the package
# index never loads the real sweep and no simulation starts.
set fake_errors [lindex $argv 0]
set argv0       [lindex $argv 1]
set argv        [lrange $argv 2 end]
set argc        [llength $argv]

namespace eval ::hullpath::sweep {}

proc ::hullpath::sweep::run {options} {
    puts [list sweep $options]
    return $::fake_errors
}

package provide hullpath::sweep 0.1
source $argv0
