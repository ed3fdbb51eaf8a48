# ============================================================================
# guard.test  whole-or-nothing tables, folder locks and signals
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require json
package require hullpath::report
package require hullpath::kit
package require hullpath::sweep
package require hullpath::guard
package require hullpath::pick

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set guard_root    [file dirname [file dirname [file normalize [info script]]]]
set guard_program [file join $guard_root bin hullpath]
set guard_fake    [file join $guard_root tests cases guard bin]
set guard_limits  [file join $guard_root signoff rowdec6_sky130.limits.toml]
set guard_folder  [file join [temporaryDirectory] guard]
file delete -force $guard_folder
file mkdir $guard_folder

set guard_sweep_tables {candidates.csv candidates.json hull.png hull.dat hull.gp}
set guard_pick_tables  {screens.csv screens.json}

# ---------------------------------------------------------------- helpers

proc guard_path {name} {
    file join $::guard_folder $name
}

proc guard_text {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc guard_put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# Runs a script with the stand-in ngspice first on PATH and the given
# settings in the environment, and puts the environment back afterwards.
# A PATH among the settings replaces the whole search path.
proc guard_with {settings script} {
    set saved [array get ::env]
    set ::env(PATH) $::guard_fake:$::env(PATH)
    array set ::env $settings
    try {
        uplevel 1 $script
    } finally {
        foreach name [array names ::env] {
            if {![dict exists $saved $name]} {
                unset ::env($name)
            }
        }
        array set ::env $saved
    }
}

# Exit status, stdout and stderr of bin/hullpath as a child process.
proc guard_run {settings args} {
    set out [guard_path stdout]
    set err [guard_path stderr]
    set status 0
    guard_with $settings {
        set code [catch {
            exec [info nameofexecutable] $::guard_program {*}$args >$out 2>$err
        } message options]
    }
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $error_code 2]
    }
    list $status [string trimright [guard_text $out] \n] [string trimright [guard_text $err] \n]
}

# A sweep of the four candidates of 256 bits at the kit's three corners.
proc guard_sweep {settings folder args} {
    guard_run $settings sweep --bits 256 --word 32 --kit sky130 --jobs 2 --out $folder {*}$args
}

proc guard_pick {settings folder design args} {
    guard_run $settings pick --bits 256 --word 32 --shape 3,0 --kit sky130 \
        --limits $::guard_limits --design $design --jobs 2 --out $folder {*}$args
}

# Status, line count of stderr and stderr.
proc guard_failure {result} {
    lassign $result status out err
    list $status [llength [split $err \n]] $err
}

# Each named file holds its own name, as a table or plot left by an
# earlier good run would.
proc guard_seed {folder names} {
    foreach name $names {
        guard_put [file join $folder $name] "last good $name\n"
    }
}

proc guard_seeded {folder names} {
    lmap name $names {
        set path [file join $folder $name]
        expr {[file exists $path] && [guard_text $path] eq "last good $name\n"}
    }
}

proc guard_present {folder names} {
    lmap name $names {file exists [file join $folder $name]}
}

# ---------------------------------------------------------------- processes

# Fields of /proc/PID/stat from the state on, or an empty list once the
# process has gone. The command name may hold blanks and brackets, so the
# fields are counted from its last closing bracket.
proc guard_stat {pid} {
    if {[catch {
        set channel [open /proc/$pid/stat r]
        set text [read $channel]
        close $channel
    }]} {
        return {}
    }
    regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]
}

# A zombie has ended and waits only for its new parent to reap it.
proc guard_alive {pid start} {
    set fields [guard_stat $pid]
    expr {[llength $fields] > 19 && [lindex $fields 0] ni {Z X}
        && [lindex $fields 19] eq $start}
}

proc guard_start {pid} {
    lindex [guard_stat $pid] 19
}

# The children of PARENT as process id, start time and name.
proc guard_children {parent} {
    set found {}
    foreach folder [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        set pid    [file tail $folder]
        set fields [guard_stat $pid]
        if {[llength $fields] > 19 && [lindex $fields 1] == $parent} {
            set name ""
            catch {set name [string trim [guard_text [file join $folder comm]]]}
            lappend found [list $pid [lindex $fields 19] $name]
        }
    }
    return $found
}

# The sleeping runs under the tool, once COUNT of them have started.
proc guard_sleepers {tool count} {
    set sleepers {}
    for {set poll 0} {$poll < 500} {incr poll} {
        set sleepers [lsearch -all -inline -index 2 -exact [guard_children $tool] sleep]
        if {[llength $sleepers] >= $count} {
            return $sleepers
        }
        after 10
    }
    error "guard.test: process $tool has [llength $sleepers] sleeping runs after 500 polls, not $count"
}

