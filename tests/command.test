# ============================================================================
# command.test  bin/hullpath run as a child process
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

package require hullpath::kit

set root [file dirname [file dirname [file normalize [info script]]]]
set command_program [file join $root bin hullpath]
set command_fake    [file join $root tests cases command fake_sweep.tcl]
set command_folder  [file join [temporaryDirectory] command]
file delete -force $command_folder
file mkdir $command_folder

proc command_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    string trimright $text \n
}

# Exit status, stdout and stderr of one child tclsh.
proc command_child {args} {
    set out [file join $::command_folder stdout]
    set err [file join $::command_folder stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    list $status [command_text $out] [command_text $err]
}

proc command_run {args} {
    command_child $::command_program {*}$args
}

# bin/hullpath with a sweep that prints its options and reports the
# given count of error rows.
proc command_faked {errors args} {
    command_child $::command_fake $errors $::command_program {*}$args
}

# A failure as status, stdout, line count of stderr and stderr.
proc command_failure {result} {
    lassign $result status out err
    list $status $out [llength [split $err \n]] $err
}

set command_16384 {r  c  rows  cells_per_line
6  3    64             256
7  2   128             128
8  1   256              64
9  0   512              32}

# ---------------------------------------------------------------- shapes

test command-shapes-16384 {shapes of 16384 bits under a header} -body {
    command_run shapes --bits 16384 --word 32
} -result [list 0 $command_16384 {}]

test command-shapes-2048 {shapes of 2048 bits} -body {
    command_run shapes --bits 2048 --word 32
} -result [list 0 {r  c  rows  cells_per_line
3  3     8             256
4  2    16             128
5  1    32              64
6  0    64              32} {}]

test command-shapes-one-dash {-bits and --bits give the same table} -body {
    command_run shapes -bits 16384 -word 32
} -result [list 0 $command_16384 {}]

# 64 rows of 2.72 um and 256 cells of 3.13 um.
test command-shapes-kit {a kit adds the predecode and word-line lengths} -body {
    lassign [command_run shapes --bits 16384 --word 32 --kit sky130] status out err
    set lines [split $out \n]
    list $status [llength $lines] [regexp -all -inline {\S+} [lindex $lines 0]] \
        [regexp -all -inline {\S+} [lindex $lines 1]] $err
} -result {0 5 {r c rows cells_per_line predecode_um wordline_um} {6 3 64 256 174.080 801.280} {}}

test command-shapes-kit-last {the last shape of 2048 bits by hand} -body {
    lassign [command_run shapes --bits 2048 --word 32 --kit sky130] status out
    list $status [regexp -all -inline {\S+} [lindex [split $out \n] end]]
} -result {0 {6 0 64 32 174.080 100.160}}

test command-shapes-nokit {an unknown kit fails on one line} -body {
    command_failure [command_run shapes --bits 16384 --word 32 --kit nokit]
} -match glob -result {1 {} 1 {hullpath: unknown kit 'nokit' *}}

# ---------------------------------------------------------------- bad sizes

test command-bits-odd {a size that is no power of two fails} -body {
    command_failure [command_run shapes --bits 3000 --word 32]
} -result {1 {} 1 {hullpath: --bits 3000 is not a power of two}}

test command-bits-spellings {other spellings of a size fail on one line} -body {
    lmap bits {0 -16384 16384.0 1e4 0x4000 016384 {}} {
        lrange [command_failure [command_run shapes --bits $bits --word 32]] 0 2
    }
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test command-bits-small {a size below the range fails naming the range} -body {
    command_failure [command_run shapes --bits 128 --word 32]
} -result {1 {} 1 {hullpath: 128 bits of 32-bit words give no legal shape; with 32-bit words the size must lie from 256 to 131072 bits (3 <= r <= 9, 0 <= c <= 3)}}

test command-bits-large {a size above the range fails} -body {
    command_failure [command_run shapes --bits 262144 --word 32]
} -match glob -result {1 {} 1 {hullpath: 262144 bits of 32-bit words give no legal shape*}}

test command-word-odd {a word that is no power of two fails} -body {
    command_failure [command_run shapes --bits 16384 --word 24]
} -result {1 {} 1 {hullpath: --word 24 is not a power of two}}

test command-word-wide {a word wider than the memory fails} -body {
    command_failure [command_run sweep --bits 16384 --word 32768 --kit sky130]
} -result {1 {} 1 {hullpath: --word 32768 is wider than --bits 16384}}

test command-word-missing {shapes without --word fails} -body {
    command_failure [command_run shapes --bits 16384]
} -result {1 {} 1 {hullpath: shapes needs --word}}

# ---------------------------------------------------------------- sweep checks

test command-sweep-nokit {a sweep with an unknown kit stops before any run} -body {
    set out [file join $command_folder nokit]
    list {*}[command_failure [command_faked 0 sweep --bits 16384 --word 32 \
        --kit nokit --out $out]] [file exists $out]
} -match glob -result {1 {} 1 {hullpath: unknown kit 'nokit' *} 0}

test command-sweep-nokit-real {the real command fails the same way} -body {
    command_failure [command_run sweep --bits 16384 --word 32 --kit nokit]
} -match glob -result {1 {} 1 {hullpath: unknown kit 'nokit' (known: *sky130*)}}

test command-sweep-bits {a sweep checks the size before the kit} -body {
    command_failure [command_faked 0 sweep --bits 3000 --word 32 --kit nokit]
} -result {1 {} 1 {hullpath: --bits 3000 is not a power of two}}

test command-sweep-kit-missing {a sweep without --kit fails} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32]
} -result {1 {} 1 {hullpath: sweep needs --kit}}

test command-corners-empty {empty corners fail} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --corners {}]
} -result {1 {} 1 {hullpath: --corners is empty}}

