# ============================================================================
# spice.test  ngspice runner, log parsing and worker count
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::spice

set spice_root  [file dirname [file dirname [file normalize [info script]]]]
set spice_cases [file join $spice_root tests cases spice]
set spice_fake  [file join $spice_cases bin]
# Run folders left by an interrupted run would hide a folder never made.
file delete -force [file join [temporaryDirectory] spice_runs]
set spice_runs  [makeDirectory spice_runs]

# ---------------------------------------------------------------- helpers

proc spice_case {name} {
    spice_file [file join $::spice_cases $name]
}

proc spice_job {name deck {required {delay_s}} {init {}}} {
    dict create \
        name      $name \
        folder    [file join $::spice_runs $name] \
        deck      $deck \
        init      $init \
        required  $required
}

# Runs one job on the stand-in ngspice and gives its result.
proc spice_fake_run {name deck {required {delay_s}}} {
    spice_with_fake {
        set results [::hullpath::spice::run_jobs \
            [list [spice_job $name $deck $required]] -workers 1]
    }
    dict get $results $name
}

# Runs a script with the stand-in ngspice first on PATH, and puts PATH and
# the stand-in's settings back afterwards.
proc spice_with_fake {script {settings {}}} {
    set saved $::env(PATH)
    set ::env(PATH) $::spice_fake:$saved
    foreach {key value} $settings {
        set ::env($key) $value
    }
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        foreach {key value} $settings {
            unset -nocomplain ::env($key)
        }
    }
}

proc spice_fake_deck {lines} {
    join [concat [list "* fake"] $lines] \n
}

# Largest number of runs under way at once, from the stand-in's events.
proc spice_peak {events} {
    set running 0
    set peak    0
    foreach line [split [string trim [spice_file $events]] \n] {
        switch -- $line {
            start   { incr running }
            end     { incr running -1 }
            default { error "spice.test: garbled event '$line' in $events" }
        }
        set peak [expr {max($peak, $running)}]
    }
    return $peak
}

proc spice_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- good deck

test spice-rc-delay {an RC step gives 0.693 RC within 2%} -body {
    set job [spice_job rc_step [spice_case rc_step.sp] {delay_s init_flag} \
        {{set hullpath_flag = 7}}]
    set result [dict get [::hullpath::spice::run_jobs [list $job] -workers 1] rc_step]
    set delay [dict get $result figures delay_s]
    set hand  [expr {log(2) * 1e3 * 1e-12}]
    list [dict get $result status] [dict get $result message] \
        [expr {abs($delay - $hand) / $hand < 0.02}] \
        [dict get $result figures init_flag]
} -result {ok {} 1 7}

test spice-rc-files {the deck, the init file and the log sit in a new nested run folder} -body {
    set folder [file join $spice_runs nested rc_files]
    set job [dict replace [spice_job rc_files [spice_case rc_step.sp] {delay_s} \
        {{set hullpath_flag = 7}}] folder $folder]
    set result [dict get [::hullpath::spice::run_jobs [list $job] -workers 1] rc_files]
    list [expr {[dict get $result deck] eq [file join $folder deck.sp]}] \
        [expr {[dict get $result log] eq [file join $folder ngspice.log]}] \
        [expr {[spice_file [file join $folder deck.sp]] eq [spice_case rc_step.sp]}] \
        [spice_file [file join $folder .spiceinit]] \
        [regexp -line {^delay_s = \S+$} [spice_file [file join $folder ngspice.log]]]
} -result [list 1 1 1 "set hullpath_flag = 7\n" 1]

test spice-rc-meas-echo {the meas echo alone is not a figure} -body {
    set text [spice_file [file join $spice_runs rc_step ngspice.log]]
    regsub -all -line {^delay_s = .*$} $text "" text
    ::hullpath::spice::parse_log $text rc_step/deck.sp delay_s
} -returnCodes error -result {hullpath: rc_step/deck.sp printed no delay_s}

# ---------------------------------------------------------------- broken decks