# The processes of the list, each as id and start time, that are still
# alive after at most 500 polls.
proc guard_left {processes} {
    for {set poll 0} {$poll < 500} {incr poll} {
        set left {}
        foreach process $processes {
            lassign $process pid start
            if {[guard_alive $pid $start]} {
                lappend left [list $pid $start]
            }
        }
        if {![llength $left]} {
            break
        }
        after 10
    }
    return $left
}

# Ends processes that this suite started, each by its id and only while
# that id still names the process of the start time given.
proc guard_end {processes} {
    foreach process $processes {
        lassign $process pid start
        if {[guard_alive $pid $start]} {
            catch {exec kill -KILL $pid}
        }
    }
}

# Ends a sweep of this suite and the runs under it, as far as they are
# still alive. Its children are looked up only while its id is its own.
proc guard_end_sweep {tool start sleepers} {
    set processes $sleepers
    if {[guard_alive $tool $start]} {
        lappend processes {*}[guard_children $tool] [list $tool $start]
    }
    guard_end $processes
}

# A sweep whose runs sleep, as a pipeline of its stdout and stderr.
proc guard_sleeping_sweep {folder} {
    guard_with {HULLPATH_FAKE_SLEEP 60} {
        set pipe [open |[list [info nameofexecutable] $::guard_program sweep --bits 256 \
            --word 32 --kit sky130 --jobs 2 --out $folder 2>@1] r]
    }
    return $pipe
}

# Waits for a pipeline and gives how it ended, as the first word of its
# error code and the signal or status.
proc guard_wait {pipe} {
    fconfigure $pipe -blocking 1
    if {![catch {close $pipe} message options]} {
        return {EXITED 0}
    }
    set code [dict get $options -errorcode]
    list [lindex $code 0] [lindex $code 2]
}

# A sleeping process of this suite, as its pipeline, id and start time.
proc guard_sleeper {} {
    set pipe [open |[list sleep 60] r]
    set pid  [pid $pipe]
    list $pipe $pid [guard_start $pid]
}

proc guard_stop_sleeper {sleeper} {
    lassign $sleeper pipe pid start
    guard_end [list [list $pid $start]]
    catch {close $pipe}
}

# ---------------------------------------------------------------- every run an error

test guard-sweep-all-errors {a sweep whose every run fails keeps the last tables and plot} -body {
    set folder [guard_path all_errors]
    guard_seed $folder $guard_sweep_tables
    set result [guard_failure [guard_sweep {HULLPATH_FAKE_FAIL *} $folder]]
    list {*}$result [guard_seeded $folder $guard_sweep_tables]
} -match glob -result {1 1 {hullpath: all 4 candidates of the sweep have errors, so the tables in */guard/all_errors are kept (first: ngspice failed on */runs/r3_c0_n0_k0_tt/deck.sp: Error: the stand-in fails every run in r3_c0_n0_k0_tt)} {1 1 1 1 1}}

test guard-sweep-some-errors {a sweep with error rows and good rows writes its tables} -body {
    set folder [guard_path some_errors]
    guard_seed $folder $guard_sweep_tables
    lassign [guard_sweep {HULLPATH_FAKE_FAIL *_k2_*} $folder] status out err
    lassign [::hullpath::report::read_csv [file join $folder candidates.csv]] columns rows
    list $status $err [lmap row $rows {dict get $row status}] \
        [guard_seeded $folder $guard_sweep_tables] \
        [expr {[guard_text [file join $folder hull.png]] ne "last good hull.png\n"}]
} -match glob -result {1 {hullpath: 1 error rows in the sweep of 256 bits, see */guard/some_errors} {ok ok ok error} {0 0 0 0 0} 1}

test guard-pick-all-errors {a pick whose every run fails keeps the last tables} -body {
    set folder [guard_path pick_errors]
    guard_seed $folder $guard_pick_tables
    set result [guard_failure [guard_pick {HULLPATH_FAKE_FAIL *} $folder [file join $folder d.tcl]]]
    list {*}$result [guard_seeded $folder $guard_pick_tables] [file exists [file join $folder d.tcl]]
} -match glob -result {1 1 {hullpath: all 4 candidates of shape (3,0) of 256 bits have errors, so the tables in */guard/pick_errors are kept (first: ngspice failed on */runs/r3_c0_n0_k0_slow_cold/deck.sp: Error: the stand-in fails every run in r3_c0_n0_k0_slow_cold)} {1 1} 0}

