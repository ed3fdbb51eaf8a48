# ============================================================================
# hull.test  shape table order and the non-dominated front
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::hull

# A row of candidate (r, c, n, k) with energy x and delay y.
proc hull_row {r c n k x y} {
    dict create r $r c $c n $n k $k energy_pj_tt $x delay_ns_ss $y
}

proc hull_label {row} {
    dict with row {
        return "$r/$c/$n/$k"
    }
}

proc hull_front {rows} {
    lmap row [::hullpath::hull::front $rows energy_pj_tt delay_ns_ss] {
        hull_label $row
    }
}

set hull_six [list \
    [hull_row 6 3 0   0   0.90 1.20] \
    [hull_row 6 3 1   1   0.70 1.50] \
    [hull_row 7 2 1.5 2   1.10 0.80] \
    [hull_row 7 2 2   0   0.95 1.25] \
    [hull_row 8 1 0   1.5 0.60 2.00] \
    [hull_row 9 0 1   1   1.00 1.60]]

# ---------------------------------------------------------------- order

test hull-order {rows go by r, then c, n and k, as numbers} -body {
    lmap row [::hullpath::hull::order [list \
        [hull_row 10 0 0 0 1 1] [hull_row 9 1 2 0 1 1] [hull_row 9 1 1.5 2 1 1] \
        [hull_row 9 1 1.5 1 1 1] [hull_row 9 0 2 2 1 1]]] {
        hull_label $row
    }
} -result {9/0/2/2 9/1/1.5/1 9/1/1.5/2 9/1/2/0 10/0/0/0}

test hull-order-garbled {a row whose k is not a number fails naming it} -body {
    ::hullpath::hull::order [list [hull_row 6 0 1 one 1 1] [hull_row 6 0 1 1 1 1]]
} -returnCodes error -result {hullpath: candidate (r 6, c 0, n 1, k one) gives k 'one', not a finite number}

# ---------------------------------------------------------------- front

test hull-unequal {of two rows the one lower in both stays, in both orders} -body {
    set low  [hull_row 6 0 1 1 0.70 1.10]
    set high [hull_row 7 0 1 1 0.71 1.11]
    list [hull_front [list $low $high]] [hull_front [list $high $low]]
} -result {6/0/1/1 6/0/1/1}

test hull-trade {two rows that trade energy for delay both stay, in both orders} -body {
    set fast   [hull_row 7 0 1 1 0.90 0.80]
    set frugal [hull_row 6 0 1 1 0.70 1.10]
    list [hull_front [list $fast $frugal]] [hull_front [list $frugal $fast]]
} -result {{6/0/1/1 7/0/1/1} {6/0/1/1 7/0/1/1}}

test hull-equal {two rows with equal energy and delay both stay} -body {
    hull_front [list [hull_row 7 0 1 1 0.70 1.10] [hull_row 6 0 1 1 0.70 1.10]]
} -result {6/0/1/1 7/0/1/1}

test hull-equal-delay {a row lower in energy at equal delay dominates, in both orders} -body {
    set lower  [hull_row 7 0 2 2 0.69 1.10]
    set higher [hull_row 6 0 1 1 0.70 1.10]
    set chain  [hull_row 8 0 1 1 0.71 1.10]
    list [hull_front [list $lower $higher $chain]] [hull_front [list $chain $higher $lower]]
} -result {7/0/2/2 7/0/2/2}

test hull-equal-energy {a row lower in delay at equal energy dominates} -body {
    hull_front [list [hull_row 6 0 1 1 0.70 1.10] [hull_row 7 0 1 1 0.70 1.09]]
} -result 7/0/1/1

test hull-six {of six rows four are on the front, in shape table order} -body {
    hull_front $hull_six
} -result {6/3/0/0 6/3/1/1 7/2/1.5/2 8/1/0/1.5}

test hull-shuffled {a shuffled input gives the same front} -body {
    set fronts {}
    foreach permutation {{5 4 3 2 1 0} {2 0 5 1 3 4} {3 5 1 4 0 2}} {
        lappend fronts [hull_front [lmap index $permutation {lindex $hull_six $index}]]
    }
    lsort -unique $fronts
} -result {{6/3/0/0 6/3/1/1 7/2/1.5/2 8/1/0/1.5}}

test hull-empty {no rows give an empty front} -body {
    ::hullpath::hull::front {} energy_pj_tt delay_ns_ss
} -result {}

# ---------------------------------------------------------------- bad values

test hull-garbled {a delay with a unit glued on fails naming the candidate and key} -body {
    hull_front [list [hull_row 6 0 1 1 0.70 1.10] [hull_row 7 0 1.5 2 0.69 1.1n]]
} -returnCodes error -result {hullpath: candidate (r 7, c 0, n 1.5, k 2) gives delay_ns_ss '1.1n', not a finite number}

test hull-empty-value {an empty energy fails} -body {
    hull_front [list [hull_row 6 0 1 1 "" 1.10]]
} -returnCodes error -match glob -result {*gives energy_pj_tt '', not a finite number}

test hull-nan {NaN and Inf are not finite numbers} -body {
    list [catch {hull_front [list [hull_row 6 0 1 1 NaN 1.10]]}] \
        [catch {hull_front [list [hull_row 6 0 1 1 0.70 Inf]]}] \
        [catch {hull_front [list [hull_row 6 0 1 1 0.70 1e400]]}]
} -result {1 1 1}

test hull-missing {a row without the delay key fails naming it} -body {
    ::hullpath::hull::front [list [dict create r 6 c 0 n 1 k 1 energy_pj_tt 0.7]] \
        energy_pj_tt delay_ns_ss
} -returnCodes error -result {hullpath: candidate (r 6, c 0, n 1, k 1) has no delay_ns_ss}

cleanupTests
