# ============================================================================
# command.test  bin/hullpath run as a child process
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

package require hullpath::kit
package require fileutil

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

# ---------------------------------------------------------------- pick call

set command_fake_pick [file join $root tests cases command fake_pick.tcl]
set command_design    [file join $root tests cases design]

# bin/hullpath with a pick and predict that print their inputs.
proc command_picked {args} {
    command_child $::command_fake_pick $::command_program {*}$args
}

test command-pick-defaults {the pick reads the locked limits and writes the design of the drawn shape} -body {
    lassign [command_picked pick --bits 2048 --word 32 --shape 6,0 --kit sky130] status out err
    lassign $out word options kit
    list $status $word $kit [dict get $options r] [dict get $options c] \
        [dict get $options limits] [dict get $options design] [dict get $options command] \
        [expr {[dict get $options out] eq [file normalize build/runs/pick-sky130-2048-32-r6_c0]}] $err
} -result {0 pick sky130 6 0 signoff/rowdec6_sky130.limits.toml designs/rowdec6_sky130.tcl {bin/hullpath pick --bits 2048 --word 32 --shape 6,0 --kit sky130} 1 {}}

test command-pick-given {limits and design go into the command line, jobs and out do not} -body {
    set folder [file join $command_folder pick]
    lassign [command_picked pick --bits 2048 --word 32 --shape 6,0 --kit sky130 \
        --limits x.toml --design y.tcl --jobs 3 --out $folder] status out err
    set options [lindex $out 1]
    list $status [dict get $options limits] [dict get $options design] [dict get $options jobs] \
        [expr {[dict get $options out] eq $folder}] [dict get $options command] $err
} -result {0 x.toml y.tcl 3 1 {bin/hullpath pick --bits 2048 --word 32 --shape 6,0 --kit sky130 --limits x.toml --design y.tcl} {}}

test command-pick-project-paths {the design header names its inputs from the project, never by absolute paths} -body {
    lassign [command_picked pick --bits 2048 --word 32 --shape 6,0 --kit sky130 \
        --limits [file join $root signoff rowdec6_sky130.limits.toml] \
        --design [file join $command_folder d.tcl]] status out err
    set options [lindex $out 1]
    list $status [dict get $options command] \
        [expr {[dict get $options design] eq [file join $command_folder d.tcl]}] $err
} -result [list 0 "bin/hullpath pick --bits 2048 --word 32 --shape 6,0 --kit sky130 --limits signoff/rowdec6_sky130.limits.toml --design [::fileutil::relative $root [file join $command_folder d.tcl]]" 1 {}]

test command-pick-other-folder {a limits file given from another folder is named from the project} -setup {
    set here [pwd]
    cd $command_folder
} -body {
    lassign [command_picked pick --bits 2048 --word 32 --shape 6,0 --kit sky130 \
        --limits ../../../signoff/rowdec6_sky130.limits.toml] status out err
    set options [lindex $out 1]
    list $status [dict get $options command] [dict get $options design] $err
} -cleanup {
    cd $here
} -result {0 {bin/hullpath pick --bits 2048 --word 32 --shape 6,0 --kit sky130 --limits signoff/rowdec6_sky130.limits.toml} designs/rowdec6_sky130.tcl {}}

test command-pick-other-shape {a shape that is not the drawn array needs its own design file} -body {
    command_failure [command_picked pick --bits 16384 --word 32 --shape 6,3 --kit sky130]
} -result {1 {} 1 {hullpath: shape (6,3) of 16384 bits is not the drawn array of 64 rows of 32 cells, so its design needs --design}}

test command-pick-other-shape-given {a shape that is not the drawn array is screened into its own design file} -body {
    lassign [command_picked pick --bits 16384 --word 32 --shape 6,3 --kit sky130 \
        --design d.tcl] status out
    list $status [dict get [lindex $out 1] design]
} -result {0 d.tcl}

test command-pick-no-shape {the pick needs a shape} -body {
    command_failure [command_picked pick --bits 2048 --word 32 --kit sky130]
} -result {1 {} 1 {hullpath: pick needs --shape}}

test command-pick-garbled-shape {a shape that is not R,C fails} -body {
    list [command_failure [command_picked pick --bits 2048 --word 32 --shape 6x0 --kit sky130]] \
        [command_failure [command_picked pick --bits 2048 --word 32 --shape 6,0,1 --kit sky130]]
} -result {{1 {} 1 {hullpath: --shape '6x0' is not R,C}} {1 {} 1 {hullpath: --shape '6,0,1' is not R,C}}}

test command-pick-illegal-shape {a shape the memory cannot have fails} -body {
    command_failure [command_picked pick --bits 2048 --word 32 --shape 7,0 --kit sky130]
} -match glob -result {1 {} 1 {hullpath: shape r=7 c=0 is not legal for 2048 bits of 32-bit words*}}

test command-pick-nokit {an unknown kit fails} -body {
    command_failure [command_picked pick --bits 2048 --word 32 --shape 6,0 --kit nokit]
} -match glob -result {1 {} 1 {hullpath: unknown kit 'nokit'*}}

# ---------------------------------------------------------------- predict call

test command-predict {predict prints the delay of the design at the conditions given} -body {
    command_picked predict --kit sky130 --design [file join $command_design good.tcl] \
        --process ss --vdd 1.6 --temp -40
} -result {0 {predict 1 1.5 ss 1.6 -40 good_ss_1.6_-40
delay_ns = 0.9877
rise_ps = 136.2
energy_pj = 0.9944} {}}