# ---------------------------------------------------------------- lock

test guard-lock-held {a folder locked by a live process refuses a second sweep} -setup {
    set sleeper [guard_sleeper]
} -body {
    lassign $sleeper pipe pid start
    set folder [guard_path held]
    set lock   [file join $folder hullpath.lock]
    guard_put $lock "$pid $start\n"
    lassign [guard_failure [guard_sweep {} $folder]] status lines err
    list $status $lines [string map [list "process $pid (" "process PID ("] $err] \
        [expr {[guard_text $lock] eq "$pid $start\n"}] \
        [file exists [file join $folder runs]] [file exists [file join $folder candidates.csv]]
} -cleanup {
    guard_stop_sleeper $sleeper
} -match glob -result {1 1 {hullpath: out folder */guard/held is in use by process PID (sleep), whose lock is */guard/held/hullpath.lock} 1 0 0}

test guard-lock-self {a folder locked by this process refuses a sweep} -body {
    set folder [guard_path self]
    set lock   [file join $folder hullpath.lock]
    guard_put $lock "[pid] [guard_start [pid]]\n"
    list {*}[guard_failure [guard_sweep {} $folder]] [file exists [file join $folder runs]]
} -match glob -result [list 1 1 "hullpath: out folder */guard/self is in use by process [pid] (tclsh*), whose lock is */guard/self/hullpath.lock" 0]

test guard-lock-self-pick {a folder locked by this process refuses a pick} -body {
    set folder [guard_path self_pick]
    set lock   [file join $folder hullpath.lock]
    guard_put $lock "[pid] [guard_start [pid]]\n"
    list {*}[guard_failure [guard_pick {} $folder [file join $folder d.tcl]]] \
        [file exists [file join $folder runs]]
} -match glob -result [list 1 1 "hullpath: out folder */guard/self_pick is in use by process [pid] (tclsh*), whose lock is */guard/self_pick/hullpath.lock" 0]

test guard-lock-running {a running sweep holds its folder against a second one} -setup {
    set folder [guard_path running]
    set pipe   [guard_sleeping_sweep $folder]
    set tool   [pid $pipe]
    set start  [guard_start $tool]
    set sleepers {}
} -body {
    set sleepers [guard_sleepers $tool 2]
    lassign [guard_failure [guard_sweep {} $folder]] status lines err
    exec kill -TERM $tool
    list $status $lines [string map [list "process $tool (" "process PID ("] $err] \
        [guard_wait $pipe]
} -cleanup {
    guard_end_sweep $tool $start $sleepers
    catch {close $pipe}
} -match glob -result {1 1 {hullpath: out folder */guard/running is in use by process PID (tclsh*), whose lock is */guard/running/hullpath.lock} {CHILDKILLED SIGTERM}}

test guard-lock-stale {the lock of a process that has gone is taken over and released} -body {
    set sleeper [guard_sleeper]
    lassign $sleeper pipe pid start
    guard_stop_sleeper $sleeper
    set folder [guard_path stale]
    guard_put [file join $folder hullpath.lock] "$pid $start\n"
    lassign [guard_sweep {} $folder] status out err
    list $status $err [file exists [file join $folder candidates.csv]] \
        [file exists [file join $folder hullpath.lock]]
} -result {0 {} 1 0}

test guard-lock-reused {a lock whose process id now names another process is taken over} -body {
    set folder [guard_path reused]
    guard_put [file join $folder hullpath.lock] "[pid] [expr {[guard_start [pid]] - 1}]\n"
    lassign [guard_sweep {} $folder] status out err
    list $status $err [file exists [file join $folder candidates.csv]] \
        [file exists [file join $folder hullpath.lock]]
} -result {0 {} 1 0}

test guard-lock-garbled {a garbled lock refuses the sweep naming the file} -body {
    set folder [guard_path garbled]
    set lock   [file join $folder hullpath.lock]
    guard_put $lock "holder 12x\n"
    list {*}[guard_failure [guard_sweep {} $folder]] [guard_text $lock] \
        [file exists [file join $folder runs]]
} -match glob -result [list 1 1 "hullpath: lock file */guard/garbled/hullpath.lock holds 'holder 12x', not a process id and start time; remove it once no sweep or pick writes to */guard/garbled" "holder 12x\n" 0]