test spice-undefined-model {a device with an undefined model fails} -body {
    set result [dict get [::hullpath::spice::run_jobs \
        [list [spice_job undefined_model [spice_case undefined_model.sp] {}]] \
        -workers 1] undefined_model]
    list [dict get $result status] [dict get $result message]
} -match glob -result {error {hullpath: ngspice failed on */undefined_model/deck.sp: *}}

test spice-unknown-node {a print of an unknown node fails though ngspice exits 0} -body {
    set result [dict get [::hullpath::spice::run_jobs \
        [list [spice_job unknown_node [spice_case unknown_node.sp]]] \
        -workers 1] unknown_node]
    list [dict get $result status] [dict get $result message] \
        [dict exists $result figures delay_s]
} -match glob -result {error {hullpath: ngspice failed on */unknown_node/deck.sp: Warning from checkvalid: vector nowhere is not available*} 1}

test spice-failed-meas {a meas that finds no crossing fails} -body {
    set result [dict get [::hullpath::spice::run_jobs \
        [list [spice_job failed_meas [spice_case failed_meas.sp]]] \
        -workers 1] failed_meas]
    list [dict get $result status] [dict get $result message]
} -match glob -result {error {hullpath: ngspice failed on */failed_meas/deck.sp: Error: measure  delay_s  when(WHEN) : out of interval}}

# ---------------------------------------------------------------- white space in paths

# Runs the divider with its resistance read through the given line, in
# which @FOLDER@ stands for a new folder of the given name that holds
# copies of divider.lib and divider.param.
proc spice_divider {name folder line} {
    set folder [makeDirectory $folder]
    foreach file {divider.lib divider.param} {
        file copy -force [file join $::spice_cases $file] $folder
    }
    set deck [string map [list @MODELS@ [string map [list @FOLDER@ $folder] $line]] \
        [spice_case lib_divider.sp]]
    try {
        set result [dict get [::hullpath::spice::run_jobs \
            [list [spice_job $name $deck {half_v}]] -workers 1] $name]
    } finally {
        removeDirectory [file tail $folder]
    }
    if {[dict get $result status] eq "ok"} {
        return [list ok [expr {double([dict get $result figures half_v])}]]
    }
    list [dict get $result status] [dict get $result message]
}

test spice-lib-space {ngspice ends a quoted .lib path at a space} -body {
    spice_divider lib_space "spice lib root" {.lib "@FOLDER@/divider.lib" tt}
} -match glob -result {error {hullpath: ngspice failed on */lib_space/deck.sp: *Could not find library file */spice*}}

test spice-lib-no-space {ngspice reads a quoted .lib path without a space} -body {
    spice_divider lib_plain "spice_lib_root" {.lib "@FOLDER@/divider.lib" tt}
} -result {ok 0.5}

test spice-include-space {ngspice reads a quoted .include path holding a space} -body {
    spice_divider include_space "spice include root" {.include "@FOLDER@/divider.param"}
} -result {ok 0.5}

test spice-run-folder-space {a run folder whose name holds a space runs} -body {
    set job [spice_job rc_space [spice_case rc_step.sp] {delay_s} {{set hullpath_flag = 7}}]
    dict set job folder [file join $spice_runs "rc step space"]
    set result [dict get [::hullpath::spice::run_jobs [list $job] -workers 1] rc_space]
    list [dict get $result status] [dict get $result message] \
        [dict exists $result figures delay_s]
} -result {ok {} 1}

# ---------------------------------------------------------------- figures

test spice-figures {figures are read with blanks around them} -body {
    ::hullpath::spice::parse_log \
        "delay_s = 1.234560e-10\n  rise_s=2e-11  \nNote: done\n" d.sp {delay_s rise_s}
} -result {delay_s 1.234560e-10 rise_s 2e-11}

test spice-figures-other-lines {lines with more text or a bad name are not figures} -body {
    ::hullpath::spice::parse_log [join {
        {delay_s             =  6.931423e-10 targ=  7.9e-10 trig=  1.0e-10}
        {v(out) = 1.000000e+00}
        {1delay = 3}
        {fall_s = 4e-11 s}
        {rise_s = 2e-11}
    } \n] d.sp rise_s
} -result {rise_s 2e-11}

