# ============================================================================
# fake_pick.tcl  stands in for the pick and predict, printing their inputs
# ============================================================================

# The fake is provided before bin/hullpath is sourced, so the package
# index never loads the real pick and no simulation starts. The design
# reader stays the real one.
set argv0 [lindex $argv 0]
set argv  [lrange $argv 1 end]
set argc  [llength $argv]

lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname \
    [file normalize [info script]]]]]] tcl]
package require hullpath::design

namespace eval ::hullpath::pick {}

proc ::hullpath::pick::run {options} {
    puts [list pick [dict remove $options kit] [dict get $options kit name]]
}

proc ::hullpath::pick::predict {kit design process vdd temp folder} {
    puts [list predict [dict get $design n] [dict get $design k] $process $vdd $temp \
        [file tail $folder]]
    dict create delay_ns 0.98765 rise_ps 136.25 energy_pj 0.99444
}

package provide hullpath::pick 0.1
source $argv0