test guard-lock-empty {an empty lock refuses the sweep naming the file} -body {
    set folder [guard_path empty]
    set lock   [file join $folder hullpath.lock]
    guard_put $lock ""
    list {*}[guard_failure [guard_sweep {} $folder]] [file size $lock]
} -match glob -result {1 1 {hullpath: lock file */guard/empty/hullpath.lock holds '', not a process id and start time; remove it once no sweep or pick writes to */guard/empty} 0}

test guard-lock-released-error {a sweep that fails releases its lock} -body {
    set folder [guard_path released_error]
    lassign [guard_sweep {HULLPATH_FAKE_FAIL *} $folder] status
    list $status [file exists [file join $folder runs]] [file exists [file join $folder hullpath.lock]]
} -result {1 1 0}

test guard-lock-released-pick {a pick that ends well releases its lock} -body {
    set folder [guard_path released_pick]
    lassign [guard_pick {} $folder [file join $folder d.tcl]] status out err
    list $status $err [file exists [file join $folder d.tcl]] \
        [file exists [file join $folder hullpath.lock]]
} -result {0 {} 1 0}

test guard-lock-self-inside {a sweep in this process refuses a folder this process holds} -body {
    set folder [guard_path self_inside]
    file mkdir $folder
    set lock [::hullpath::guard::take $folder]
    try {
        guard_with {} {
            set code [catch {::hullpath::sweep::run [dict create kit [::hullpath::kit::load sky130] \
                bits 256 word 32 corners tt jobs 2 out $folder]} message]
        }
    } finally {
        ::hullpath::guard::release $lock
    }
    list $code $message [file exists [file join $folder hullpath.lock]]
} -match glob -result [list 1 "hullpath: out folder */guard/self_inside is in use by process [pid] (tclsh*), whose lock is */guard/self_inside/hullpath.lock" 0]

test guard-lock-predict {a prediction refuses a run folder this process holds} -body {
    set folder [guard_path predict_inside]
    file mkdir $folder
    set design [::hullpath::design::load [file join $guard_root designs rowdec6_sky130.tcl]]
    set lock   [::hullpath::guard::take $folder]
    try {
        guard_with {} {
            set code [catch {::hullpath::pick::predict [::hullpath::kit::load sky130] $design \
                ss 1.6 -40 $folder} message]
        }
    } finally {
        ::hullpath::guard::release $lock
    }
    list $code $message [file exists [file join $folder deck.sp]]
} -match glob -result [list 1 "hullpath: out folder */guard/predict_inside is in use by process [pid] (tclsh*), whose lock is */guard/predict_inside/hullpath.lock" 0]

test guard-lock-predict-released {a prediction releases the lock of its run folder} -body {
    set folder [guard_path predict_released]
    set design [::hullpath::design::load [file join $guard_root designs rowdec6_sky130.tcl]]
    guard_with {} {
        set figures [::hullpath::pick::predict [::hullpath::kit::load sky130] $design \
            ss 1.6 -40 $folder]
    }
    list [dict exists $figures delay_ns] [file exists [file join $folder hullpath.lock]]
} -result {1 0}

# ---------------------------------------------------------------- design lock

test guard-design-lock-held {a design file locked by a live process refuses the pick before any run} -body {
    set folder [guard_path design_held]
    set design [guard_path design_held.tcl]
    set lock   $design.lock
    guard_put $lock "[pid] [guard_start [pid]]\n"
    list {*}[guard_failure [guard_pick {} $folder $design]] \
        [expr {[guard_text $lock] eq "[pid] [guard_start [pid]]\n"}] \
        [file exists $folder] [file exists $design]
} -match glob -result [list 1 1 "hullpath: design file */guard/design_held.tcl is in use by process [pid] (tclsh*), whose lock is */guard/design_held.tcl.lock" 1 0 0]

test guard-design-lock-stale {the design lock of a process that has gone is taken over and released} -body {
    set sleeper [guard_sleeper]
    lassign $sleeper pipe pid start
    guard_stop_sleeper $sleeper
    set folder [guard_path design_stale]
    set design [guard_path design_stale.tcl]
    guard_put $design.lock "$pid $start\n"
    lassign [guard_pick {} $folder $design] status out err
    list $status $err [file exists $design] [file exists $design.lock] \
        [file exists [file join $folder hullpath.lock]]
} -result {0 {} 1 0 0}

test guard-design-lock-released-error {a pick that fails releases its design lock} -body {
    set folder [guard_path design_error]
    set design [guard_path design_error.tcl]
    lassign [guard_pick {HULLPATH_FAKE_FAIL *} $folder $design] status
    list $status [file exists [file join $folder runs]] [file exists $design] \
        [file exists $design.lock]
} -result {1 1 0 0}

