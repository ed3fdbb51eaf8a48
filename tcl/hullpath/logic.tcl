# ============================================================================
# logic.tcl  decode structure, chains and switching classes
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::logic {
    # value  inverter sizes            replaces the gate's inverter
    variable chains {
        0      {}                      0
        1      {1 4}                   0
        1.5    {1 4 16}                1
        2      {1 4 16 64}             0
    }
    variable classes {rise fall hold_toggle hold_quiet}
}

# ---------------------------------------------------------------- chains

# Canonical form of a chain value, so that 1.50 and 1.5 are one value.
proc ::hullpath::logic::chain_value {x} {
    variable chains
    set values {}
    foreach {value sizes replaces} $chains {
        if {[string is double -strict $x] && $x == $value} {
            return $value
        }
        lappend values $value
    }
    error "hullpath: chain value '$x' is not one of [join $values {, }]"
}

proc ::hullpath::logic::chain {x} {
    variable chains
    set x [chain_value $x]
    foreach {value sizes replaces} $chains {
        if {$value eq $x} {
            return [dict create sizes $sizes replaces $replaces]
        }
    }
}

# A chain value in a cell name: k and the value with p for its point,
# such as k1p5. The word-line driver of chain k is the cell wldrv_k1p5.
proc ::hullpath::logic::chain_name {x} {
    string cat k [string map {. p} [chain_value $x]]
}

# The chain value of such a name. A name that is not the one its value
# is given, such as k01 or k1p50, is refused.
proc ::hullpath::logic::chain_of_name {name} {
    variable chains
    if {![regexp {^k([0-9]+)(p([0-9]+))?$} $name -> whole - part]
            || [catch {chain_value [expr {$part eq "" ? $whole : "$whole.$part"}]} value]
            || [chain_name $value] ne $name} {
        set known [lmap {value sizes replaces} $chains {chain_name $value}]
        error "hullpath: '$name' names no chain value (known: [join $known {, }])"
    }
    return $value
}

# ---------------------------------------------------------------- building

# Gates are dicts: name, type (inv, nand, and, nor, or), inputs (nets in
# pin order, the first pin at the bottom of a series stack), output, size
# (multiple of the minimum gate), stage (the gate's place, group
# included), level (the stage with the group left out) and drives
# (predecode, wordline or empty).
proc ::hullpath::logic::gate {name type inputs output size stage level {drives ""}} {
    dict create name $name type $type inputs $inputs output $output size $size \
        stage $stage level $level drives $drives
}

# The gate of a stage's output, followed by its chain. An odd chain takes
# the place of the inverter after the NAND.
proc ::hullpath::logic::with_chain {prefix stage_prefix level_prefix input x last_net drives} {
    set chain  [chain $x]
    set sizes  [dict get $chain sizes]
    set gates  {}
    set net    $input
    set stages {}
    if {![dict get $chain replaces]} {
        lappend stages [list inv 1 ${level_prefix}inv]
    }
    set index 0
    foreach size $sizes {
        incr index
        lappend stages [list inv $size ${level_prefix}chain$index]
    }
    set count [llength $stages]
    set step  0
    foreach entry $stages {
        lassign $entry type size level
        incr step
        if {$step == $count} {
            set output $last_net
            set role   $drives
        } else {
            set output $prefix.$level
            set role   ""
        }
        lappend gates [gate $prefix.$level $type [list $net] $output $size \
            $stage_prefix$level $level $role]
        set net $output
    }
    return $gates
}

# The row decoder of r address bits with chains n and k. Groups of three
# bits each feed a 3-to-8 predecoder. The last group may be short, and
# its unused inputs are tied low.
proc ::hullpath::logic::decoder {r n k} {
    if {![regexp {^[0-9]+$} $r] || $r < 3 || $r > 9} {
        error "hullpath: '$r' row bits are outside the decoder's range of 3 to 9"
    }
    set r [scan $r %d]
    set n [chain_value $n]
    set k [chain_value $k]
    set group_count [expr {($r + 2) / 3}]
    if {$group_count == 1 && $n ne "0"} {
        error "hullpath: with 3 row bits the predecode lines are the word lines, so n must be 0, not $n"
    }

    set pins {}
    for {set bit 0} {$bit < $r} {incr bit} {
        lappend pins a$bit
    }
    set gates  {}
    set groups {}
    set lines  {}

    # predecoders
    for {set g 0} {$g < $group_count} {incr g} {
        set bits [expr {min(3, $r - 3 * $g)}]
        lappend groups $bits
        set local {}
        for {set j 0} {$j < 3} {incr j} {
            set bit [expr {3 * $g + $j}]
            lappend local [expr {$bit < $r ? "a$bit" : "tie0"}]
        }
        set p g$g
        for {set j 0} {$j < 3} {incr j} {
            lappend gates [gate $p.input$j inv [list [lindex $local $j]] $p.nb$j 1 \
                $p.input input]
        }
        for {set u 0} {$u < 4} {incr u} {
            set high [expr {$u & 2 ? [lindex $local 2] : "$p.nb2"}]
            set low  [expr {$u & 1 ? [lindex $local 1] : "$p.nb1"}]
            lappend gates [gate $p.upper_nand$u nand [list $high $low] $p.un$u 1 \
                $p.upper_nand upper_nand]
            lappend gates [gate $p.upper_inv$u inv [list $p.un$u] $p.u$u 1 \
                $p.upper_inv upper_inv]
        }
        for {set l 0} {$l < 8} {incr l} {
            set u    [expr {$l >> 1}]
            set bit0 [expr {$l & 1 ? [lindex $local 0] : "$p.nb0"}]
            lappend gates [gate $p.out_nand$l nand [list $p.u$u $bit0] $p.on$l 1 \
                $p.out_nand out_nand]
            set used [expr {$l < (1 << $bits)}]
            if {$group_count == 1} {
                set last wl$l
                set role wordline
                set x    $k
            } else {
                set last $p.p$l
                set role [expr {$used ? "predecode" : ""}]
                set x    $n
            }
            lappend gates {*}[with_chain $p.line$l $p. out_ $p.on$l $x $last $role]
            if {$group_count > 1} {
                lappend lines [dict create net $last group $g line $l used $used]
            }
        }
    }

    # word-line drivers
    set rows [expr {1 << $r}]
    set wordlines {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend wordlines wl$i
        if {$group_count == 1} {
            continue
        }
        set inputs {}
        for {set g 0} {$g < $group_count} {incr g} {
            lappend inputs g$g.p[expr {($i >> (3 * $g)) & 7}]
        }
        lappend gates [gate wl$i.nand nand $inputs wl$i.n 1 wl.nand wl_nand]
        lappend gates {*}[with_chain wl$i wl. wl_ wl$i.n $k wl$i wordline]
    }

    dict create r $r n $n k $k groups $groups pins $pins lines $lines \
        wordlines $wordlines gates $gates
}

