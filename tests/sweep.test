# ============================================================================
# sweep.test  candidates, run results and table rows
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::sweep

set sweep_kit  [::hullpath::kit::load sky130]
set sweep_path [dict create meters {
    {source VM1 count 4 class rise}
    {source VM2 count 60 class hold_quiet}
}]

proc sweep_result {figures {status ok} {message ""}} {
    dict create status $status figures $figures message $message \
        deck /runs/x/deck.sp log /runs/x/ngspice.log
}

set sweep_good [dict create start_away 1e-4 settled 1 settle_s 1.1e-9 \
    delay_s 6.2e-10 rise_s 9.3e-11 q_vm1 -1e-13 q_vm2 -1e-16]

# ---------------------------------------------------------------- candidates

test sweep-candidates-16k {16,384 bits of 32-bit words give 64 candidates} -body {
    llength [::hullpath::sweep::candidates [::hullpath::shapes::list 16384 32]]
} -result 64

test sweep-candidates-2k {2,048 bits give 52, since r = 3 has no n chain} -body {
    set all [::hullpath::sweep::candidates [::hullpath::shapes::list 2048 32]]
    list [llength $all] [lsort -unique [lmap c $all {
        if {[dict get $c r] != 3} continue
        dict get $c n
    }]]
} -result {52 0}

test sweep-label {a candidate's label names r, c, n and k} -body {
    ::hullpath::sweep::label [dict create r 6 c 0 n 1.5 k 2]
} -result r6_c0_n1.5_k2

test sweep-columns {the table has four figures per corner} -body {
    ::hullpath::sweep::columns {tt ss}
} -result {r c n k structure cells_per_line devices keys delay_ns_tt rise_ps_tt energy_pj_tt nonswitching_pj_tt delay_ns_ss rise_ps_ss energy_pj_ss nonswitching_pj_ss leakage_ua hull status note}

# ---------------------------------------------------------------- access runs

test sweep-access-good {a settled run gives delay, rise and weighted energy} -body {
    set figures [::hullpath::sweep::access_figures $sweep_path [sweep_result $sweep_good] 1.8]
    list [format %.3f [dict get $figures delay_ns]] [format %.1f [dict get $figures rise_ps]] \
        [format %.5f [dict get $figures energy_pj]] [format %.5f [dict get $figures nonswitching_pj]]
} -result {0.620 93.0 0.73080 0.01080}

test sweep-access-slow {a run that has not settled is too slow, with no figures} -body {
    ::hullpath::sweep::access_figures $sweep_path \
        [sweep_result {start_away 1e-4 settled 0}] 1.8
} -result {settled 0}

test sweep-access-start {a path that starts away from its logic state is an error} -body {
    ::hullpath::sweep::access_figures $sweep_path \
        [sweep_result [dict replace $sweep_good start_away 0.0181]] 1.8
} -returnCodes error -match glob -result {hullpath: /runs/x/deck.sp starts 0.0181 V away*}

test sweep-access-start-inside {a start just inside the band passes} -body {
    dict get [::hullpath::sweep::access_figures $sweep_path \
        [sweep_result [dict replace $sweep_good start_away 0.0179]] 1.8] settled
} -result 1

test sweep-access-no-delay {a settled run without its delay is an error} -body {
    ::hullpath::sweep::access_figures $sweep_path \
        [sweep_result [dict remove $sweep_good delay_s]] 1.8
} -returnCodes error -result {hullpath: /runs/x/deck.sp printed no delay_s}

test sweep-access-negative {a negative delay is an error} -body {
    ::hullpath::sweep::access_figures $sweep_path \
        [sweep_result [dict replace $sweep_good delay_s -1e-11]] 1.8
} -returnCodes error -match glob -result {*not positive}

test sweep-access-settled-garbled {a settled flag other than 0 or 1 is an error} -body {
    ::hullpath::sweep::access_figures $sweep_path \
        [sweep_result [dict replace $sweep_good settled 0.5]] 1.8
} -returnCodes error -match glob -result {*settled '0.5', not 0 or 1}

test sweep-access-failed-run {a failed run passes its message on} -body {
    ::hullpath::sweep::access_figures $sweep_path \
        [sweep_result {} error {hullpath: /runs/x/deck.sp: Timestep too small}] 1.8
} -returnCodes error -result {hullpath: /runs/x/deck.sp: Timestep too small}

# ---------------------------------------------------------------- leakage runs

proc sweep_leak {ones zeros} {
    dict create line_ones 1e-8 line_zeros 1.95 ones_vm1 $ones ones_vm2 -1e-10 \
        zeros_vm1 $zeros zeros_vm2 -1e-10
}

test sweep-leak-larger {leakage is the larger state, in both orders} -body {
    list [format %.3f [dict get [::hullpath::sweep::leak_figures $sweep_path \
            [sweep_result [sweep_leak -2e-7 -1e-7]] 1.95] leakage_ua]] \
        [format %.3f [dict get [::hullpath::sweep::leak_figures $sweep_path \
            [sweep_result [sweep_leak -1e-7 -2e-7]] 1.95] leakage_ua]]
} -result {0.806 0.806}

test sweep-leak-state {a leakage run whose word line 0 is in the wrong state is an error} -body {
    ::hullpath::sweep::leak_figures $sweep_path \
        [sweep_result [dict replace [sweep_leak -1e-7 -1e-7] line_zeros 0.2]] 1.95
} -returnCodes error -match glob -result {*holds word line 0 at * V with all zeros}

# ---------------------------------------------------------------- rows

set sweep_row [dict create r 6 c 0 n 1 k 1 structure 3+3 cells_per_line 32 devices 300 keys 60]