# The second pick has an out folder of its own, so that only the design
# lock can stop it.
test guard-design-lock-running {a running pick holds its design file against a second pick} -setup {
    set design [guard_path design_running.tcl]
    guard_with {HULLPATH_FAKE_SLEEP 60} {
        set pipe [open |[list [info nameofexecutable] $::guard_program pick --bits 256 \
            --word 32 --shape 3,0 --kit sky130 --limits $::guard_limits --design $design \
            --jobs 2 --out [guard_path design_running_first] 2>@1] r]
    }
    set tool   [pid $pipe]
    set start  [guard_start $tool]
    set sleepers {}
} -body {
    set sleepers [guard_sleepers $tool 2]
    set second [guard_path design_running_second]
    lassign [guard_failure [guard_pick {} $second $design]] status lines err
    exec kill -TERM $tool
    list $status $lines [string map [list "process $tool (" "process PID ("] $err] \
        [file exists $second] [guard_wait $pipe]
} -cleanup {
    guard_end_sweep $tool $start $sleepers
    catch {close $pipe}
} -match glob -result {1 1 {hullpath: design file */guard/design_running.tcl is in use by process PID (tclsh*), whose lock is */guard/design_running.tcl.lock} 0 {CHILDKILLED SIGTERM}}

test guard-take-file {a file's lock lies beside it and refuses a second holder} -body {
    set design [guard_path take_file.tcl]
    set lock   [::hullpath::guard::take_file $design "design file"]
    try {
        set code [catch {::hullpath::guard::take_file $design "design file"} message]
        set text [guard_text $design.lock]
    } finally {
        ::hullpath::guard::release $lock
    }
    list $code $message [expr {$text eq "[pid] [guard_start [pid]]\n"}] \
        [file exists $design.lock]
} -match glob -result [list 1 "hullpath: design file */guard/take_file.tcl is in use by process [pid] (tclsh*), whose lock is */guard/take_file.tcl.lock" 1 0]

# ---------------------------------------------------------------- process table

# The stand-in process table holds a process whose name has blanks and
# brackets, one whose line is cut short, and a zombie.
proc guard_with_table {folder script} {
    set ::hullpath::guard::process_folder $folder
    try {
        uplevel 1 $script
    } finally {
        set ::hullpath::guard::process_folder /proc
    }
}

set guard_table [file join $guard_root tests cases guard proc]

test guard-process-name {a name with blanks and brackets leaves the fields in place} -body {
    guard_with_table $guard_table {
        ::hullpath::guard::process 101
    }
} -result {state S start 654321 name {a) (b c}}

test guard-process-garbled {a line cut short fails naming the file} -body {
    guard_with_table $guard_table {
        ::hullpath::guard::process 102
    }
} -returnCodes error -match glob -result {hullpath: cannot read the state and start time of process 102 in */guard/proc/102/stat}

test guard-process-gone {a process that is not in the table has gone} -body {
    guard_with_table $guard_table {
        ::hullpath::guard::process 104
    }
} -result {}

test guard-alive {a holder is alive only while running with its own start time} -body {
    guard_with_table $guard_table {
        list [::hullpath::guard::alive [::hullpath::guard::process 101] 654321] \
            [::hullpath::guard::alive [::hullpath::guard::process 101] 654320] \
            [::hullpath::guard::alive [::hullpath::guard::process 101] 654322] \
            [::hullpath::guard::alive [::hullpath::guard::process 103] 777] \
            [::hullpath::guard::alive [::hullpath::guard::process 104] 1]
    }
} -result {1 0 0 0 0}

test guard-take-no-table {a lock cannot be taken without this process in the table} -body {
    set folder [guard_path no_table]
    file mkdir $folder
    guard_with_table $guard_table {
        list [catch {::hullpath::guard::take $folder} message] $message \
            [file exists [file join $folder hullpath.lock]]
    }
} -result [list 1 "hullpath: cannot find this process [pid] to lock [file join $guard_folder no_table]" 0]

test guard-take-release {a lock is written with this process and removed on release} -body {
    set folder [guard_path take_release]
    file mkdir $folder
    set lock [::hullpath::guard::take $folder]
    set text [guard_text [file join $folder hullpath.lock]]
    ::hullpath::guard::release $lock
    list [expr {$text eq "[pid] [guard_start [pid]]\n"}] [file exists [file join $folder hullpath.lock]]
} -result {1 0}

