# ============================================================================
# pick.test  screen conditions, limits, verdicts and the choice
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::pick

set pick_root   [file dirname [file dirname [file normalize [info script]]]]
set pick_cases  [file join $pick_root tests cases pick]
set pick_locked [file join $pick_root signoff rowdec6_sky130.limits.toml]
set pick_kit    [::hullpath::kit::load sky130]
set pick_maxima {delay 1.5 rise 400 energy 3.0 leakage 10}

proc pick_limits {name} {
    ::hullpath::pick::maxima $::pick_kit \
        [::hullpath::limits::read [file join $::pick_cases $name.toml]]
}

# A screened row of shape (6,0) with its worst figures.
proc pick_row {n k delay rise energy leakage} {
    dict create r 6 c 0 n $n k $k structure 3+3 devices 300 status ok note "" \
        delay_ns $delay rise_ps $rise energy_pj $energy leakage_ua $leakage
}

proc pick_judged {args} {
    set row [pick_row {*}$args]
    dict merge $row [::hullpath::pick::judge $row $::pick_maxima 20]
}

proc pick_labels {rows} {
    lmap row $rows {::hullpath::sweep::label $row}
}

# ---------------------------------------------------------------- conditions

test pick-conditions {delay at ss, low supply, both ends; energy at tt, high; leakage at ff, hot} -body {
    set result {}
    dict for {screen at} [::hullpath::pick::conditions $pick_kit] {
        lappend result $screen [dict values $at]
    }
    set result
} -result {slow_cold {ss 1.6 -40 access} slow_hot {ss 1.6 125 access} typical_cold {tt 1.95 -40 access} typical_hot {tt 1.95 125 access} fast_hot {ff 1.95 125 leak}}

test pick-columns {each row's figure at each of its screens, then the worst} -body {
    ::hullpath::pick::columns
} -result {r c n k structure devices delay_ns_slow_cold delay_ns_slow_hot rise_ps_slow_cold rise_ps_slow_hot energy_pj_typical_cold energy_pj_typical_hot leakage_ua_fast_hot delay_ns rise_ps energy_pj leakage_ua status verdict misses hull pick}

# ---------------------------------------------------------------- limits

test pick-maxima-locked {the limits come from the locked file} -body {
    ::hullpath::pick::maxima $pick_kit [::hullpath::limits::read $pick_locked]
} -result {delay 1.5 rise 400 energy 3.0 leakage 10}

