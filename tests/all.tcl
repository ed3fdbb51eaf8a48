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
# files found beside them. --tmpdir gives the suites another scratch
# folder than build/tests. Other arguments name suites without .test.
proc read_arguments {arguments} {
    set folder  $::here
    set scratch [file join $::root build tests]
    set names   {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument in {--folder --tmpdir}} {
            if {![llength $arguments]} {
                error "hullpath: option $argument needs a value"
            }
            set arguments [lassign $arguments value]
            if {$argument eq "--folder"} {
                set folder [file normalize $value]
            } else {
                set scratch [file normalize $value]
            }
        } elseif {[string match -* $argument]} {
            error "hullpath: unknown option $argument (known: --folder, --tmpdir)"
        } else {
            lappend names $argument
        }
    }
    list $folder $scratch $names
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

# A suite that stops or leaves files counts once as a failed case under
# its file name.
proc suite_failed {name} {
    if {$name ni $::tests::failed} {
        lappend ::tests::failed $name
    }
}

# ---------------------------------------------------------------- scratch

# paths named per suite
set ::tests::shown 5

# Every path under the scratch folder, each folder with a trailing slash.
# Links are listed and not followed. Paths are joined as strings, since
# file join reads a name that starts with a tilde as a home folder.
proc scratch_paths {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set paths   {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        if {![file readable $current] || ![file executable $current]} {
            error "cannot read folder $current"
        }
        foreach name [glob -nocomplain -tails -directory $current * .*] {
            if {$name in {. ..}} {
                continue
            }
            set path $current/$name
            if {[file type $path] eq "directory"} {
                lappend paths $path/
                lappend pending $path
            } else {
                lappend paths $path
            }
        }
    }
    return $paths
}

# Paths of after that are not in before, relative to the folder. A new
# folder stands for everything in it.
proc scratch_left {folder before after} {
    set old [dict create]
    foreach path $before {
        dict set old $path 1
    }
    set left {}
    set top  ""
    foreach path [lsort [lmap path $after {
        if {[dict exists $old $path]} continue
        set path
    }]] {
        if {$top ne "" && [string equal -length [string length $top] $top $path]} {
            continue
        }
        set top ""
        if {[string index $path end] eq "/"} {
            set top $path
        }
        lappend left [string range $path [string length $folder/] end]
    }
    return $left
}

# One line naming the suite, the count and the first few paths.
proc scratch_line {suite folder left} {
    set count [llength $left]
    set noun  [expr {$count == 1 ? "file" : "files"}]
    set names [join [lrange $left 0 [expr {$::tests::shown - 1}]] ", "]
    if {$count > $::tests::shown} {
        append names " and [expr {$count - $::tests::shown}] more"
    }
    return "hullpath: $suite left $count $noun in $folder: $names"
}

if {[catch {
    lassign [read_arguments $argv] folder scratch names
    set ::tests::misses [read_list [file join $folder misses] misses]
    set ::tests::skips  [read_list [file join $folder skips] skips]

    set suites [lmap name $names {file join $folder $name.test}]
    if {![llength $suites]} {
        set suites [lsort [glob -nocomplain -directory $folder *.test]]
    }
    if {![llength $suites]} {
        error "hullpath: no suites (*.test) in $folder"
    }
    if {[catch {file mkdir $scratch}] || ![file isdirectory $scratch]} {
        error "hullpath: cannot make scratch folder $scratch"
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

::tcltest::configure -verbose {error} -testdir $folder -tmpdir $scratch

# ---------------------------------------------------------------- suites

# Runs one suite at the global level and judges it on the paths it added
# to the scratch folder, so that paths there before it ran are not its
# own. The last file line in the error trace of a suite that stops is
# the suite's own.
proc run_suite {suite scratch} {
    set name   [file tail $suite]
    set judged [expr {![catch {scratch_paths $scratch} before]}]
    if {!$judged} {
        puts "hullpath: cannot list files left by $name: $before"
        suite_failed $name
    }

    if {[catch {uplevel #0 [list source $suite]} message options]} {
        set where $name
        set lines [regexp -all -inline {\(file "[^"]+" line (\d+)\)} [dict get $options -errorinfo]]
        if {[llength $lines]} {
            append where " line [lindex $lines end]"
        }
        puts "hullpath: $where stopped: $message"
        suite_failed $name
    }

    if {!$judged} {
        return
    }
    if {[catch {scratch_paths $scratch} after]} {
        puts "hullpath: cannot list files left by $name: $after"
        suite_failed $name
        return
    }
    set left [scratch_left $scratch $before $after]
    if {[llength $left]} {
        puts [scratch_line $name $scratch $left]
        suite_failed $name
    }
}

# The suites set global names of their own, so the runner's settings are
# kept in its namespace.
set ::tests::folder  $folder
set ::tests::scratch $scratch
set ::tests::suites  $suites
foreach suite $::tests::suites {
    run_suite $suite $::tests::scratch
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
    puts "[llength $unlisted] skipped tests are not listed in [file join $::tests::folder skips]"
}
puts "[llength $::tests::passed] passed, [llength $real] failed, [llength $::tests::skipped] skipped"
exit [expr {[llength $real] > 0 || [llength $unlisted] > 0}]