test guard-release-other {a lock that another process has put in place is left on release} -body {
    set folder [guard_path release_other]
    file mkdir $folder
    set lock [::hullpath::guard::take $folder]
    guard_put [file join $folder hullpath.lock] "1 1\n"
    ::hullpath::guard::release $lock
    guard_text [file join $folder hullpath.lock]
} -result "1 1\n"

test guard-check-file-pipe {a design path that is a named pipe is refused} -body {
    set path [guard_path design.pipe]
    exec mkfifo $path
    list [catch {::hullpath::guard::check_file $path "design file"} message] $message
} -result [list 1 "hullpath: cannot write design file [file join $guard_folder design.pipe]: it is a fifo, not a regular file"]

# ---------------------------------------------------------------- signals

# The tool is signalled once two runs sleep under it. The runs must end
# with it, and no table may stand under its own name.
foreach signal {TERM INT} {
    test guard-signal-[string tolower $signal] "SIG$signal ends the sweep and its runs" -setup {
        set folder [guard_path signal_$signal]
        set pipe   [guard_sleeping_sweep $folder]
        set tool   [pid $pipe]
        set start  [guard_start $tool]
        set sleepers {}
        set left     {}
    } -body {
        set sleepers [guard_sleepers $tool 2]
        exec kill -$signal $tool
        set ending [guard_wait $pipe]
        set left   [guard_left $sleepers]
        list $ending [llength $sleepers] $left [guard_present $folder {candidates.csv candidates.json}]
    } -cleanup {
        guard_end_sweep $tool $start $sleepers
        catch {close $pipe}
    } -result [list [list CHILDKILLED SIG$signal] 2 {} {0 0}]
}

test guard-signal-lock {the lock of a signalled sweep is stale, so the next sweep takes it} -body {
    set folder [guard_path signal_TERM]
    set held   [file exists [file join $folder hullpath.lock]]
    lassign [guard_sweep {} $folder] status out err
    list $held $status $err [file exists [file join $folder hullpath.lock]]
} -result {1 0 {} 0}

# ---------------------------------------------------------------- tools

# A folder that holds only the named programs, taken from PATH.
proc guard_bin {name programs} {
    set folder [guard_path $name]
    file delete -force $folder
    file mkdir $folder
    foreach program $programs {
        set found [lindex [auto_execok $program] 0]
        if {$program eq "ngspice"} {
            set found [file join $::guard_fake ngspice]
        }
        file link -symbolic [file join $folder $program] $found
    }
    return $folder
}

test guard-no-setpriv {a sweep without setpriv fails on one line before any deck} -body {
    set folder [guard_path no_setpriv]
    set result [guard_failure [guard_sweep [list PATH [guard_bin bin_ngspice ngspice]] $folder]]
    list {*}$result [file exists [file join $folder runs]]
} -result {1 1 {hullpath: setpriv is not on PATH} 0}

test guard-no-gnuplot {a sweep without gnuplot fails on one line before any deck} -body {
    set folder [guard_path no_gnuplot]
    set result [guard_failure [guard_sweep [list PATH [guard_bin bin_setpriv {ngspice setpriv}]] \
        $folder]]
    list {*}$result [file exists [file join $folder runs]]
} -result {1 1 {hullpath: gnuplot is not on PATH} 0}

test guard-no-gnuplot-no-hull {a sweep that draws no hull needs no gnuplot} -body {
    set folder [guard_path no_gnuplot_tt]
    lassign [guard_sweep [list PATH [guard_bin bin_tt {ngspice setpriv basename awk}]] \
        $folder --corners tt] status out err
    list $status $err [file exists [file join $folder candidates.csv]]
} -result {0 {} 1}

# ---------------------------------------------------------------- paths

test guard-out-under-file {an out folder under a file fails before any deck} -body {
    set file [guard_path out_file]
    guard_put $file "a file\n"
    guard_failure [guard_sweep {} [file join $file out]]
} -match glob -result {1 1 {hullpath: cannot write out folder */guard/out_file/out, since */guard/out_file is not a folder}}

test guard-out-file {an out folder that is a file fails before any deck} -body {
    set file [guard_path out_is_file]
    guard_put $file "a file\n"
    list {*}[guard_failure [guard_sweep {} $file]] [guard_text $file]
} -match glob -result [list 1 1 {hullpath: out folder */guard/out_is_file is a file, not a folder} "a file\n"]

test guard-pick-out-under-file {a pick whose out folder lies under a file fails before any deck} -body {
    set file [guard_path pick_out_file]
    guard_put $file "a file\n"
    guard_failure [guard_pick {} [file join $file out] [guard_path pick_out_file.tcl]]
} -match glob -result {1 1 {hullpath: cannot write out folder */guard/pick_out_file/out, since */guard/pick_out_file is not a folder}}

