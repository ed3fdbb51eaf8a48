# ============================================================================
# all.tcl  runs every tcltest suite and counts the results
# ============================================================================

package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]

# ---------------------------------------------------------------- misses

# A listed miss is a case known to fail. It is run and reported, and
# does not fail the suite.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $bare -> name reason]} {
            close $channel
            error "tests: $path line $number has no reason: $bare"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# The counts live in their own namespace, since every suite runs at the
# global level and may use any global name.
namespace eval ::tests {
    variable passed {}
    variable failed {}
}
set ::tests::misses [read_misses [file join $here misses]]

# ---------------------------------------------------------------- recording

# Each test's verdict is taken from tcltest's own failure count.
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_counted $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::tests::failed $name
    } else {
        lappend ::tests::passed $name
    }
}

file mkdir [file join $root build tests]
::tcltest::configure -verbose {error} -testdir $here -tmpdir [file join $root build tests]

# ---------------------------------------------------------------- suites

set suites [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set suites [lmap name $argv {file join $here $name.test}]
}
foreach suite $suites {
    if {[catch {uplevel #0 [list source $suite]} message]} {
        puts "tests: [file tail $suite] stopped: $message"
        lappend ::tests::failed [file tail $suite]
    }
}

# ---------------------------------------------------------------- summary

set real    {}
set listed  {}
foreach name $::tests::failed {
    if {[dict exists $::tests::misses $name]} {
        lappend listed $name
    } else {
        lappend real $name
    }
}
foreach name $listed {
    puts "listed miss: $name ([dict get $::tests::misses $name])"
}
foreach name [dict keys $::tests::misses] {
    if {$name in $::tests::passed} {
        puts "listed miss now passes: $name"
    }
}
foreach name $real {
    puts "failed: $name"
}
if {[llength $listed]} {
    puts "[llength $listed] listed misses failed as listed"
}
puts "[llength $::tests::passed] passed, [llength $real] failed"
exit [expr {[llength $real] > 0}]