test command-predict-other-shape {a design whose shape is not the drawn array is refused} -body {
    command_failure [command_picked predict --kit sky130 \
        --design [file join $command_design shape_5_1.tcl] --process ss --vdd 1.6 --temp -40]
} -match glob -result {1 {} 1 {hullpath: *shape_5_1.tcl is shape (5,1) with 32 rows of 64 cells, but the drawn array has 64 rows of 32}}

test command-predict-other-kit {a design of another kit is refused} -body {
    command_failure [command_picked predict --kit sky130 \
        --design [file join $command_design other_kit.tcl] --process ss --vdd 1.6 --temp -40]
} -match glob -result {1 {} 1 {hullpath: *other_kit.tcl is a design of kit nokit, not sky130}}

test command-predict-numbers {a supply or temperature that is not a decimal number fails} -body {
    set good [file join $command_design good.tcl]
    lmap pair {{vdd NaN} {vdd Inf} {vdd 0x1} {vdd 1e999} {vdd 01.6} {vdd -1.6} {temp 27C} {temp 017} {temp {}}} {
        lassign $pair option value
        set given [dict create vdd 1.6 temp 27]
        dict set given $option $value
        lindex [command_picked predict --kit sky130 --design $good --process tt \
            --vdd [dict get $given vdd] --temp [dict get $given temp]] 2
    }
} -result {{hullpath: --vdd 'NaN' is not a decimal number} {hullpath: --vdd 'Inf' is not a decimal number} {hullpath: --vdd '0x1' is not a decimal number} {hullpath: --vdd '1e999' is not a decimal number} {hullpath: --vdd '01.6' is not a decimal number} {hullpath: --vdd gives supply -1.6 V, outside kit sky130's range of 1.6 to 1.95 V} {hullpath: --temp '27C' is not a decimal number} {hullpath: --temp '017' is not a decimal number} {hullpath: --temp '' is not a decimal number}}

test command-predict-range-ends {predict runs at each end of the kit's supply and temperature range} -body {
    set good [file join $command_design good.tcl]
    lmap pair {{1.6 -40} {1.95 125}} {
        lassign $pair vdd temp
        lindex [command_picked predict --kit sky130 --design $good --process tt \
            --vdd $vdd --temp $temp] 0
    }
} -result {0 0}

test command-predict-range-outside {a supply or temperature just past each end, or far off, is refused in one line} -body {
    set good [file join $command_design good.tcl]
    lmap pair {{1.599 27} {1.951 27} {1.8 -40.1} {1.8 125.1} {5 27} {2.5 200} {1.0 27} {1.8 -300}} {
        lassign $pair vdd temp
        lrange [command_failure [command_picked predict --kit sky130 --design $good \
            --process tt --vdd $vdd --temp $temp]] 0 3
    }
} -result {{1 {} 1 {hullpath: --vdd gives supply 1.599 V, outside kit sky130's range of 1.6 to 1.95 V}} {1 {} 1 {hullpath: --vdd gives supply 1.951 V, outside kit sky130's range of 1.6 to 1.95 V}} {1 {} 1 {hullpath: --temp gives temperature -40.1 C, outside kit sky130's range of -40 to 125 C}} {1 {} 1 {hullpath: --temp gives temperature 125.1 C, outside kit sky130's range of -40 to 125 C}} {1 {} 1 {hullpath: --vdd gives supply 5 V, outside kit sky130's range of 1.6 to 1.95 V}} {1 {} 1 {hullpath: --vdd gives supply 2.5 V, outside kit sky130's range of 1.6 to 1.95 V}} {1 {} 1 {hullpath: --vdd gives supply 1.0 V, outside kit sky130's range of 1.6 to 1.95 V}} {1 {} 1 {hullpath: --temp gives temperature -300 C, outside kit sky130's range of -40 to 125 C}}}

test command-predict-needs {predict needs its conditions} -body {
    command_failure [command_picked predict --kit sky130 --design x.tcl --process tt --vdd 1.6]
} -result {1 {} 1 {hullpath: predict needs --temp}}

# ---------------------------------------------------------------- usage

test command-help {help prints the usage and succeeds} -body {
    lassign [command_run help] status out err
    list $status [string match "usage: hullpath shapes *" $out] $err
} -result {0 1 {}}

test command-help-options {-h and --help print the usage and succeed, as help does} -body {
    lmap option {-h --help} {
        lassign [command_run $option] status out err
        list $status [string match "usage: hullpath shapes *" $out] $err
    }
} -result {{0 1 {}} {0 1 {}}}

test command-help-extra {--help with an argument fails on one line} -body {
    command_failure [command_run --help shapes]
} -result {1 {} 1 {hullpath: --help takes no arguments}}

test command-bare {no subcommand prints the usage and fails} -body {
    lassign [command_run] status out err
    list $status [string match "usage: hullpath shapes *" $out] $err
} -result {1 1 {}}

test command-unknown-subcommand {an unknown subcommand fails on one line} -body {
    command_failure [command_run frobnicate]
} -result {1 {} 1 {hullpath: unknown subcommand 'frobnicate' (shapes, sweep, pick, predict, help)}}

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

file delete -force $command_folder
