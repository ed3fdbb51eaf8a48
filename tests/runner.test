# ============================================================================
# runner.test  tests/all.tcl run as a child process
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner_program [file join $root tests all.tcl]
set runner_cases   [file join $root tests cases runner]
set runner_folder  [file join [temporaryDirectory] runner]
file delete -force $runner_folder
file mkdir $runner_folder

proc runner_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    string trimright $text \n
}

# Exit status, stdout and stderr of one child runner.
proc runner_child {args} {
    set out [file join $::runner_folder stdout]
    set err [file join $::runner_folder stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $::runner_program {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    list $status [runner_text $out] [runner_text $err]
}

# Exit status and the runner's own lines on the sample suites. The
# reports tcltest prints for a failed test are left out, and the sample
# folder reads CASES.
proc runner_run {args} {
    lassign [runner_child --folder $::runner_cases {*}$args] status out err
    set lines [lsearch -all -inline -regexp [split $out \n] {^(hullpath:|listed |skipped,|failed:|\d+ )}]
    list $status [string map [list $::runner_cases CASES] $lines] $err
}

# Exit status, stdout and stderr on one folder of the samples.
proc runner_in {name args} {
    set result [runner_child --folder [file join $::runner_cases $name] {*}$args]
    string map [list $::runner_cases CASES] $result
}

# ---------------------------------------------------------------- verdicts

test runner-pass {a suite that passes ends the run with status 0} -body {
    runner_run pass
} -result {0 {{2 passed, 0 failed, 0 skipped}} {}}

test runner-fail {a failed test is named and fails the run} -body {
    runner_run fail
} -result {1 {{failed: sample-fails} {1 passed, 1 failed, 0 skipped}} {}}

test runner-stops {a suite that stops is named with its line and fails the run} -body {
    runner_run stops
} -result {1 {{hullpath: stops.test line 12 stopped: sample suite stops here} {failed: stops.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-absent-suite {a named suite that does not exist fails the run} -body {
    runner_run absent
} -match glob -result {1 {{hullpath: absent.test stopped: couldn't read file "CASES/absent.test": *} {failed: absent.test} {0 passed, 1 failed, 0 skipped}} {}}

test runner-every-suite {without names every suite of the folder runs} -body {
    runner_run
} -result {1 {{hullpath: stops.test line 12 stopped: sample suite stops here} {listed miss: sample-listed-miss (the sample result is wrong on purpose)} {listed skip: sample-listed-skip (the constraint never is false)} {listed skip ran: sample-listed-runs} {skipped, not listed: sample-by-name} {skipped, not listed: sample-off} {failed: sample-fails} {failed: stops.test} {1 listed misses failed as listed} {2 skipped tests are not listed in CASES/skips} {9 passed, 2 failed, 3 skipped}} {}}

# ---------------------------------------------------------------- skips

test runner-constraint {a test under a false constraint is an unlisted skip} -body {
    runner_run constraint
} -result {1 {{skipped, not listed: sample-off} {1 skipped tests are not listed in CASES/skips} {1 passed, 0 failed, 1 skipped}} {}}

test runner-skip-name {a test whose name matches -skip is an unlisted skip} -body {
    runner_run by_name
} -result {1 {{skipped, not listed: sample-by-name} {1 skipped tests are not listed in CASES/skips} {1 passed, 0 failed, 1 skipped}} {}}

test runner-listed-skip {a listed skip is shown with its reason and does not fail} -body {
    runner_run listed_skip
} -result {0 {{listed skip: sample-listed-skip (the constraint never is false)} {1 passed, 0 failed, 1 skipped}} {}}

test runner-listed-runs {a listed skip that runs is shown and does not fail} -body {
    runner_run listed_runs
} -result {0 {{listed skip ran: sample-listed-runs} {1 passed, 0 failed, 0 skipped}} {}}

test runner-listed-miss {a listed miss is shown with its reason and does not fail} -body {
    runner_run listed_miss
} -result {0 {{listed miss: sample-listed-miss (the sample result is wrong on purpose)} {1 listed misses failed as listed} {1 passed, 0 failed, 0 skipped}} {}}

# ---------------------------------------------------------------- bad inputs

test runner-garbled-misses {a miss without a reason stops the run before any suite} -body {
    runner_in garbled_misses
} -result {1 {} {hullpath: CASES/garbled_misses/misses line 5 has no reason: sample-fails}}

test runner-garbled-skips {a skip without a reason stops the run before any suite} -body {
    runner_in garbled_skips
} -result {1 {} {hullpath: CASES/garbled_skips/skips line 5 has no reason: sample-off}}

test runner-no-skips {a folder without a skips file stops the run} -body {
    runner_in no_skips
} -result {1 {} {hullpath: cannot read skips file CASES/no_skips/skips}}

test runner-no-suites {a folder without suites stops the run} -body {
    runner_in empty
} -result {1 {} {hullpath: no suites (*.test) in CASES/empty}}

test runner-folder-value {--folder without a folder fails} -body {
    runner_child --folder
} -result {1 {} {hullpath: option --folder needs a value}}

test runner-unknown-option {an unknown option fails} -body {
    runner_child --fast pass
} -result {1 {} {hullpath: unknown option --fast (known: --folder, --tmpdir)}}

# ---------------------------------------------------------------- files left

set runner_samples [file join $runner_cases left]
set runner_scratch [file join $runner_folder scratch]

# Exit status and the runner's own lines on the sample suites that write
# files. Each run gets a fresh scratch folder that already holds the
# file kept.txt and the folder kept, and which reads TMP.
proc runner_left {args} {
    file delete -force $::runner_scratch
    file mkdir [file join $::runner_scratch kept]
    close [open [file join $::runner_scratch kept.txt] w]
    lassign [runner_child --folder $::runner_samples --tmpdir $::runner_scratch {*}$args] status out err
    set lines [lsearch -all -inline -regexp [split $out \n] {^(hullpath:|failed:|\d+ )}]
    list $status [string map [list $::runner_scratch TMP] $lines] $err
}

test runner-left-one {a suite that leaves one file is named with it and fails the run} -body {
    runner_left one
} -result {1 {{hullpath: one.test left 1 file in TMP: one.txt} {failed: one.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-left-none {a suite that removes the file it wrote passes} -body {
    runner_left none
} -result {0 {{1 passed, 0 failed, 0 skipped}} {}}

test runner-left-five {five files left are all named, in sorted order} -body {
    runner_left five
} -result {1 {{hullpath: five.test left 5 files in TMP: five_a.txt, five_b.txt, five_c.txt, five_d.txt, five_e.txt} {failed: five.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-left-six {of six files left the first five are named and the rest counted} -body {
    runner_left six
} -result {1 {{hullpath: six.test left 6 files in TMP: six_a.txt, six_b.txt, six_c.txt, six_d.txt, six_e.txt and 1 more} {failed: six.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-left-folder {a folder left is named once for everything in it} -body {
    runner_left folder
} -result {1 {{hullpath: folder.test left 1 file in TMP: folder/} {failed: folder.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-left-kept {a file that was there before the suite ran is not its own} -body {
    runner_left kept
} -result {0 {{1 passed, 0 failed, 0 skipped}} {}}

test runner-left-inside {a new file in a folder that was there before is named} -body {
    runner_left inside
} -result {1 {{hullpath: inside.test left 1 file in TMP: kept/inside.txt} {failed: inside.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-left-by-suite {a file is named under the suite that wrote it and no later suite} -body {
    runner_left one quiet
} -result {1 {{hullpath: one.test left 1 file in TMP: one.txt} {failed: one.test} {2 passed, 1 failed, 0 skipped}} {}}

test runner-left-odd {a hidden file, a dangling link and a tilde name are named} -body {
    runner_left odd
} -result {1 {{hullpath: odd.test left 3 files in TMP: .hidden, dangling, ~tilde} {failed: odd.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-left-stops {a suite that stops and leaves a file is named for both and fails once} -body {
    runner_left stops
} -result {1 {{hullpath: stops.test line 12 stopped: sample suite stops here} {hullpath: stops.test left 1 file in TMP: stops.txt} {failed: stops.test} {1 passed, 1 failed, 0 skipped}} {}}

test runner-left-gone {a scratch folder that a suite removed fails that suite and the next} -body {
    runner_left gone quiet
} -result {1 {{hullpath: cannot list files left by gone.test: no folder TMP} {hullpath: cannot list files left by quiet.test: no folder TMP} {failed: gone.test} {failed: quiet.test} {2 passed, 2 failed, 0 skipped}} {}}

test runner-scratch-file {a scratch folder that is a file stops the run before any suite} -body {
    set path [file join $::runner_folder scratch_file]
    close [open $path w]
    string map [list $path TMP] [runner_child --folder $::runner_samples --tmpdir $path quiet]
} -cleanup {
    file delete $path
} -result {1 {} {hullpath: cannot make scratch folder TMP}}

test runner-tmpdir-value {--tmpdir without a folder fails} -body {
    runner_child --tmpdir
} -result {1 {} {hullpath: option --tmpdir needs a value}}

# ---------------------------------------------------------------- project lists

# A suite that does not exist reads the project's misses and skips
# files without running any real suite.
test runner-project-lists {the project's misses and skips files are read} -body {
    lassign [runner_child absent] status out err
    list $status [lindex [split $out \n] end] $err
} -result {1 {0 passed, 1 failed, 0 skipped} {}}

file delete -force $runner_folder
