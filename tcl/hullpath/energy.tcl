# ============================================================================
# energy.tcl  weighted access energy and leakage of the decoder
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::energy {}

# ---------------------------------------------------------------- figures

proc ::hullpath::energy::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "hullpath: $where printed no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "hullpath: $where gives $name '$value', not a number"
    }
    return $value
}

# A meter stands for count gates of one switching class.
proc ::hullpath::energy::meter_name {meter where} {
    foreach key {source count class} {
        if {![dict exists $meter $key]} {
            error "hullpath: $where has a meter that lacks its $key"
        }
    }
    set count [dict get $meter count]
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "hullpath: $where meter [dict get $meter source] counts '$count' gates, not a positive whole number"
    }
    if {[dict get $meter class] ni {rise fall hold_toggle hold_quiet}} {
        error "hullpath: $where meter [dict get $meter source] has unknown class '[dict get $meter class]'"
    }
    string tolower [dict get $meter source]
}

# ---------------------------------------------------------------- access

# Each meter's charge over the window, times the supply and the number of
# gates that its representative stands for. The holding classes make up
# the non-switching term.
proc ::hullpath::energy::access {meters figures vdd where} {
    if {![llength $meters]} {
        error "hullpath: $where has no supply meters"
    }
    set total   0.0
    set holding 0.0
    foreach meter $meters {
        set charge [figure $figures q_[meter_name $meter $where] $where]
        set joules [expr {-$charge * $vdd * [dict get $meter count]}]
        set total  [expr {$total + $joules}]
        if {[string match hold_* [dict get $meter class]]} {
            set holding [expr {$holding + $joules}]
        }
    }
    dict create energy_pj [expr {$total * 1e12}] nonswitching_pj [expr {$holding * 1e12}] \
        switching_pj [expr {($total - $holding) * 1e12}]
}

# ---------------------------------------------------------------- leakage

# Supply current with the address held, the larger of the two states.
proc ::hullpath::energy::leakage {meters figures where} {
    if {![llength $meters]} {
        error "hullpath: $where has no supply meters"
    }
    set result [dict create]
    foreach state {ones zeros} {
        set amps 0.0
        foreach meter $meters {
            set current [figure $figures ${state}_[meter_name $meter $where] $where]
            set amps [expr {$amps - $current * [dict get $meter count]}]
        }
        dict set result ${state}_ua [expr {$amps * 1e6}]
    }
    dict set result leakage_ua [expr {max([dict get $result ones_ua], [dict get $result zeros_ua])}]
    return $result
}

package provide hullpath::energy 0.1