test spice-missing-figure {a missing required figure fails naming the deck} -body {
    spice_fake_run missing [spice_fake_deck {{*> rise_s = 2e-11}}] {rise_s delay_s}
} -match glob -result {status error figures {rise_s 2e-11 *} message {hullpath: */missing/deck.sp printed no delay_s} *}

test spice-nan {a value of nan fails} -body {
    dict get [spice_fake_run nan [spice_fake_deck {{*> delay_s = nan}}]] message
} -match glob -result {hullpath: */nan/deck.sp printed delay_s as 'nan', not a finite number}

test spice-garbled-value {a value of 1.2.3 fails} -body {
    dict get [spice_fake_run garbled [spice_fake_deck {{*> delay_s = 1.2.3}}]] message
} -match glob -result {hullpath: */garbled/deck.sp printed delay_s as '1.2.3', not a finite number}

test spice-infinite-value {an infinite value fails} -body {
    ::hullpath::spice::parse_log "delay_s = 1e400\n" d.sp delay_s
} -returnCodes error -result {hullpath: d.sp printed delay_s as '1e400', not a finite number}

test spice-garbled-other {a garbled figure that is not required is left out} -body {
    ::hullpath::spice::parse_log "delay_s = 1e-10\nrise_s = nan\n" d.sp delay_s
} -result {delay_s 1e-10}

test spice-duplicate-rising {a figure printed larger the second time fails} -body {
    ::hullpath::spice::parse_log "delay_s = 1e-10\ndelay_s = 2e-10\n" d.sp delay_s
} -returnCodes error -result {hullpath: d.sp printed delay_s twice with different values, 1e-10 and 2e-10}

test spice-duplicate-falling {a figure printed smaller the second time fails} -body {
    ::hullpath::spice::parse_log "delay_s = 2e-10\ndelay_s = 1e-10\n" d.sp delay_s
} -returnCodes error -result {hullpath: d.sp printed delay_s twice with different values, 2e-10 and 1e-10}

test spice-duplicate-equal {a figure printed twice with equal values passes} -body {
    spice_fake_run equal [spice_fake_deck {{*> delay_s = 1.5e-10} {*> delay_s = 1.50e-10}}]
} -match glob -result {status ok figures {delay_s 1.5e-10 *} message {} *}

test spice-duplicate-run {a duplicate with different values fails in a run} -body {
    dict get [spice_fake_run twice \
        [spice_fake_deck {{*> delay_s = 1.5e-10} {*> delay_s = 1.6e-10}}]] message
} -match glob -result {hullpath: */twice/deck.sp printed delay_s twice with different values, 1.5e-10 and 1.6e-10}

test spice-warnings {unrelated warnings are not errors} -body {
    ::hullpath::spice::parse_log [join {
        {Note: No compatibility mode selected!}
        {Warning: Model issue on line 0 : .model sky130_fd_pr__nfet_01v8__model.0 nmos ...}
        {unrecognized parameter (sbref) - ignored}
        {warning: vdd is not a known parameter of the testbench}
        {delay_s = 1e-10}
    } \n] d.sp delay_s
} -result {delay_s 1e-10}

# ---------------------------------------------------------------- markers

