# ============================================================================
# path.test  simulated figures against second simulations and C V^2
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::sweep

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set path_root  [file dirname [file dirname [file normalize [info script]]]]
set path_cases [file join $path_root tests cases path]
set path_runs  [file join [temporaryDirectory] path]
set path_kit   [::hullpath::kit::load sky130]
set path_init  [list "set ngbehavior=[dict get $path_kit ngspice_behavior]" "set num_threads=1"]
file delete -force $path_runs

proc path_header {title} {
    set lib [file join $::env(PDK_ROOT) [dict get $::path_kit pdk] [dict get $::path_kit model_lib]]
    join [list "* $title" ".lib $lib tt" ".temp 27" ".param supply = 1.8" ""] \n
}

proc path_job {name deck required} {
    dict create name $name folder [file join $::path_runs $name] init $::path_init \
        deck $deck required $required
}

proc path_close {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# ---------------------------------------------------------------- decks

# A 4x inverter into the gates of 64 access transistors, merged with m=
# on the kit instance or repeated 64 times.
proc path_m64_deck {merged} {
    set lines [list [path_header "m=64 against 64 instances"] \
        "VDD vdd 0 {supply}" \
        "VIN in 0 pwl(0 0 100p 0 200p {supply} 1.5n {supply} 1.6n 0)" \
        "XDRN y in 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15" \
        "XDRP y in vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.18"]
    if {$merged} {
        lappend lines "XLOAD 0 y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64"
    } else {
        for {set i 1} {$i <= 64} {incr i} {
            lappend lines "XLOAD$i 0 y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15"
        }
    }
    lappend lines ".tran 1p 3n" ".control" "run" \
        "meas tran fall_s trig v(in) val=0.9 rise=1 targ v(y) val=0.9 fall=1" \
        "meas tran rise_s trig v(in) val=0.9 fall=1 targ v(y) val=0.9 rise=1" \
        "print fall_s rise_s" ".endc" ".end"
    join $lines \n
}

# One inverter stage as the tool writes and measures a path: the
# address driver, the stage on its own meter and its load.
proc path_stage {size load} {
    set kit $::path_kit
    set body [::hullpath::netlist::gate_devices $kit drive_a0 inv 4 addr_in a0 vdd_aux other 1]
    lappend body {*}[::hullpath::netlist::gate_devices $kit stage inv $size a0 wl0 vdd_m1 "" 1]
    lappend body {*}$load
    dict create body $body pins {a0} wordline wl0 settle {{a0 1 0} {wl0 0 1}} \
        meters {{source VM1 node vdd_m1 count 1 class rise}}
}

set path_fanout [path_stage 1 [::hullpath::netlist::gate_devices $path_kit fanout inv 4 wl0 y vdd_aux "" 1]]
set path_load_f 200e-15
set path_charge [path_stage 4 [list "CLOAD wl0 0 200f"]]

set path_hand [path_header "inverter stage by hand"]
append path_hand [read [set channel [open [file join $path_cases inverter_stage.sp] r]]]
close $channel

# ---------------------------------------------------------------- runs

set path_jobs [list \
    [path_job m64_merged   [path_m64_deck 1] {fall_s rise_s}] \
    [path_job m64_repeated [path_m64_deck 0] {fall_s rise_s}] \
    [path_job stage_tool   [::hullpath::netlist::access_deck $path_kit $path_fanout tt 1.8 27] {settled}] \
    [path_job stage_hand   $path_hand {delay_s rise_s}] \
    [path_job charge       [::hullpath::netlist::access_deck $path_kit $path_charge tt 1.8 27] {settled}]]

set path_slow_kit [::hullpath::kit::parse [file join $path_cases slow.kit]]
set path_slow     [dict create r 3 c 0 rows 8 cells_per_line 32 n 0 k 0]
lassign [::hullpath::sweep::candidate_jobs $path_slow_kit $path_slow tt [file join $path_runs slow]] \
    path_slow_path path_slow_row jobs
lappend path_jobs {*}$jobs

set path_real [dict create r 6 c 0 rows 64 cells_per_line 32 n 1.5 k 1.5]
lassign [::hullpath::sweep::candidate_jobs $path_kit $path_real tt [file join $path_runs real]] \
    path_real_path path_real_row jobs
lappend path_jobs {*}$jobs

set path_results [::hullpath::spice::run_jobs $path_jobs -kit $path_kit]

proc path_figure {job name} {
    set result [dict get $::path_results $job]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    dict get $result figures $name
}

# ---------------------------------------------------------------- m=

test path-m64 {m=64 on a kit instance gives the delays of 64 instances} -body {
    list [path_close [path_figure m64_merged fall_s] [path_figure m64_repeated fall_s] 0.005] \
        [path_close [path_figure m64_merged rise_s] [path_figure m64_repeated rise_s] 0.005]
} -result {1 1}

# ---------------------------------------------------------------- delay

test path-stage-delay {the tool's stage delay equals a deck written by hand} -body {
    set tool [dict get [::hullpath::sweep::access_figures $path_fanout \
        [dict get $path_results stage_tool] 1.8] delay_ns]
    set hand [expr {[path_figure stage_hand delay_s] * 1e9}]
    list [path_close $tool $hand 0.02] [expr {$hand > 0.005 && $hand < 0.2}]
} -result {1 1}

test path-stage-rise {the tool's stage rise equals a deck written by hand} -body {
    set tool [dict get [::hullpath::sweep::access_figures $path_fanout \
        [dict get $path_results stage_tool] 1.8] rise_ps]
    set hand [expr {[path_figure stage_hand rise_s] * 1e12}]
    path_close $tool $hand 0.03
} -result 1

# ---------------------------------------------------------------- energy

# Charging a load C from the supply draws C V^2, half of it stored and
# half lost in the pmos. The stage's own drain adds a few femtofarads.
test path-charge-energy {a switching inverter draws C V^2 of its load} -body {
    set energy [dict get [::hullpath::sweep::access_figures $path_charge \
        [dict get $path_results charge] 1.8] energy_pj]
    set ideal [expr {$path_load_f * 1.8 * 1.8 * 1e12}]
    set ratio [expr {$energy / $ideal}]
    expr {$ratio > 1.0 && $ratio < 1.06}
} -result 1

# ---------------------------------------------------------------- candidates

test path-too-slow {a word line that cannot settle by the cap is too slow, not an error} -body {
    set row [::hullpath::sweep::candidate_row $path_slow_kit $path_slow_path $path_slow_row \
        $path_results [::hullpath::sweep::label $path_slow] tt]
    list [dict get $row status] [dict get $row delay_ns_tt] [dict get $row note]
} -result {too_slow {} {not settled by 50 ns at tt}}

test path-candidate {one candidate of the drawn shape runs through to its row} -body {
    set row [::hullpath::sweep::candidate_row $path_kit $path_real_path $path_real_row \
        $path_results [::hullpath::sweep::label $path_real] tt]
    list [dict get $row status] \
        [expr {[dict get $row delay_ns_tt] > 0.3 && [dict get $row delay_ns_tt] < 1.2}] \
        [expr {[dict get $row rise_ps_tt] > 20 && [dict get $row rise_ps_tt] < 400}] \
        [expr {[dict get $row nonswitching_pj_tt] > 0
            && [dict get $row nonswitching_pj_tt] < [dict get $row energy_pj_tt]}] \
        [expr {[dict get $row leakage_ua] > 0 && [dict get $row leakage_ua] < 10}]
} -result {ok 1 1 1 1}

# ---------------------------------------------------------------- command

set path_sweep [file join $path_runs sweep]
set path_tool  [file join $path_root bin hullpath]

test path-sweep-command {a whole sweep of the smallest memory writes both tables and the hull plot} -body {
    set output [exec [info nameofexecutable] $path_tool sweep --bits 256 --word 32 \
        --kit sky130 --corners tt,ss --out $path_sweep 2>@1]
    lassign [::hullpath::report::read_csv [file join $path_sweep candidates.csv]] columns rows
    set png [file join $path_sweep hull.png]
    set head ""
    if {[file exists $png]} {
        set channel [open $png rb]
        set head [read $channel 8]
        close $channel
    }
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row status}]] \
        [file exists [file join $path_sweep candidates.json]] \
        [llength [glob -nocomplain -directory $path_sweep *.partial]] \
        [regexp {sweep: 4 candidates, 0 errors, 12 runs} $output] \
        [expr {"yes" in [lmap row $rows {dict get $row hull}]}] \
        [file exists $png] [expr {$head eq "\x89PNG\r\n\x1a\n"}]
} -result {4 ok 1 0 1 1 1 1}

test path-sweep-keeps-table {a sweep that cannot run leaves the last good table} -body {
    set table [file join $path_sweep candidates.csv]
    set before [file mtime $table]/[file size $table]
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set code [catch {exec [info nameofexecutable] $path_tool sweep --bits 256 --word 32 \
        --kit sky130 --corners tt --out $path_sweep} message]
    set ::env(PATH) $saved
    set after [file mtime $table]/[file size $table]
    list $code $message [expr {$after eq $before}]
} -result {1 {hullpath: ngspice is not on PATH} 1}

file delete -force $path_runs
cleanupTests
