# ============================================================================
# pick_run.test  simulated screens, the committed design and predict
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::pick
package require json

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set run_root    [file dirname [file dirname [file normalize [info script]]]]
set run_program [file join $run_root bin hullpath]
set run_folder  [file join [temporaryDirectory] pick_run]
set run_kit     [::hullpath::kit::load sky130]
set run_design  [file join $run_root designs rowdec6_sky130.tcl]
set run_limits  [file join $run_root signoff rowdec6_sky130.limits.toml]
file delete -force $run_folder
file mkdir $run_folder

proc run_text {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status, stdout and stderr of bin/hullpath run in FOLDER.
proc run_command {folder args} {
    set out [file join $::run_folder stdout]
    set err [file join $::run_folder stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $::run_program {*}$args >$out 2>$err} \
            message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    list $status [run_text $out] [run_text $err]
}

proc run_in {folder args} {
    set here [pwd]
    cd $folder
    try {
        run_command $folder {*}$args
    } finally {
        cd $here
    }
}

# ---------------------------------------------------------------- nominal only

# Candidate (6,0) with n = 0 and k = 1.5 meets the delay row less the
# margin at ss, 1.8 V and 27 C, but not at ss, 1.6 V and -40 C.
test pick-run-nominal-only {a candidate that passes only at nominal conditions is rejected} -body {
    set candidate [dict create r 6 c 0 rows 64 cells_per_line 32 n 0 k 1.5]
    set path   [::hullpath::sweep::candidate_path $run_kit $candidate]
    set folder [file join $run_folder nominal]
    set jobs   [::hullpath::pick::jobs $run_kit $candidate $path $folder]
    foreach job [lindex [::hullpath::sweep::candidate_jobs $run_kit $candidate ss $folder] 2] {
        if {[string match */ss [dict get $job name]]} {
            lappend jobs $job
        }
    }
    set results [::hullpath::spice::run_jobs $jobs -kit $run_kit]
    set maxima  [::hullpath::pick::maxima $run_kit [::hullpath::limits::read $run_limits]]
    set margin  [dict get $run_kit pick_margin_pct]

    set screened [::hullpath::pick::screen_row $run_kit $candidate $path $results]
    set nominal  [::hullpath::sweep::access_figures $path \
        [dict get $results r6_c0_n0_k1.5/ss] [dict get $run_kit vdd_nominal]]
    set at_nominal [dict merge $screened [dict filter $nominal key delay_ns rise_ps]]
    set verdict    [::hullpath::pick::judge $screened $maxima $margin]
    list [dict get [::hullpath::pick::judge $at_nominal $maxima $margin] pass] \
        [dict get $verdict pass] [lmap miss [dict get $verdict misses] {lindex $miss 0}] \
        [expr {[dict get $screened delay_ns] > [dict get $nominal delay_ns]}]
} -result {1 0 delay 1}

# ---------------------------------------------------------------- committed design

# The pick runs from a scratch folder that holds the locked limits, so
# that the command line is the committed one and nothing in the project
# is written.
test pick-run-regenerate {the pick's command gives the committed design again} -body {
    set folder [file join $run_folder regenerate]
    file mkdir [file join $folder signoff]
    file copy $run_limits [file join $folder signoff]
    set command [string trimleft [lindex [split [run_text $run_design] \n] 1] "# "]
    set words [lassign $command program]
    lassign [run_in $folder {*}$words] status out err
    set written [file join $folder designs rowdec6_sky130.tcl]
    list $status $err $program [expr {[file exists $written] && [run_text $written] eq [run_text $run_design]}]
} -result {0 {} bin/hullpath 1}

test pick-run-screens {every candidate of (6,0) is screened, and the pick is the one written} -body {
    set table [file join $run_folder regenerate build runs pick-sky130-2048-32-r6_c0 screens.csv]
    lassign [::hullpath::report::read_csv $table] columns rows
    set design [::hullpath::design::load $run_design]
    set picked {}
    set hull   0
    set passed 0
    foreach row $rows {
        if {[dict get $row pick] eq "yes"} {
            lappend picked [dict get $row n],[dict get $row k]
        }
        incr hull   [expr {[dict get $row hull] eq "yes"}]
        incr passed [expr {[dict get $row verdict] eq "pass"}]
    }
    list [llength $rows] $picked [expr {$picked eq "[dict get $design n],[dict get $design k]"}] \
        [expr {$hull > 0}] [expr {$passed > 0}]
} -match glob -result {16 * 1 1 1}

test pick-run-sources {the screen table names the model file and PDK folder, and no lock is left} -body {
    set folder [file join $run_folder regenerate build runs pick-sky130-2048-32-r6_c0]
    set meta [dict get [::json::json2dict [run_text [file join $folder screens.json]]] meta]
    list [dict get $meta model_file] [dict get $meta pdk_folder] \
        [file exists [file join $folder hullpath.lock]]
} -result [list [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
    [file join $::env(PDK_ROOT) sky130A] 0]

# ---------------------------------------------------------------- predict

test pick-run-predict {predict at the slow, cold screen gives the design's delay} -body {
    set design [::hullpath::design::load $run_design]
    lassign [run_command $run_folder predict --kit sky130 --design $run_design \
        --process ss --vdd 1.6 --temp -40 --out [file join $run_folder predict_ss]] status out err
    regexp -line {^delay_ns = (\S+)$} $out -> delay
    list $status $err [expr {$delay == [dict get $design delay_ns]}]
} -result {0 {} 1}

test pick-run-predict-typical {predict at tt, 1.8 V, 27 C is faster than at the slow, cold screen} -body {
    set design [::hullpath::design::load $run_design]
    lassign [run_command $run_folder predict --kit sky130 --design $run_design \
        --process tt --vdd 1.8 --temp 27 --out [file join $run_folder predict_tt]] status out err
    regexp -line {^delay_ns = (\S+)$} $out -> delay
    list $status $err [expr {$delay > 0 && $delay < [dict get $design delay_ns]}]
} -result {0 {} 1}

file delete -force $run_folder
