# ============================================================================
# all.tcl  runs every tcltest suite and counts the results
# ============================================================================

package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]

# ---------------------------------------------------------------- arguments

# --folder runs the suites of another folder, with the misses and skips
# files found beside them. Other arguments name suites without .test.
proc read_arguments {arguments} {
    set folder $::here
    set names  {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--folder"} {
            if {![llength $arguments]} {
                error "hullpath: option --folder needs a value"
            }
            set arguments [lassign $arguments folder]
            set folder [file normalize $folder]
        } elseif {[string match -* $argument]} {
            error "hullpath: unknown option $argument (known: --folder)"
        } else {
            lappend names $argument
        }
    }
    list $folder $names
}

# ---------------------------------------------------------------- lists

# A listed miss is a case known to fail and a listed skip a case known
# to be skipped. Each is reported and does not fail the run.
proc read_list {path kind} {
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read $kind file $path"
    }
    set list   [dict create]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $bare -> name reason]} {
            close $channel
            error "hullpath: $path line $number has no reason: $bare"
        }
        dict set list $name $reason
    }
    close $channel
    return $list
}

# The counts live in their own namespace, since every suite runs at the
# global level and may use any global name.
namespace eval ::tests {
    variable passed  {}
    variable failed  {}
    variable skipped {}
}

if {[catch {
    lassign [read_arguments $argv] folder names
    set ::tests::misses [read_list [file join $folder misses] misses]
    set ::tests::skips  [read_list [file join $folder skips] skips]

    set suites [lmap name $names {file join $folder $name.test}]
    if {![llength $suites]} {
        set suites [lsort [glob -nocomplain -directory $folder *.test]]
    }
    if {![llength $suites]} {
        error "hullpath: no suites (*.test) in $folder"
    }
} message]} {
    puts stderr $message
    exit 1
}

# ---------------------------------------------------------------- recording

# Each test's verdict is taken from tcltest's own counts. A test that
# moves none of them, such as one nested in another, counts as failed.
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    array set before [array get ::tcltest::numTests]
    uplevel 1 [list ::tcltest::test_counted $name {*}$args]

    set failed  [expr {$::tcltest::numTests(Failed)  > $before(Failed)}]
    set skipped [expr {$::tcltest::numTests(Skipped) > $before(Skipped)}]
    set passed  [expr {$::tcltest::numTests(Passed)  > $before(Passed)}]
    if {$skipped && !$failed} {
        lappend ::tests::skipped $name
    } elseif {$passed && !$failed} {
        lappend ::tests::passed $name
    } else {
        lappend ::tests::failed $name
    }
    return
}

file mkdir [file join $root build tests]
::tcltest::configure -verbose {error} -testdir $folder -tmpdir [file join $root build tests]

# ---------------------------------------------------------------- suites

# A suite that stops is counted as one failed case under its file name.
# The last file line in the error trace is the suite's own.
foreach suite $suites {
    if {[catch {uplevel #0 [list source $suite]} message options]} {
        set where [file tail $suite]
        set lines [regexp -all -inline {\(file "[^"]+" line (\d+)\)} [dict get $options -errorinfo]]
        if {[llength $lines]} {
            append where " line [lindex $lines end]"
        }
        puts "hullpath: $where stopped: $message"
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

set unlisted {}
foreach name $::tests::skipped {
    if {[dict exists $::tests::skips $name]} {
        puts "listed skip: $name ([dict get $::tests::skips $name])"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $::tests::skips] {
    if {$name in $::tests::passed || $name in $::tests::failed} {
        puts "listed skip ran: $name"
    }
}

foreach name $unlisted {
    puts "skipped, not listed: $name"
}
foreach name $real {
    puts "failed: $name"
}
if {[llength $listed]} {
    puts "[llength $listed] listed misses failed as listed"
}
if {[llength $unlisted]} {
    puts "[llength $unlisted] skipped tests are not listed in [file join $folder skips]"
}
puts "[llength $::tests::passed] passed, [llength $real] failed, [llength $::tests::skipped] skipped"
exit [expr {[llength $real] > 0 || [llength $unlisted] > 0}]
