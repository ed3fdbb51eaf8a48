# ============================================================================
# hull.tcl  candidates not dominated in energy and delay
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::hull {
    variable order_keys {r c n k}
}

# ---------------------------------------------------------------- values

proc ::hullpath::hull::name {row} {
    variable order_keys
    set fields {}
    foreach key $order_keys {
        set value [expr {[dict exists $row $key] ? [dict get $row $key] : "?"}]
        lappend fields "$key $value"
    }
    return "candidate ([join $fields {, }])"
}

# A finite number of ROW, or an error naming the candidate and the key.
# NaN and Inf pass 'string is double', so the value is also taken through
# expr, which refuses NaN and gives Inf for an overflow.
proc ::hullpath::hull::value {row key} {
    if {![dict exists $row $key]} {
        error "hullpath: [name $row] has no $key"
    }
    set value [dict get $row $key]
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} real]
            || $real in {Inf -Inf}} {
        error "hullpath: [name $row] gives $key '$value', not a finite number"
    }
    return $real
}

# ---------------------------------------------------------------- order

proc ::hullpath::hull::compare {a b} {
    variable order_keys
    foreach key $order_keys {
        set left  [value $a $key]
        set right [value $b $key]
        if {$left < $right} {
            return -1
        }
        if {$left > $right} {
            return 1
        }
    }
    return 0
}

proc ::hullpath::hull::order {rows} {
    lsort -command ::hullpath::hull::compare $rows
}

# ---------------------------------------------------------------- front

# Both figures are minimised. Rows with equal figures do not dominate each
# other, so both stay on the front.
proc ::hullpath::hull::front {rows x_key y_key} {
    set points {}
    foreach row [order $rows] {
        lappend points [list [value $row $x_key] [value $row $y_key] $row]
    }

    set result {}
    foreach point $points {
        lassign $point x y row
        set dominated 0
        foreach other $points {
            lassign $other other_x other_y
            if {$other_x <= $x && $other_y <= $y && ($other_x < $x || $other_y < $y)} {
                set dominated 1
                break
            }
        }
        if {!$dominated} {
            lappend result $row
        }
    }
    return $result
}

package provide hullpath::hull 0.1
