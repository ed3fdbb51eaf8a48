# ============================================================================
# shapes.tcl  legal array shapes of a memory size
# ============================================================================

package require Tcl 8.6

# This namespace defines its own list command, so the procedures below
# call the Tcl command as ::list.
namespace eval ::hullpath::shapes {
    # bound        value
    variable row_min     3
    variable row_max     9
    variable column_min  0
    variable column_max  3
}

# ---------------------------------------------------------------- powers of two

# Text of a value for a one-line message, quoted when it is empty or
# holds white space.
proc ::hullpath::shapes::shown {value} {
    if {[regexp {^\S+$} $value]} {
        return $value
    }
    return '[string map [::list \n \\n \r \\r \t \\t] $value]'
}

# Only plain decimal digits are read. Tcl would take 0x4000 as hex and
# 040 as octal, and a double such as 16384.0 or 1e4 is refused too.
proc ::hullpath::shapes::exponent {value what} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "hullpath: $what [shown $value] is not a power of two"
    }
    if {$value & ($value - 1)} {
        error "hullpath: $what $value is not a power of two"
    }
    set exponent 0
    while {(1 << $exponent) < $value} {
        incr exponent
    }
    return $exponent
}

# ---------------------------------------------------------------- shapes

# Word lines carry 2^(c+w) bitcells and the array has 2^r rows, with
# r + c = N - w for 2^N bits of 2^w-bit words.
proc ::hullpath::shapes::list {bits word} {
    variable row_min
    variable row_max
    variable column_min
    variable column_max

    set size_exponent [exponent $bits --bits]
    set word_exponent [exponent $word --word]
    if {$word > $bits} {
        error "hullpath: --word $word is wider than --bits $bits"
    }

    set address [expr {$size_exponent - $word_exponent}]
    set shapes  {}
    for {set r $row_min} {$r <= $row_max} {incr r} {
        set c [expr {$address - $r}]
        if {$c < $column_min || $c > $column_max} {
            continue
        }
        lappend shapes [dict create \
            r               $r \
            c               $c \
            rows            [expr {1 << $r}] \
            cells_per_line  [expr {1 << ($c + $word_exponent)}]]
    }

    if {![llength $shapes]} {
        set smallest [expr {1 << ($word_exponent + $row_min + $column_min)}]
        set largest  [expr {1 << ($word_exponent + $row_max + $column_max)}]
        error "hullpath: $bits bits of $word-bit words give no legal shape;\
            with $word-bit words the size must lie from $smallest to $largest\
            bits ($row_min <= r <= $row_max, $column_min <= c <= $column_max)"
    }
    return $shapes
}

# Shapes as (r,c) pairs, for messages.
proc ::hullpath::shapes::pairs {shapes} {
    join [lmap shape $shapes {
        format (%d,%d) [dict get $shape r] [dict get $shape c]
    }] {, }
}

proc ::hullpath::shapes::check {bits word r c} {
    set shapes [::hullpath::shapes::list $bits $word]
    foreach shape $shapes {
        if {$r eq [dict get $shape r] && $c eq [dict get $shape c]} {
            return $shape
        }
    }
    error "hullpath: shape r=[shown $r] c=[shown $c] is not legal for\
        $bits bits of $word-bit words (legal: [pairs $shapes])"
}

package provide hullpath::shapes 0.1