test guard-design-folder {a design path that is a folder fails before any deck} -body {
    set folder [guard_path design_folder]
    set design [file join $folder design.tcl]
    file mkdir $design
    list {*}[guard_failure [guard_pick {} $folder $design]] [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: cannot write design file */guard/design_folder/design.tcl: it is a folder} 0}

test guard-design-under-file {a design path under a file fails before any deck} -body {
    set folder [guard_path design_file]
    set file   [file join $folder plain]
    guard_put $file "a file\n"
    list {*}[guard_failure [guard_pick {} $folder [file join $file design.tcl]]] \
        [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: cannot write design file */guard/design_file/plain/design.tcl, since */guard/design_file/plain is not a folder} 0}

# ---------------------------------------------------------------- output files

test guard-table-folder {a folder named candidates.csv refuses the sweep before any run} -body {
    set folder [guard_path table_folder]
    file mkdir [file join $folder candidates.csv]
    list {*}[guard_failure [guard_sweep {} $folder]] \
        [file isdirectory [file join $folder candidates.csv]] \
        [file exists [file join $folder runs]] [file exists [file join $folder hullpath.lock]]
} -match glob -result {1 1 {hullpath: cannot write candidate table */guard/table_folder/candidates.csv: it is a folder} 1 0 0}

test guard-table-stale {a candidates.csv left by an earlier sweep is written over} -body {
    set folder [guard_path table_stale]
    guard_seed $folder candidates.csv
    lassign [guard_sweep {} $folder] status out err
    lassign [::hullpath::report::read_csv [file join $folder candidates.csv]] columns rows
    list $status $err [guard_seeded $folder candidates.csv] [llength $rows]
} -result {0 {} 0 4}

test guard-table-partial-folder {a folder under a table's temporary name refuses the sweep before any run} -body {
    set folder [guard_path partial_folder]
    file mkdir [file join $folder candidates.json.partial]
    list {*}[guard_failure [guard_sweep {} $folder]] [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: cannot write candidate table */guard/partial_folder/candidates.json.partial: it is a folder} 0}

test guard-table-partial-stale {a table's temporary file left by a stopped sweep is written over} -body {
    set folder [guard_path partial_stale]
    guard_seed $folder {candidates.csv.partial candidates.json.partial}
    lassign [guard_sweep {} $folder] status out err
    list $status $err [glob -nocomplain -tails -directory $folder *.partial] \
        [file exists [file join $folder candidates.json]]
} -result {0 {} {} 1}

# A sweep without a hull removes the plot files, so a folder in their
# place would go with everything in it.
test guard-plot-folder {a folder named hull.png refuses a sweep that draws no hull, and stays} -body {
    set folder [guard_path plot_folder]
    guard_put [file join $folder hull.png kept] "kept\n"
    list {*}[guard_failure [guard_sweep {} $folder --corners tt]] \
        [file exists [file join $folder hull.png kept]] [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: cannot write hull plot */guard/plot_folder/hull.png: it is a folder} 1 0}

test guard-plot-partial-folder {a folder under the plot's temporary name refuses the sweep before any run} -body {
    set folder [guard_path plot_partial]
    file mkdir [file join $folder hull.png.partial]
    list {*}[guard_failure [guard_sweep {} $folder]] [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: cannot write hull plot */guard/plot_partial/hull.png.partial: it is a folder} 0}

test guard-screens-folder {a folder named screens.csv refuses the pick before any run} -body {
    set folder [guard_path screens_folder]
    set design [guard_path screens_folder.tcl]
    file mkdir [file join $folder screens.csv]
    list {*}[guard_failure [guard_pick {} $folder $design]] \
        [file exists [file join $folder runs]] [file exists $design] [file exists $design.lock]
} -match glob -result {1 1 {hullpath: cannot write screen table */guard/screens_folder/screens.csv: it is a folder} 0 0 0}

test guard-screens-partial-folder {a folder under a screen table's temporary name refuses the pick} -body {
    set folder [guard_path screens_partial]
    file mkdir [file join $folder screens.json.partial]
    list {*}[guard_failure [guard_pick {} $folder [guard_path screens_partial.tcl]]] \
        [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: cannot write screen table */guard/screens_partial/screens.json.partial: it is a folder} 0}