# Each marker is printed next to a good figure, so that only the marker
# can fail the run.
set spice_markers {
    error_colon      {*2> Error: measure  delay_s  when(WHEN) : out of interval}
    error_lower      {*>    error on line 4 or its substitute:}
    timestep         {*> doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "out"}
    aborted          {*> tran simulation(s) aborted}
    no_vector        {*> print: no such vector delay_f}
    fatal            {*> ngspice stopped on a FATAL fault}
    cannot_open      {*> Warning: cannot open rawfile run.raw}
    zero_length      {*> Warning from checkvalid: vector nowhere is not available or has zero length.}
    modelname        {*> could not find a valid modelname}
    interrupted      {*>     Simulation interrupted due to error!}
    none_run         {*> no simulations run!}
    meas_failed      {*>  meas tran delay_s when v(out)=2 failed!}
}
foreach {label marker} $spice_markers {
    test spice-marker-$label "the marker '$marker' fails the run" -body {
        set result [spice_fake_run marker_$label \
            [spice_fake_deck [list {*> delay_s = 1.5e-10} $marker]]]
        list [dict get $result status] [dict get $result message]
    } -match glob -result [list error \
        "hullpath: ngspice failed on */marker_$label/deck.sp: [string trim [regsub {^\*2?> } $marker {}]]"]
}

test spice-marker-error-word {a figure whose name starts with error is no marker} -body {
    ::hullpath::spice::parse_log "error_pct = 1.5\ndelay_s = 1e-10\n" d.sp delay_s
} -result {error_pct 1.5 delay_s 1e-10}

test spice-exit-status {a non-zero exit fails though the figure is good} -body {
    set result [spice_fake_run exit [spice_fake_deck {{*> delay_s = 1.5e-10} {*exit 3}}]]
    list [dict get $result status] [dict get $result message]
} -match glob -result {error {hullpath: ngspice exited with status 3 on */exit/deck.sp}}

test spice-stderr-merged {standard error is kept in the log} -body {
    set result [spice_fake_run stderr [spice_fake_deck {{*2> delay_s = 1.5e-10}}]]
    list [dict get $result status] [dict get $result figures delay_s]
} -result {ok 1.5e-10}

test spice-environment {ngspice runs on one thread and this process keeps its own setting} -setup {
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 4
} -body {
    set result [spice_fake_run threads [spice_fake_deck {{*> delay_s = 1.5e-10}}]]
    list [dict get $result figures fake_threads] [dict get $result figures fake_init_lines] \
        $::env(OMP_NUM_THREADS)
} -cleanup {
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
} -result {1 1 4}

# ---------------------------------------------------------------- ngspice on PATH

test spice-no-ngspice {a missing ngspice fails with one line} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory spice_empty_bin]
} -body {
    ::hullpath::spice::check_ngspice
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {hullpath: ngspice is not on PATH}

test spice-no-ngspice-run {a run without ngspice fails before any folder is made} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory spice_empty_bin]
} -body {
    set code [catch {
        ::hullpath::spice::run_jobs [list [spice_job absent [spice_fake_deck {}]]] -workers 1
    } message]
    list $code $message [file exists [file join $spice_runs absent]]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 {hullpath: ngspice is not on PATH} 0}

test spice-ngspice-found {check_ngspice sees a PATH change} -body {
    spice_with_fake {
        set found [::hullpath::spice::check_ngspice]
    }
    list [expr {$found eq [file join $spice_fake ngspice]}] \
        [expr {[::hullpath::spice::check_ngspice] ne $found}]
} -result {1 1}

# A folder whose only program is the stand-in ngspice.
proc spice_ngspice_only {} {
    set folder [makeDirectory spice_ngspice_bin]
    if {![file exists [file join $folder ngspice]]} {
        file link -symbolic [file join $folder ngspice] [file join $::spice_fake ngspice]
    }
    return $folder
}

test spice-no-setpriv {a missing setpriv fails with one line} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [spice_ngspice_only]
} -body {
    ::hullpath::spice::check_ngspice
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {hullpath: setpriv is not on PATH}

test spice-no-setpriv-run {a run without setpriv fails before any folder is made} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [spice_ngspice_only]
} -body {
    set code [catch {
        ::hullpath::spice::run_jobs [list [spice_job no_setpriv [spice_fake_deck {}]]] -workers 1
    } message]
    list $code $message [file exists [file join $spice_runs no_setpriv]]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 {hullpath: setpriv is not on PATH} 0}

