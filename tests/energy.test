# ============================================================================
# energy.test  access energy and leakage from supply meter figures
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

package require hullpath::energy

# ---------------------------------------------------------------- helpers

proc energy_meter {source count class} {
    dict create source $source count $count class $class
}

# Every value of a result to six significant digits, so that sums of
# products compare as written by hand.
proc energy_rounded {result} {
    dict map {key value} $result {format %.6g $value}
}

proc energy_access {meters figures} {
    energy_rounded [::hullpath::energy::access $meters $figures 1.8 access_r6_n1_k1.cir]
}

proc energy_leakage {meters figures} {
    energy_rounded [::hullpath::energy::leakage $meters $figures leak_r6_n1_k1.cir]
}

# ---------------------------------------------------------------- access

# ngspice's integ i(vm1) of a supply is negative, so VM1 gives
# 1.5e-13 C * 1.8 V * 4 = 1.08 pJ and VM2 gives 2.5e-14 C * 1.8 V * 10 =
# 0.45 pJ. VM2 holds, so 0.45 pJ is the non-switching term of 1.53 pJ.
set energy_two_meters [list \
    [energy_meter VM1 4  rise] \
    [energy_meter VM2 10 hold_quiet]]
set energy_two_charges {q_vm1 -1.5e-13 q_vm2 -2.5e-14 delay_s 1.2e-10}

test energy-access-two {two meters give the weighted energy and its holding part} -body {
    energy_access $energy_two_meters $energy_two_charges
} -result {energy_pj 1.53 nonswitching_pj 0.45 switching_pj 1.08}

test energy-access-two-swapped {the order of the meters does not matter} -body {
    energy_access [lreverse $energy_two_meters] $energy_two_charges
} -result {energy_pj 1.53 nonswitching_pj 0.45 switching_pj 1.08}

# VM1 falls and gives 2e-13 * 1.8 * 2 = 0.72 pJ. VM2 and VM3 hold and
# give 4e-15 * 1.8 * 5 = 0.036 pJ and 1e-15 * 1.8 * 20 = 0.036 pJ.
test energy-access-holds {both holding classes make the non-switching term} -body {
    energy_access [list \
        [energy_meter VM1 2  fall] \
        [energy_meter VM2 5  hold_toggle] \
        [energy_meter VM3 20 hold_quiet]] \
        {q_vm1 -2e-13 q_vm2 -4e-15 q_vm3 -1e-15}
} -result {energy_pj 0.792 nonswitching_pj 0.072 switching_pj 0.72}

test energy-access-supply {the supply scales the energy} -body {
    energy_rounded [::hullpath::energy::access $energy_two_meters $energy_two_charges \
        1.2 access_r6_n1_k1.cir]
} -result {energy_pj 1.02 nonswitching_pj 0.3 switching_pj 0.72}

test energy-access-missing {a missing charge fails naming the run and the figure} -body {
    energy_access $energy_two_meters {q_vm1 -1.5e-13}
} -returnCodes error -result {hullpath: access_r6_n1_k1.cir printed no q_vm2}

foreach {label value} {letters abc  empty {}  unit -1.5e-13C} {
    test energy-access-garbled-$label "a charge of '$value' fails naming the run" -body {
        energy_access $energy_two_meters [list q_vm1 $value q_vm2 -2.5e-14]
    } -returnCodes error -result "hullpath: access_r6_n1_k1.cir gives q_vm1 '$value', not a number"
}

test energy-access-no-meters {an empty meter list fails naming the run} -body {
    energy_access {} $energy_two_charges
} -returnCodes error -result {hullpath: access_r6_n1_k1.cir has no supply meters}

# A class outside rise, fall, hold_toggle and hold_quiet would otherwise be
# counted as switching without notice.
test energy-access-unknown-class {a meter of an unknown class fails naming it} -body {
    energy_access [list [energy_meter VM1 4 rising]] {q_vm1 -1.5e-13}
} -returnCodes error -match glob -result {hullpath: access_r6_n1_k1.cir *rising*}