test command-corners-gap {an empty corner in the list fails} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --corners tt,,ss]
} -result {1 {} 1 {hullpath: --corners 'tt,,ss' has an empty corner}}

test command-corners-trailing {a trailing comma fails} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --corners tt,]
} -result {1 {} 1 {hullpath: --corners 'tt,' has an empty corner}}

test command-corners-repeated {a repeated corner fails} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --corners tt,ss,tt]
} -result {1 {} 1 {hullpath: --corners 'tt,ss,tt' names tt twice}}

test command-corners-upper {an upper-case corner fails} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --corners tt,SS]
} -result {1 {} 1 {hullpath: --corners 'tt,SS' has 'SS', not a lower-case word}}

test command-corners-space {a space in the list fails} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --corners {tt, ss}]
} -result {1 {} 1 {hullpath: --corners 'tt, ss' has ' ss', not a lower-case word}}

test command-jobs-bad {jobs of 0, -1 and x fail} -body {
    lmap jobs {0 -1 x} {
        command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --jobs $jobs]
    }
} -result {{1 {} 1 {hullpath: --jobs '0' is not a positive integer}} {1 {} 1 {hullpath: --jobs '-1' is not a positive integer}} {1 {} 1 {hullpath: --jobs 'x' is not a positive integer}}}

test command-jobs-spellings {jobs of 1.0, 04 and empty fail} -body {
    lmap jobs {1.0 04 {}} {
        lindex [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --jobs $jobs] 0
    }
} -result {1 1 1}

test command-out-empty {an empty out folder fails} -body {
    command_failure [command_faked 0 sweep --bits 16384 --word 32 --kit sky130 --out {}]
} -result {1 {} 1 {hullpath: --out is empty}}

# ---------------------------------------------------------------- sweep call

test command-sweep-defaults {the sweep gets the kit, its corners and the default folder} -body {
    lassign [command_faked 0 sweep --bits 16384 --word 32 --kit sky130] status out err
    lassign $out word options
    set kit [::hullpath::kit::load sky130]
    list $status $word [dict keys $options] [dict get $options bits] \
        [dict get $options word] [expr {[dict get $options kit] eq $kit}] \
        [expr {[dict get $options corners] eq [dict get $kit corners]}] \
        [dict get $options jobs] \
        [expr {[dict get $options out] eq [file normalize build/runs/sky130-16384-32]}] $err
} -result {0 sweep {bits word kit corners jobs out} 16384 32 1 1 {} 1 {}}

test command-sweep-given {corners, jobs and out are passed on} -body {
    set folder [file join $command_folder run]
    lassign [command_faked 0 sweep --bits 2048 --word 32 --kit sky130 \
        --corners ss,tt --jobs 4 --out $folder] status out err
    set options [lindex $out 1]
    list $status [dict get $options corners] [dict get $options jobs] \
        [expr {[dict get $options out] eq $folder}] $err
} -result {0 {ss tt} 4 1 {}}

test command-sweep-dash-value {an out folder that starts with a dash is kept} -body {
    lassign [command_faked 0 sweep --bits 2048 --word 32 --kit sky130 \
        --out --odd] status out
    list $status [file tail [dict get [lindex $out 1] out]]
} -result {0 --odd}

test command-sweep-errors {error rows make the command fail} -body {
    lassign [command_faked 2 sweep --bits 16384 --word 32 --kit sky130 \
        --out [file join $command_folder errors]] status out err
    list $status [lindex $out 0] [llength [split $err \n]] $err
} -match glob -result {1 sweep 1 {hullpath: 2 error rows in the sweep of 16384 bits, see *errors}}

test command-sweep-bad-count {a sweep that returns no count fails} -body {
    command_failure [command_faked x sweep --bits 16384 --word 32 --kit sky130 \
        --out [file join $command_folder count]]
} -match glob -result {1 {sweep *} 1 {hullpath: the sweep returned 'x', not a count of error rows}}

# ---------------------------------------------------------------- usage

test command-help {help prints the usage and succeeds} -body {
    lassign [command_run help] status out err
    list $status [string match "usage: hullpath shapes *" $out] $err
} -result {0 1 {}}

test command-bare {no subcommand prints the usage and fails} -body {
    lassign [command_run] status out err
    list $status [string match "usage: hullpath shapes *" $out] $err
} -result {1 1 {}}

test command-unknown-subcommand {an unknown subcommand fails on one line} -body {
    command_failure [command_run frobnicate]
} -result {1 {} 1 {hullpath: unknown subcommand 'frobnicate' (shapes, sweep, help)}}

test command-unknown-option {an unknown option fails on one line} -body {
    command_failure [command_run shapes --bits 16384 --word 32 --jobs 4]
} -result {1 {} 1 {hullpath: unknown option --jobs for shapes (known: --bits, --word, --kit)}}

test command-option-value {an option without its value fails} -body {
    command_failure [command_run shapes --word 32 --bits]
} -result {1 {} 1 {hullpath: option --bits of shapes needs a value}}

test command-option-twice {an option given twice fails} -body {
    command_failure [command_run shapes --bits 16384 --bits 2048 --word 32]
} -result {1 {} 1 {hullpath: option --bits is given twice}}

test command-stray-argument {a stray argument fails} -body {
    command_failure [command_run shapes --bits 16384 --word 32 extra]
} -result {1 {} 1 {hullpath: unexpected argument 'extra' to shapes}}

test command-no-trace {a failure prints no Tcl stack trace} -body {
    lassign [command_run sweep --bits 16384 --word 32 --kit nokit] status out err
    list $status [string match {*while executing*} $err] [string match {*invoked from*} $err]
} -result {1 0 0}