# The stand-in of the guard cases becomes setpriv's dump of its own
# process, which shows the signal that the kernel sends it when this
# process dies.
test spice-death-signal {ngspice runs with a parent-death signal of KILL} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $spice_root tests cases guard bin]:$saved
    set ::env(HULLPATH_FAKE_DUMP) 1
} -body {
    set result [dict get [::hullpath::spice::run_jobs \
        [list [spice_job death [spice_fake_deck {}] {}]] -workers 1] death]
    regexp -line {^Parent death signal: (.*)$} [spice_file [dict get $result log]] -> signal
    list [dict get $result status] $signal
} -cleanup {
    set ::env(PATH) $saved
    unset ::env(HULLPATH_FAKE_DUMP)
} -result {ok KILL}

# ---------------------------------------------------------------- cores

test spice-cores {cores agrees with nproc} -body {
    expr {[::hullpath::spice::cores] == [exec nproc]}
} -result 1

test spice-cores-cpuinfo {without nproc the processors in cpuinfo are counted} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory spice_empty_bin]
    set ::hullpath::spice::cpuinfo [file join $spice_cases cpuinfo_three]
} -body {
    ::hullpath::spice::cores
} -cleanup {
    set ::env(PATH) $saved
    set ::hullpath::spice::cpuinfo /proc/cpuinfo
} -result 3

test spice-cores-none {a cpuinfo without processors still gives one core} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory spice_empty_bin]
    set ::hullpath::spice::cpuinfo [file join $spice_cases cpuinfo_none]
} -body {
    ::hullpath::spice::cores
} -cleanup {
    set ::env(PATH) $saved
    set ::hullpath::spice::cpuinfo /proc/cpuinfo
} -result 1

# ---------------------------------------------------------------- workers

foreach {label request} {zero 0 negative -1 letter x fraction 1.5 octal 010 empty {}} {
    test spice-workers-bad-$label "a request of '$request' fails naming it" -body {
        ::hullpath::spice::workers {run_memory_mb 500} $request
    } -returnCodes error \
        -result "hullpath: requested worker count '$request' is not a positive integer"
}

# Without nproc on PATH the cores are the three processors of a stand-in
# cpuinfo, so that the worker count does not hang on this machine's cores.
proc spice_with_three_cores {script} {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory spice_empty_bin]
    set ::hullpath::spice::cpuinfo [file join $::spice_cases cpuinfo_three]
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        set ::hullpath::spice::cpuinfo /proc/cpuinfo
        set ::hullpath::spice::memory_budget_mb 20000
    }
}

test spice-workers-request {a request under the cores and the memory cap is kept} -body {
    spice_with_three_cores {
        ::hullpath::spice::workers {run_memory_mb 500} 2
    }
} -result 2

test spice-workers-at-cores {a request equal to the cores is kept} -body {
    spice_with_three_cores {
        ::hullpath::spice::workers {run_memory_mb 500} 3
    }
} -result 3

test spice-workers-over-cores {a request one above the cores is capped by them} -body {
    spice_with_three_cores {
        ::hullpath::spice::workers {run_memory_mb 500} 4
    }
} -result 3

test spice-workers-at-cap {a request exactly at the memory cap, below the cores, is kept} -body {
    spice_with_three_cores {
        set ::hullpath::spice::memory_budget_mb 1000
        ::hullpath::spice::workers {run_memory_mb 500} 2
    }
} -result 2

test spice-workers-over-cap {a request one above the memory cap, below the cores, is capped} -body {
    spice_with_three_cores {
        set ::hullpath::spice::memory_budget_mb 1000
        ::hullpath::spice::workers {run_memory_mb 500} 3
    }
} -result 2

test spice-workers-never-zero {a run larger than the budget still gets one worker} -body {
    list [::hullpath::spice::workers {run_memory_mb 30000}] \
        [::hullpath::spice::workers {run_memory_mb 30000} 4]
} -result {1 1}

test spice-workers-cores-less {with no request the cores win when fewer} -body {
    expr {[::hullpath::spice::workers {run_memory_mb 1}] == [::hullpath::spice::cores]}
} -result 1