test sweep-row-ok {a candidate with good runs is ok} -body {
    set results [dict create r6_c0_n1_k1/tt [sweep_result $sweep_good] \
        r6_c0_n1_k1/leak [sweep_result [sweep_leak -1e-7 -1e-7]]]
    set row [::hullpath::sweep::candidate_row $sweep_kit $sweep_path $sweep_row $results r6_c0_n1_k1 tt]
    list [dict get $row status] [dict get $row delay_ns_tt] [dict get $row leakage_ua] [dict get $row note]
} -result {ok 0.62 0.406 {}}

test sweep-row-error {a failed run makes an error row naming its deck, never a zero} -body {
    set results [dict create r6_c0_n1_k1/tt [sweep_result {} error {hullpath: /runs/x/deck.sp: Timestep too small}] \
        r6_c0_n1_k1/leak [sweep_result [sweep_leak -1e-7 -1e-7]]]
    set row [::hullpath::sweep::candidate_row $sweep_kit $sweep_path $sweep_row $results r6_c0_n1_k1 tt]
    list [dict get $row status] [dict get $row delay_ns_tt] [dict get $row energy_pj_tt] [dict get $row note]
} -result {error {} {} {hullpath: /runs/x/deck.sp: Timestep too small}}

test sweep-row-error-wins {an error at one corner outranks too slow at another} -body {
    set results [dict create r6_c0_n1_k1/tt [sweep_result {start_away 1e-4 settled 0}] \
        r6_c0_n1_k1/ss [sweep_result {} error {hullpath: /runs/y/deck.sp: no simulations run}] \
        r6_c0_n1_k1/leak [sweep_result [sweep_leak -1e-7 -1e-7]]]
    dict get [::hullpath::sweep::candidate_row $sweep_kit $sweep_path $sweep_row $results \
        r6_c0_n1_k1 {tt ss}] status
} -result error

test sweep-row-missing {a candidate without its runs is an error} -body {
    set row [::hullpath::sweep::candidate_row $sweep_kit $sweep_path $sweep_row {} r6_c0_n1_k1 tt]
    list [dict get $row status] [dict get $row note]
} -result {error {hullpath: no run of r6_c0_n1_k1 at tt; hullpath: no leakage run of r6_c0_n1_k1}}

# ---------------------------------------------------------------- hull

proc sweep_hull_row {r n status energy delay} {
    dict create r $r c 0 n $n k 1 energy_pj_tt $energy delay_ns_ss $delay status $status
}

# The error row is lower than every ok row in both figures and the too
# slow row has no delay, so either would show if it were counted.
set sweep_hull_table [list \
    [sweep_hull_row 7 1   ok       0.90 1.20] \
    [sweep_hull_row 6 1   ok       0.70 1.50] \
    [sweep_hull_row 6 2   ok       0.95 1.60] \
    [sweep_hull_row 7 2   too_slow 0.10 ""] \
    [sweep_hull_row 8 1.5 error    0.10 0.10]]

proc sweep_hull_column {table corners} {
    set hull [::hullpath::sweep::mark_hull $::sweep_kit $corners $table]
    list [lmap row [dict get $hull table] {dict get $row hull}] [dict get $hull missing]
}

test sweep-hull-column {ok rows are yes or no, other rows are empty} -body {
    sweep_hull_column $sweep_hull_table {tt ss}
} -result {{yes yes no {} {}} {}}

test sweep-hull-reversed {the column is the same with the rows reversed} -body {
    sweep_hull_column [lreverse $sweep_hull_table] {ss tt}
} -result {{{} {} no yes yes} {}}

test sweep-hull-no-slow {without the slow corner every row is empty} -body {
    sweep_hull_column $sweep_hull_table {tt ff}
} -result {{{} {} {} {} {}} ss}

test sweep-hull-no-corners {without both corners both are named} -body {
    lindex [sweep_hull_column $sweep_hull_table ff] 1
} -result {tt ss}

test sweep-hull-none-ok {with no ok row the hull is empty} -body {
    dict get [::hullpath::sweep::mark_hull $sweep_kit {tt ss} [lrange $sweep_hull_table 3 4]] hull
} -result {}

test sweep-hull-garbled {an ok row with a garbled delay fails} -body {
    ::hullpath::sweep::mark_hull $sweep_kit {tt ss} [list [sweep_hull_row 6 1 ok 0.70 fast]]
} -returnCodes error -match glob -result {hullpath: candidate (r 6, c 0, n 1, k 1) gives delay_ns_ss 'fast'*}

# ---------------------------------------------------------------- options

test sweep-corner-unknown {a corner the kit lacks fails before any run} -body {
    ::hullpath::sweep::run [dict create kit $sweep_kit bits 2048 word 32 corners {tt sf} \
        jobs "" out [file join [temporaryDirectory] never]]
} -returnCodes error -result {hullpath: corner 'sf' is not one of kit sky130's corners (tt, ss, ff)}

# ---------------------------------------------------------------- sources

test sweep-sources {the PDK folder and model file are absolute, from a relative PDK_ROOT too} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) pdk
} -body {
    set sources [::hullpath::sweep::sources $sweep_kit]
    list [expr {[dict get $sources pdk_folder] eq [file join [pwd] pdk sky130A]}] \
        [expr {[dict get $sources model_file]
               eq [file join [pwd] pdk sky130A libs.tech combined sky130.lib.spice]}]
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -result {1 1}

test sweep-sources-absolute {an absolute PDK_ROOT is named without its detours} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/../opt/pdk
} -body {
    dict get [::hullpath::sweep::sources $sweep_kit] pdk_folder
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -result /opt/pdk/sky130A

cleanupTests