test guard-screens-stale {screen tables left by an earlier pick are written over} -body {
    set folder [guard_path screens_stale]
    guard_seed $folder {screens.csv screens.json.partial}
    lassign [guard_pick {} $folder [guard_path screens_stale.tcl]] status out err
    list $status $err [guard_seeded $folder screens.csv] \
        [file exists [file join $folder screens.json.partial]] \
        [file exists [file join $folder screens.json]]
} -result {0 {} 0 0 1}

test guard-design-partial-folder {a folder under the design file's temporary name refuses the pick} -body {
    set folder [guard_path design_partial]
    set design [guard_path design_partial.tcl]
    file mkdir $design.partial
    list {*}[guard_failure [guard_pick {} $folder $design]] [file exists $folder]
} -match glob -result {1 1 {hullpath: cannot write design file */guard/design_partial.tcl.partial: it is a folder} 0}

test guard-check-outputs-pipe {a named pipe under a temporary name is refused, which would hold the write} -body {
    set folder [guard_path outputs_pipe]
    file mkdir $folder
    exec mkfifo [file join $folder candidates.csv.partial]
    list [catch {::hullpath::guard::check_outputs $folder $::hullpath::sweep::outputs} message] \
        $message
} -result [list 1 "hullpath: cannot write candidate table [file join $guard_folder outputs_pipe candidates.csv.partial]: it is a fifo, not a regular file"]

test guard-check-outputs-absent {absent outputs in a folder not yet made pass} -body {
    ::hullpath::guard::check_outputs [guard_path outputs_absent] $::hullpath::sweep::outputs
} -result {}

# ---------------------------------------------------------------- models

# A PDK folder whose SKY130 model file is an empty file or a folder.
proc guard_model_root {name kind} {
    set folder [file join [guard_path $name] sky130A libs.tech combined]
    file mkdir $folder
    set model [file join $folder sky130.lib.spice]
    if {$kind eq "folder"} {
        file mkdir $model
    } else {
        guard_put $model ""
    }
    guard_path $name
}

test guard-model-relative-root {a relative PDK_ROOT gives decks an absolute model file} -setup {
    set here [pwd]
    set pdk_root [file normalize $::env(PDK_ROOT)]
    cd [file dirname $pdk_root]
} -body {
    set folder [guard_path relative_root]
    lassign [guard_sweep [list PDK_ROOT [file tail $pdk_root]] $folder --corners ss] status out err
    set deck [lindex [glob [file join $folder runs r3_c0_n0_k0_ss deck.sp]] 0]
    set lib  [lsearch -inline [split [guard_text $deck] \n] {.lib *}]
    list $status $err $lib
} -cleanup {
    cd $here
} -result [list 0 {} ".lib [file join [file normalize $::env(PDK_ROOT)] sky130A libs.tech combined sky130.lib.spice] ss"]

test guard-model-empty {an empty model file fails before any deck} -body {
    set folder [guard_path model_empty_out]
    set root   [guard_model_root model_empty file]
    list {*}[guard_failure [guard_sweep [list PDK_ROOT $root] $folder]] \
        [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: kit sky130 names model file */model_empty/sky130A/libs.tech/combined/sky130.lib.spice, which has no section .lib tt for corner tt} 0}

test guard-model-folder {a model file that is a folder fails before any deck} -body {
    set folder [guard_path model_folder_out]
    set root   [guard_model_root model_folder folder]
    list {*}[guard_failure [guard_pick [list PDK_ROOT $root] $folder [guard_path model_folder.tcl]]] \
        [file exists [file join $folder runs]]
} -match glob -result {1 1 {hullpath: kit sky130 names model file */model_folder/sky130A/libs.tech/combined/sky130.lib.spice, which is not a regular file} 0}

# ---------------------------------------------------------------- sources

proc guard_meta {path} {
    dict get [::json::json2dict [guard_text $path]] meta
}

set guard_model [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

test guard-meta-sweep {the sweep's table names the model file and the PDK folder} -body {
    set meta [guard_meta [file join [guard_path stale] candidates.json]]
    list [expr {[dict get $meta model_file] eq $guard_model}] \
        [expr {[dict get $meta pdk_folder] eq [file join $::env(PDK_ROOT) sky130A]}]
} -result {1 1}

test guard-meta-pick {the pick's table names the model file and the PDK folder} -body {
    set meta [guard_meta [file join [guard_path released_pick] screens.json]]
    list [expr {[dict get $meta model_file] eq $guard_model}] \
        [expr {[dict get $meta pdk_folder] eq [file join $::env(PDK_ROOT) sky130A]}]
} -result {1 1}

file delete -force $guard_folder
cleanupTests