test spice-workers-cap-less {with no request the cap wins when it is one below the cores} -setup {
    set cores [::hullpath::spice::cores]
    set ::hullpath::spice::memory_budget_mb [expr {500 * ($cores - 1)}]
} -body {
    expr {[::hullpath::spice::workers {run_memory_mb 500}] == max(1, $cores - 1)}
} -cleanup {
    set ::hullpath::spice::memory_budget_mb 20000
} -result 1

test spice-workers-cap-more {with no request the cores win when the cap is one above} -setup {
    set cores [::hullpath::spice::cores]
    set ::hullpath::spice::memory_budget_mb [expr {500 * ($cores + 1)}]
} -body {
    expr {[::hullpath::spice::workers {run_memory_mb 500}] == $cores}
} -cleanup {
    set ::hullpath::spice::memory_budget_mb 20000
} -result 1

test spice-workers-no-memory {a kit without run_memory_mb fails} -body {
    ::hullpath::spice::workers {name sky130 vdd_nominal 1.8} 2
} -returnCodes error -result {hullpath: kit sky130 lacks run_memory_mb}

test spice-workers-garbled-memory {a garbled run_memory_mb fails} -body {
    ::hullpath::spice::workers {run_memory_mb 2GB}
} -returnCodes error -result {hullpath: kit gives run_memory_mb '2GB', not a positive number}

test spice-workers-zero-memory {a run_memory_mb of zero fails} -body {
    ::hullpath::spice::workers {run_memory_mb 0}
} -returnCodes error -result {hullpath: kit gives run_memory_mb '0', not a positive number}

# ---------------------------------------------------------------- pool

test spice-pool {five jobs on two workers all run, two at a time} -setup {
    set events [file join $spice_runs pool_events]
    file delete $events
    set calls {}
    proc spice_progress {name result done total} {
        lappend ::calls [list $name [dict get $result status] $done $total]
    }
} -body {
    set jobs {}
    foreach index {1 2 3 4 5} {
        lappend jobs [spice_job pool_$index \
            [spice_fake_deck [list "*> delay_s = ${index}e-10"]]]
    }
    spice_with_fake {
        set results [::hullpath::spice::run_jobs $jobs -workers 2 -progress spice_progress]
    } [list HULLPATH_FAKE_EVENTS $events HULLPATH_FAKE_GATE 2 HULLPATH_FAKE_TOTAL 5]
    list [dict keys $results] \
        [lmap name [dict keys $results] {dict get $results $name figures delay_s}] \
        [lmap call $calls {lindex $call 2}] \
        [lsort [lmap call $calls {lindex $call 0}]] \
        [lsort -unique [lmap call $calls {lrange $call 1 1}]] \
        [lsort -unique [lmap call $calls {lindex $call 3}]] \
        [llength [regexp -all -inline {start} [spice_file $events]]] \
        [spice_peak $events]
} -cleanup {
    rename spice_progress {}
} -result {{pool_1 pool_2 pool_3 pool_4 pool_5} {1e-10 2e-10 3e-10 4e-10 5e-10} {1 2 3 4 5} {pool_1 pool_2 pool_3 pool_4 pool_5} ok 5 5 2}

test spice-pool-kit {the kit's memory caps a larger request} -setup {
    set events [file join $spice_runs pool_kit_events]
    file delete $events
} -body {
    set jobs {}
    foreach index {1 2 3} {
        lappend jobs [spice_job pool_kit_$index [spice_fake_deck {{*> delay_s = 1e-10}}]]
    }
    spice_with_fake {
        set results [::hullpath::spice::run_jobs $jobs -workers 3 -kit {run_memory_mb 20000}]
    } [list HULLPATH_FAKE_EVENTS $events]
    list [dict size $results] [spice_peak $events]
} -result {3 1}

test spice-empty {an empty job list gives an empty dict} -body {
    ::hullpath::spice::run_jobs {}
} -result {}