# ---------------------------------------------------------------- evaluation

proc ::hullpath::logic::apply {type values} {
    switch -- $type {
        inv {
            if {[llength $values] != 1} {
                error "hullpath: an inverter takes one input, not [llength $values]"
            }
            return [expr {![lindex $values 0]}]
        }
        and  { set out [expr {[::tcl::mathop::* {*}$values] != 0}] }
        nand { set out [expr {[::tcl::mathop::* {*}$values] == 0}] }
        or   { set out [expr {[::tcl::mathop::+ {*}$values] != 0}] }
        nor  { set out [expr {[::tcl::mathop::+ {*}$values] == 0}] }
        default {
            error "hullpath: unknown gate type '$type'"
        }
    }
    return $out
}

# Net values of a gate list for the given pin values. Gates must come in
# an order in which every input is known before it is read; tie0 and tie1
# are the constant nets.
proc ::hullpath::logic::evaluate {gates pins} {
    set values [dict merge [dict create tie0 0 tie1 1] $pins]
    foreach gate $gates {
        set inputs {}
        foreach net [dict get $gate inputs] {
            if {![dict exists $values $net]} {
                error "hullpath: gate [dict get $gate name] reads net $net before it is driven"
            }
            lappend inputs [dict get $values $net]
        }
        set output [dict get $gate output]
        if {[dict exists $values $output]} {
            error "hullpath: net $output is driven twice, again by [dict get $gate name]"
        }
        if {[catch {apply [dict get $gate type] $inputs} value]} {
            error "$value, in gate [dict get $gate name]"
        }
        dict set values $output $value
    }
    return $values
}

# Pin values of an address on the decoder's pins.
proc ::hullpath::logic::address {pins value} {
    set result [dict create]
    set bit 0
    foreach pin $pins {
        dict set result $pin [expr {($value >> $bit) & 1}]
        incr bit
    }
    return $result
}

# ---------------------------------------------------------------- classes

# The class of every gate for a step between two pin states: its output
# rises, falls, holds while an input toggles, or holds with quiet inputs.
# Each entry also carries the input values before and after the step.
proc ::hullpath::logic::classify {gates before after} {
    set old [evaluate $gates $before]
    set new [evaluate $gates $after]
    set result [dict create]
    foreach gate $gates {
        set v0 [lmap net [dict get $gate inputs] {dict get $old $net}]
        set v1 [lmap net [dict get $gate inputs] {dict get $new $net}]
        set o0 [dict get $old [dict get $gate output]]
        set o1 [dict get $new [dict get $gate output]]
        if {$o0 < $o1} {
            set class rise
        } elseif {$o0 > $o1} {
            set class fall
        } elseif {$v0 ne $v1} {
            set class hold_toggle
        } else {
            set class hold_quiet
        }
        dict set result [dict get $gate name] \
            [dict create class $class before $v0 after $v1 out_before $o0 out_after $o1]
    }
    return $result
}

# The decoder's step from all ones to all zeros.
proc ::hullpath::logic::step {decoder} {
    set pins [dict get $decoder pins]
    set ones [expr {(1 << [llength $pins]) - 1}]
    classify [dict get $decoder gates] [address $pins $ones] [address $pins 0]
}

# Class counts by level (or by stage), in the order the levels first
# appear: a list of level and a dict of class counts.
proc ::hullpath::logic::counts {gates classes {by level}} {
    set order  {}
    set result [dict create]
    foreach gate $gates {
        set place [dict get $gate $by]
        if {![dict exists $result $place]} {
            lappend order $place
            foreach class $::hullpath::logic::classes {
                dict set result $place $class 0
            }
        }
        set class [dict get $classes [dict get $gate name] class]
        dict set result $place $class [expr {[dict get $result $place $class] + 1}]
    }
    lmap place $order {list $place [dict get $result $place]}
}

# Rising counts per level, in level order.
proc ::hullpath::logic::rising {gates classes {by level}} {
    lmap entry [counts $gates $classes $by] {dict get [lindex $entry 1] rise}
}

# ---------------------------------------------------------------- fanout

# Every reader of every net, as a list of gate name and pin index.
proc ::hullpath::logic::fanout {gates} {
    set result [dict create]
    foreach gate $gates {
        set pin 0
        foreach net [dict get $gate inputs] {
            dict lappend result $net [list [dict get $gate name] $pin]
            incr pin
        }
    }
    return $result
}

package provide hullpath::logic 0.1