test energy-access-garbled-count {a meter with a garbled count fails naming it} -body {
    energy_access [list [energy_meter VM1 four rise]] {q_vm1 -1.5e-13}
} -returnCodes error -match glob -result {hullpath: access_r6_n1_k1.cir *four*}

# ---------------------------------------------------------------- leakage

# With all ones VM1 (2 gates) draws 2 nA each and VM2 (3 gates) 1 nA each,
# 7 nA. With all zeros they draw 1 nA and 0.5 nA each, 3.5 nA.
set energy_leak_meters [list \
    [energy_meter VM1 2 rise] \
    [energy_meter VM2 3 hold_quiet]]
set energy_ones_high {ones_vm1 -2e-9 zeros_vm1 -1e-9 ones_vm2 -1e-9 zeros_vm2 -5e-10}
set energy_zeros_high {ones_vm1 -1e-9 zeros_vm1 -2e-9 ones_vm2 -5e-10 zeros_vm2 -1e-9}

test energy-leakage-ones {all ones leaks more and sets the leakage} -body {
    energy_leakage $energy_leak_meters $energy_ones_high
} -result {ones_ua 0.007 zeros_ua 0.0035 leakage_ua 0.007}

test energy-leakage-ones-swapped {all ones leaks more, meters in the other order} -body {
    energy_leakage [lreverse $energy_leak_meters] $energy_ones_high
} -result {ones_ua 0.007 zeros_ua 0.0035 leakage_ua 0.007}

test energy-leakage-zeros {all zeros leaks more and sets the leakage} -body {
    energy_leakage $energy_leak_meters $energy_zeros_high
} -result {ones_ua 0.0035 zeros_ua 0.007 leakage_ua 0.007}

test energy-leakage-zeros-swapped {all zeros leaks more, meters in the other order} -body {
    energy_leakage [lreverse $energy_leak_meters] $energy_zeros_high
} -result {ones_ua 0.0035 zeros_ua 0.007 leakage_ua 0.007}

# VM1 leaks more with ones and VM2 with zeros. The address holds one state
# at a time, so the leakage is the ones total of 4 nA, not the 5 nA sum of
# each meter's larger state.
test energy-leakage-whole-state {the larger state is taken over all meters together} -body {
    energy_leakage [list [energy_meter VM1 1 rise] [energy_meter VM2 1 fall]] \
        {ones_vm1 -3e-9 zeros_vm1 -1e-9 ones_vm2 -1e-9 zeros_vm2 -2e-9}
} -result {ones_ua 0.004 zeros_ua 0.003 leakage_ua 0.004}

test energy-leakage-equal {equal states give that value} -body {
    energy_leakage $energy_leak_meters \
        {ones_vm1 -1e-9 zeros_vm1 -1e-9 ones_vm2 -2e-9 zeros_vm2 -2e-9}
} -result {ones_ua 0.008 zeros_ua 0.008 leakage_ua 0.008}

test energy-leakage-missing {a missing current fails naming the run and the figure} -body {
    energy_leakage $energy_leak_meters {ones_vm1 -2e-9 zeros_vm1 -1e-9 ones_vm2 -1e-9}
} -returnCodes error -result {hullpath: leak_r6_n1_k1.cir printed no zeros_vm2}

test energy-leakage-garbled {a garbled current fails naming the run} -body {
    energy_leakage $energy_leak_meters \
        {ones_vm1 abc zeros_vm1 -1e-9 ones_vm2 -1e-9 zeros_vm2 -5e-10}
} -returnCodes error -result {hullpath: leak_r6_n1_k1.cir gives ones_vm1 'abc', not a number}

test energy-leakage-no-meters {an empty meter list fails naming the run} -body {
    energy_leakage {} $energy_ones_high
} -returnCodes error -result {hullpath: leak_r6_n1_k1.cir has no supply meters}