test spice-duplicate-name {a job name given twice fails before anything runs} -body {
    set code [catch {
        spice_with_fake {
            ::hullpath::spice::run_jobs [list \
                [spice_job twin [spice_fake_deck {{*> delay_s = 1e-10}}]] \
                [spice_job other [spice_fake_deck {{*> delay_s = 1e-10}}]] \
                [spice_job twin [spice_fake_deck {{*> delay_s = 1e-10}}]]] -workers 2
        }
    } message]
    list $code $message [file exists [file join $spice_runs twin]] \
        [file exists [file join $spice_runs other]]
} -result {1 {hullpath: job name 'twin' is given twice} 0 0}

test spice-shared-folder {two jobs in one run folder fail before anything runs} -body {
    set first  [spice_job first [spice_fake_deck {{*> delay_s = 1e-10}}]]
    set second [dict replace [spice_job second [spice_fake_deck {{*> delay_s = 1e-10}}]] \
        folder [file join $spice_runs first]]
    set code [catch {
        spice_with_fake {
            ::hullpath::spice::run_jobs [list $first $second] -workers 2
        }
    } message]
    list $code $message [file exists [file join $spice_runs first]]
} -match glob -result {1 {hullpath: jobs 'first' and 'second' share run folder */spice_runs/first} 0}

test spice-job-lacks-key {a job without a required list fails} -body {
    ::hullpath::spice::run_jobs [list [dict remove [spice_job bare {}] required]] -workers 1
} -returnCodes error -result {hullpath: job 1 lacks key required}

test spice-no-count {a run with neither a count nor a kit fails} -body {
    ::hullpath::spice::run_jobs [list [spice_job uncounted {}]]
} -returnCodes error -result {hullpath: run_jobs needs -workers or -kit to size its pool}

test spice-run-bad-count {a run with a worker count of 0 fails} -body {
    ::hullpath::spice::run_jobs [list [spice_job zero {}]] -workers 0
} -returnCodes error -result {hullpath: requested worker count '0' is not a positive integer}

test spice-unknown-option {an unknown option fails} -body {
    ::hullpath::spice::run_jobs [list [spice_job option {}]] -threads 2
} -returnCodes error -result {hullpath: unknown run_jobs option '-threads' (-workers, -kit, -progress)}

test spice-bad-folder {a folder that cannot be made gives an error result, and the rest run} -setup {
    set blocker [makeFile "" spice_blocker]
    set calls {}
    proc spice_progress {name result done total} {
        lappend ::calls [list $name [dict get $result status] $done $total]
    }
} -body {
    set bad [dict replace [spice_job blocked [spice_fake_deck {{*> delay_s = 1e-10}}]] \
        folder [file join $blocker run]]
    set good [spice_job unblocked [spice_fake_deck {{*> delay_s = 1e-10}}]]
    spice_with_fake {
        set results [::hullpath::spice::run_jobs [list $bad $good] -workers 2 \
            -progress spice_progress]
    }
    list [dict get $results blocked status] [dict get $results blocked message] \
        [dict get $results unblocked status] [lsort [lmap call $calls {lindex $call 2}]]
} -cleanup {
    rename spice_progress {}
    removeFile spice_blocker
} -match glob -result {error {hullpath: cannot set up the run folder of */spice_blocker/run/deck.sp (*)} ok {1 2}}

test spice-progress-error {a failing progress command stops the run with its error} -setup {
    proc spice_progress {name result done total} {
        error "progress display closed"
    }
} -body {
    set jobs {}
    foreach index {1 2 3} {
        lappend jobs [spice_job halt_$index [spice_fake_deck {{*> delay_s = 1e-10}}]]
    }
    spice_with_fake {
        set code [catch {
            ::hullpath::spice::run_jobs $jobs -workers 1 -progress spice_progress
        } message]
    }
    list $code $message [file exists [file join $spice_runs halt_3]]
} -cleanup {
    rename spice_progress {}
} -result {1 {progress display closed} 0}

# ---------------------------------------------------------------- cleanup

removeDirectory spice_runs
removeDirectory spice_empty_bin
removeDirectory spice_ngspice_bin