test pick-maxima-low-supply {a delay row below the kit's low supply fails naming the range} -body {
    pick_limits low_supply
} -returnCodes error -match glob -result {hullpath: *low_supply.toml row delay gives supply 1.5 V, outside kit sky130's range of 1.6 to 1.95 V}

test pick-maxima-wide-temperature {a rise row colder than the kit fails naming the range} -body {
    pick_limits wide_temperature
} -returnCodes error -match glob -result {hullpath: *wide_temperature.toml row rise gives temperature -55 C, outside kit sky130's range of -40 to 125 C}

test pick-maxima-range-ends {a row just past each end of the kit's range fails} -body {
    lmap name {supply_below supply_above temperature_below temperature_above} {
        catch {pick_limits $name} message
        regsub {^hullpath: \S+/} $message {}
    }
} -result {{supply_below.toml row delay gives supply 1.599 V, outside kit sky130's range of 1.6 to 1.95 V} {supply_above.toml row energy gives supply 1.951 V, outside kit sky130's range of 1.6 to 1.95 V} {temperature_below.toml row rise gives temperature -40.1 C, outside kit sky130's range of -40 to 125 C} {temperature_above.toml row leakage gives temperature 125.1 C, outside kit sky130's range of -40 to 125 C}}

test pick-maxima-raised-supply {a delay row whose low supply lies above the screen's fails} -body {
    pick_limits raised_supply
} -returnCodes error -match glob -result {hullpath: the delay screen runs at 1.6 V, but the delay row of *raised_supply.toml has its low supply at 1.7 V}

test pick-maxima-narrow-temperature {a rise row warmer than the cold screen fails} -body {
    pick_limits narrow_temperature
} -returnCodes error -match glob -result {hullpath: the rise screens run at -40, 125 C, but the rise row of *narrow_temperature.toml spans -20 to 125 C}

test pick-maxima-leakage-corner {a leakage row at another process fails} -body {
    pick_limits leakage_corner
} -returnCodes error -match glob -result {hullpath: the leakage screen runs at process ff, which the leakage row of *leakage_corner.toml does not hold (tt)}

test pick-maxima-no-maximum {a row without its maximum fails} -body {
    pick_limits no_maximum
} -returnCodes error -match glob -result {hullpath: *no_maximum.toml row energy has no max}

test pick-maxima-missing {a missing limits file fails} -body {
    pick_limits absent
} -returnCodes error -match glob -result {hullpath: cannot read limits file *absent.toml}

test pick-maxima-garbled {a garbled limits file fails naming its line} -body {
    ::hullpath::pick::maxima $pick_kit [::hullpath::limits::read \
        [file join $pick_root tests cases limits bad_number.toml]]
} -returnCodes error -match glob -result {hullpath: *bad_number.toml line *}

# ---------------------------------------------------------------- screened rows

set pick_path [dict create structure 3+3 devices 300 meters {
    {source VM1 count 4 class rise}
    {source VM2 count 60 class hold_quiet}
}]
set pick_candidate [dict create r 6 c 0 n 1 k 1.5]

proc pick_result {figures {status ok} {message ""}} {
    dict create status $status figures $figures message $message \
        deck /runs/x/deck.sp log /runs/x/ngspice.log
}

proc pick_access {delay rise} {
    pick_result [dict create start_away 1e-4 settled 1 settle_s 2e-9 \
        delay_s $delay rise_s $rise q_vm1 -1e-13 q_vm2 -1e-16]
}

# Access runs at every screen, with the given delays at the two slow ones.
proc pick_results {cold hot} {
    set label r6_c0_n1_k1.5
    dict create \
        $label/slow_cold    [pick_access $cold 1.3e-10] \
        $label/slow_hot     [pick_access $hot 1.2e-10] \
        $label/typical_cold [pick_access 6e-10 1e-10] \
        $label/typical_hot  [pick_access 6e-10 1e-10] \
        $label/fast_hot     [pick_result {line_ones 1e-8 line_zeros 1.95 ones_vm1 -1e-7
                                           ones_vm2 -1e-10 zeros_vm1 -1e-7 zeros_vm2 -1e-10}]
}

proc pick_screened {results} {
    ::hullpath::pick::screen_row $::pick_kit $::pick_candidate $::pick_path $results
}

test pick-row-worst-cold {the slower temperature end gives the delay, cold slower} -body {
    set row [pick_screened [pick_results 1.1e-9 9e-10]]
    list [dict get $row status] [dict get $row delay_ns_slow_cold] [dict get $row delay_ns_slow_hot] \
        [dict get $row delay_ns] [dict get $row rise_ps] [dict get $row leakage_ua]
} -result {ok 1.1 0.9 1.1 130 0.406}

test pick-row-worst-hot {the slower temperature end gives the delay, hot slower} -body {
    dict get [pick_screened [pick_results 9e-10 1.1e-9]] delay_ns
} -result 1.1

test pick-row-energy {energy is the larger of the two typical screens at the high supply} -body {
    set row [pick_screened [pick_results 1.1e-9 9e-10]]
    list [dict get $row energy_pj_typical_cold] [dict get $row energy_pj]
} -result {0.7917 0.7917}

test pick-row-not-settled {a screen that has not settled leaves the delay empty, too slow} -body {
    set results [dict replace [pick_results 1.1e-9 9e-10] \
        r6_c0_n1_k1.5/slow_cold [pick_result {start_away 1e-4 settled 0}]]
    set row [pick_screened $results]
    list [dict get $row status] [dict get $row delay_ns] [dict get $row delay_ns_slow_hot] [dict get $row note]
} -result {too_slow {} 0.9 {not settled by 50 ns at slow_cold}}

test pick-row-failed {a failed screen makes an error row, never a zero} -body {
    set results [dict replace [pick_results 1.1e-9 9e-10] \
        r6_c0_n1_k1.5/slow_hot [pick_result {} error {hullpath: /runs/x/deck.sp: Timestep too small}]]
    set row [pick_screened $results]
    list [dict get $row status] [dict get $row delay_ns] [dict get $row note]
} -result {error {} {hullpath: /runs/x/deck.sp: Timestep too small}}

test pick-row-missing {a missing leakage run makes an error row} -body {
    set row [pick_screened [dict remove [pick_results 1.1e-9 9e-10] r6_c0_n1_k1.5/fast_hot]]
    list [dict get $row status] [dict get $row leakage_ua] [dict get $row note]
} -result {error {} {hullpath: no run of r6_c0_n1_k1.5 at fast_hot}}

# ---------------------------------------------------------------- verdict

# The 20% margin allows 1.2 ns, 320 ps, 2.4 pJ and 8 uA.
test pick-judge-at-limits {figures at the allowed values pass} -body {
    dict get [pick_judged 1 1.5 1.2 320 2.4 8] pass
} -result 1

test pick-judge-past-delay {a delay just past its allowed value fails on delay} -body {
    set judged [pick_judged 1 1.5 1.2001 320 2.4 8]
    list [dict get $judged pass] [lindex [dict get $judged misses] 0 0] [dict get $judged row]
} -result {0 delay delay}

test pick-judge-past-rise {a rise just past its allowed value fails on rise} -body {
    set judged [pick_judged 1 1.5 1.2 320.1 2.4 8]
    list [dict get $judged pass] [lindex [dict get $judged misses] 0 0]
} -result {0 rise}

test pick-judge-past-energy {an energy just past its allowed value fails on energy} -body {
    set judged [pick_judged 1 1.5 1.2 320 2.401 8]
    list [dict get $judged pass] [lindex [dict get $judged misses] 0 0]
} -result {0 energy}

test pick-judge-past-leakage {a leakage just past its allowed value fails on leakage} -body {
    set judged [pick_judged 1 1.5 1.2 320 2.4 8.001]
    list [dict get $judged pass] [lindex [dict get $judged misses] 0 0]
} -result {0 leakage}

test pick-judge-margin {a delay under the limit but inside the margin fails} -body {
    set judged [pick_judged 1 1.5 1.4 100 1 1]
    list [dict get $judged pass] [format %.4f [dict get $judged share]]
} -result {0 1.1667}

test pick-judge-not-settled {a path that has not settled fails on delay with no finite share} -body {
    set judged [pick_judged 1 1.5 "" "" 1 1]
    list [dict get $judged pass] [lmap miss [dict get $judged misses] {lindex $miss 0}] \
        [dict get $judged share] [dict get $judged row]
} -result {0 {delay rise} Inf delay}

test pick-judge-worst-row {the share names the row furthest past its value} -body {
    set judged [pick_judged 1 1.5 1.32 400 2.4 8]
    list [lmap miss [dict get $judged misses] {lindex $miss 0}] [dict get $judged row]
} -result {{delay rise} rise}

# ---------------------------------------------------------------- choice

test pick-choose-energy {least energy wins, in either order} -body {
    set a [pick_judged 1 1.5 1.0 130 1.1 1]
    set b [pick_judged 1.5 1.5 0.9 130 1.2 1]
    list [pick_labels [list [::hullpath::pick::choose [list $a $b]]]] \
         [pick_labels [list [::hullpath::pick::choose [list $b $a]]]]
} -result {r6_c0_n1_k1.5 r6_c0_n1_k1.5}

test pick-choose-delay-tie {with equal energy the faster wins, in either order} -body {
    set a [pick_judged 1 1.5 1.0 130 1.1 1]
    set b [pick_judged 1.5 1.5 0.9 130 1.1 1]
    list [pick_labels [list [::hullpath::pick::choose [list $a $b]]]] \
         [pick_labels [list [::hullpath::pick::choose [list $b $a]]]]
} -result {r6_c0_n1.5_k1.5 r6_c0_n1.5_k1.5}

test pick-choose-equal {equal figures go to the earlier candidate of the shape table} -body {
    set a [pick_judged 1 1.5 1.0 130 1.1 1]
    set b [pick_judged 2 1 1.0 130 1.1 1]
    set c [pick_judged 1 2 1.0 130 1.1 1]
    list [pick_labels [list [::hullpath::pick::choose [list $b $c $a]]]] \
         [pick_labels [list [::hullpath::pick::choose [list $c $a $b]]]]
} -result {r6_c0_n1_k1.5 r6_c0_n1_k1.5}

test pick-choose-leakage {the least energy over the leakage limit is passed over} -body {
    set leaky [pick_judged 1 1.5 1.0 130 0.9 8.5]
    set tight [pick_judged 1 2 1.0 130 1.6 7.9]
    list [pick_labels [list [::hullpath::pick::choose [list $leaky $tight]]]] \
         [pick_labels [list [::hullpath::pick::choose [list $tight $leaky]]]]
} -result {r6_c0_n1_k2 r6_c0_n1_k2}

test pick-choose-none {no passing candidate gives no pick} -body {
    ::hullpath::pick::choose [list [pick_judged 1 1.5 1.3 130 1 1]]
} -result {}

test pick-closest {the least share is the closest, in either order} -body {
    set a [pick_judged 1 1.5 1.3 130 1 1]
    set b [pick_judged 1.5 1.5 1.25 130 1 1]
    list [pick_labels [list [::hullpath::pick::closest [list $a $b]]]] \
         [pick_labels [list [::hullpath::pick::closest [list $b $a]]]]
} -result {r6_c0_n1.5_k1.5 r6_c0_n1.5_k1.5}

test pick-closest-equal {equal shares go to the earlier candidate} -body {
    set a [pick_judged 1 1.5 1.3 130 1 1]
    set b [pick_judged 1.5 1.5 1.3 130 1 1]
    pick_labels [list [::hullpath::pick::closest [list $b $a]]]
} -result {r6_c0_n1_k1.5}

test pick-shortfall {no passing candidate names the closest and the row it misses} -body {
    set a [pick_judged 1 1.5 1.3 130 1 1]
    set b [pick_judged 1.5 1.5 1.25 130 1 8.5]
    ::hullpath::pick::shortfall [list $a $b] $pick_maxima 20 "shape (6,0) of 2048 bits"
} -result {hullpath: no candidate of shape (6,0) of 2048 bits passes every screen; the closest, r6_c0_n1.5_k1.5, misses delay (1.25 against 1.2 allowed, 1.5 less 20%), leakage (8.5 against 8 allowed, 10 less 20%)}

test pick-shortfall-slow {a closest path that never settled is named as such} -body {
    ::hullpath::pick::shortfall [list [pick_judged 1 0 "" "" 1 1]] $pick_maxima 20 "shape (6,0)"
} -result {hullpath: no candidate of shape (6,0) passes every screen; the closest, r6_c0_n1_k0, misses delay (not settled by 50 ns), rise (not settled by 50 ns)}

# ---------------------------------------------------------------- predict inputs

test pick-predict-process {a process that is not one of the kit's corners fails} -body {
    ::hullpath::pick::predict $pick_kit [::hullpath::design::load \
        [file join $pick_root tests cases design good.tcl]] sf 1.6 -40 \
        [file join [temporaryDirectory] predict_sf]
} -returnCodes error -result {hullpath: process 'sf' is not one of kit sky130's corners (tt, ss, ff)}
