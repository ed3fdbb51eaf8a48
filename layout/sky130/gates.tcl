# ============================================================================
# gates.tcl  inverters and NAND2 at bitcell pitch, gates along the row
# ============================================================================

source [file join [file dirname [info script]] lib.tcl]

# Every gate here is one bitcell high. Its devices lie on their side: each
# gate is a horizontal poly line, so the channel width runs along the word
# line and is not bounded by the pitch. The nmos sits in the lower band and
# the pmos in the upper, one finger each. A wide device is broken into
# islands no longer than finger_max_um, and a vertical poly spine between
# islands contacts the gate to the metal1 input bus, so that no point of a
# gate is further than one island from a contact.

namespace eval ::draw::gate {
    # rule                value    label
    variable contact      0.17   ;# licon and mcon size
    variable enclose      0.06   ;# diff around licon, licon to gate
    variable endcap       0.13   ;# poly past diffusion
    variable spine_gap    0.42   ;# island to island across a spine
    variable poly_space   0.21   ;# poly to poly
    variable tap_x        0.20   ;# tap column left edge
    variable tap_size     0.41   ;# tap length along the row
    variable first_spine  0.81   ;# centre of the leftmost spine
    variable rail         0.24   ;# half rail inside the cell, as labelled
    variable rail_inset   0.095  ;# rail mcon from the cell edge
    variable rail_metal   0.295  ;# metal1 rail around its mcon
    variable tap_reach    14.0   ;# island end to the tap column on its left
    variable nmos_bottom  0.20   ;# lowest nmos diffusion edge
    variable pmos_top     0.22   ;# top pmos diffusion edge below cell top
    variable bus_bottom   1.20   ;# input bus in metal1
    variable bus_top      1.49
    variable pad_bottom   1.18   ;# poly pad around the input licon
    variable pad_top      1.51
}

# ---------------------------------------------------------------- bands

# Vertical stack of one nmos finger, from its source row at the bottom.
proc ::draw::gate::nmos_band {length} {
    variable contact
    variable enclose
    variable nmos_bottom
    set source [expr {$nmos_bottom + $enclose}]
    set gate   [expr {$source + $contact + $enclose}]
    set drain  [expr {$gate + $length + $enclose}]
    dict create diff_bottom $nmos_bottom source $source gate $gate \
        drain $drain diff_top [expr {$drain + $contact + $enclose}]
}

# Vertical stack of one pmos finger, from its source row at the top.
proc ::draw::gate::pmos_band {height length} {
    variable contact
    variable enclose
    variable pmos_top
    set top    [expr {$height - $pmos_top}]
    set source [expr {$top - $enclose - $contact}]
    set gate   [expr {$source - $enclose - $length}]
    set drain  [expr {$gate - $enclose - $contact}]
    dict create diff_top $top source $source gate $gate \
        drain $drain diff_bottom [expr {$drain - $enclose}]
}

# ---------------------------------------------------------------- pieces

# One diffusion island with a contact row along its bottom and top edges.
proc ::draw::gate::island {diff contact_layer x1 x2 bottom_row top_row diff_bottom diff_top} {
    variable contact
    variable enclose
    ::draw::rect $diff $x1 $diff_bottom $x2 $diff_top
    foreach row [list $bottom_row $top_row] {
        ::draw::rect $contact_layer [expr {$x1 + $enclose}] $row \
            [expr {$x2 - $enclose}] [expr {$row + $contact}]
    }
}

# A contact row strapped in locali and metal1 from x1 to x2.
proc ::draw::gate::strap {x1 x2 row} {
    variable contact
    ::draw::rect li     [expr {$x1 - 0.08}] $row [expr {$x2 + 0.08}] [expr {$row + $contact}]
    ::draw::rect mcon   [expr {$x1 + 0.04}] $row [expr {$x2 - 0.04}] [expr {$row + $contact}]
    ::draw::rect metal1 [expr {$x1 - 0.08}] [expr {$row - 0.03}] \
        [expr {$x2 + 0.08}] [expr {$row + $contact + 0.03}]
}

# A vertical poly spine at centre x with its input contact to metal1.
proc ::draw::gate::spine {x bottom top} {
    variable pad_bottom
    variable pad_top
    ::draw::rect poly [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    ::draw::rect poly [expr {$x - 0.135}] $pad_bottom [expr {$x + 0.135}] $pad_top
    ::draw::rect polycont [expr {$x - 0.085}] [expr {$pad_bottom + 0.08}] \
        [expr {$x + 0.085}] [expr {$pad_top - 0.08}]
    ::draw::rect li [expr {$x - 0.125}] $pad_bottom [expr {$x + 0.125}] $pad_top
    ::draw::rect mcon [expr {$x - 0.085}] [expr {$pad_bottom + 0.08}] \
        [expr {$x + 0.085}] [expr {$pad_top - 0.08}]
}

# Rails and the well for a cell of the given width, with a ptap and an
# ntap at each x of taps.
proc ::draw::gate::frame {width height nmos pmos taps} {
    variable rail_metal
    variable tap_size
    variable contact

    ::draw::rect nwell 0 [expr {$height / 2.0}] $width $height
    ::draw::rect metal1 0 0 $width $rail_metal
    ::draw::rect metal1 0 [expr {$height - $rail_metal}] $width $height

    set lift [expr {($tap_size - $contact) / 2.0}]
    foreach x $taps {
        foreach {band diff cont} {nmos psubdiff psubdiffcont pmos nsubdiff nsubdiffcont} {
            set row [dict get [set $band] source]
            ::draw::rect $diff $x [expr {$row - 0.06}] [expr {$x + $tap_size}] \
                [expr {$row + $contact + 0.06}]
            ::draw::rect $cont [expr {$x + $lift}] $row \
                [expr {$x + $lift + $contact}] [expr {$row + $contact}]
        }
    }
}

# Tap columns for islands of the given lengths, laid left to right from
# the first spine. A column goes before every island whose far end would
# lie tap_reach or more beyond the last column, which keeps every diffusion
# within the latch-up distance (LU.2 and LU.3, 15 um) of a ptap and an
# ntap. Returns the column x of each tap and the left x of each island.
proc ::draw::gate::columns {lengths} {
    variable tap_x
    variable first_spine
    variable spine_gap
    variable tap_reach

    set taps    [list $tap_x]
    set islands {}
    set x [expr {$first_spine + $spine_gap / 2.0}]
    foreach length $lengths {
        if {[llength $islands] && $x + $length - [lindex $taps end] >= $tap_reach} {
            set end [expr {$x - $spine_gap}]
            set tap [expr {$end + 0.27}]
            lappend taps $tap
            set x [expr {$tap + $first_spine - $tap_x + $spine_gap / 2.0}]
        }
        if {$x + $length - [lindex $taps end] >= $tap_reach} {
            error "draw: an island of $length um lies beyond the latch-up distance of its tap"
        }
        lappend islands $x
        set x [expr {$x + $length + $spine_gap}]
    }
    list $taps $islands
}

# Source rows of both bands tied to their rails, from the tap column to x.
# The locali runs to the cell edge and the mcon keeps half its spacing
# from it, as in the bitcell, so that a cell abuts its mirror at a rail.
proc ::draw::gate::sources {x height nmos pmos {nmos_end ""}} {
    variable rail_inset
    variable tap_x
    variable contact
    if {$nmos_end eq ""} {
        set nmos_end $x
    }
    set low  $rail_inset
    set high [expr {$height - $rail_inset - $contact}]

    set top [expr {[dict get $nmos source] + $contact}]
    ::draw::rect li   $tap_x 0 $nmos_end $top
    ::draw::rect mcon [expr {$tap_x + 0.06}] $low [expr {$nmos_end - 0.06}] [expr {$low + $contact}]

    set bottom [dict get $pmos source]
    ::draw::rect li   $tap_x $bottom $x $height
    ::draw::rect mcon [expr {$tap_x + 0.06}] $high [expr {$x - 0.06}] [expr {$high + $contact}]
}

# An nmos island of width wn under a pmos island of width wp, from x.
proc ::draw::gate::pair {x wn wp nmos pmos} {
    island ndiff ndiffc $x [expr {$x + $wn}] \
        [dict get $nmos source] [dict get $nmos drain] \
        [dict get $nmos diff_bottom] [dict get $nmos diff_top]
    island pdiff pdiffc $x [expr {$x + $wp}] \
        [dict get $pmos drain] [dict get $pmos source] \
        [dict get $pmos diff_bottom] [dict get $pmos diff_top]
}

# ---------------------------------------------------------------- inverter

# An inverter of the given multiple of the kit's minimum inverter. role
# selects the pmos length: wordline for the stage that drives a word line.
proc ::draw::inverter {cell size role} {
    namespace upvar ::draw::gate spine_gap spine_gap endcap endcap \
        bus_bottom bus_bottom bus_top bus_top contact contact

    set height [::draw::kit bitcell_height_um]
    set ln     [::draw::kit nmos_length_um]
    set lp     [::hullpath::kit::pmos_length $::draw::kit $role]
    set nmos   [::draw::gate::nmos_band $ln]
    set pmos   [::draw::gate::pmos_band $height $lp]
    lassign [::hullpath::kit::islands $::draw::kit [expr {$size * [::draw::kit pmos_width_um]}]] count wp
    set wn [::draw::on_grid [expr {$size * [::draw::kit nmos_width_um] / $count}]]

    ::draw::begin $cell

    # islands, spines and tap columns
    lassign [::draw::gate::columns [lrepeat $count $wp]] taps lefts
    set spines {}
    foreach x $lefts {
        lappend spines [expr {$x - $spine_gap / 2.0}]
        ::draw::gate::pair $x $wn $wp $nmos $pmos
    }
    set start [lindex $lefts 0]
    set end   [expr {[lindex $lefts end] + $wp}]
    set width [::draw::on_grid [expr {$end + $endcap + 0.105}]]

    ::draw::gate::frame $width $height $nmos $pmos $taps

    # gates, broken at each tap column, and spines
    set segments {}
    foreach x $lefts spine $spines {
        set column 0
        foreach tap [lrange $taps 1 end] {
            if {$tap < $x} {
                incr column
            }
        }
        dict lappend segments $column $spine [expr {$x + $wp}]
    }
    dict for {column bounds} $segments {
        set left  [expr {[lindex $bounds 0] - 0.085}]
        set right [expr {[lindex $bounds end] + $endcap}]
        ::draw::rect poly $left [dict get $nmos gate] $right [expr {[dict get $nmos gate] + $ln}]
        ::draw::rect poly $left [dict get $pmos gate] $right [expr {[dict get $pmos gate] + $lp}]
    }
    foreach centre $spines {
        ::draw::gate::spine $centre [dict get $nmos gate] [expr {[dict get $pmos gate] + $lp}]
    }
    ::draw::rect metal1 [expr {[lindex $spines 0] - 0.145}] $bus_bottom \
        [expr {[lindex $spines end] + 0.145}] $bus_top

    # drains to the output strap
    ::draw::gate::strap [expr {$start + 0.06}] [expr {$end - 0.06}] [dict get $nmos drain]
    ::draw::gate::strap [expr {$start + 0.06}] [expr {$end - 0.06}] [dict get $pmos drain]
    set strap [expr {$end - 0.32}]
    ::draw::rect metal1 $strap [expr {[dict get $nmos drain] - 0.03}] \
        [expr {$end - 0.04}] [expr {[dict get $pmos drain] + $contact + 0.03}]

    ::draw::gate::sources [expr {$end + 0.02}] $height $nmos $pmos

    # ports
    set a [lindex $spines 0]
    ::draw::pin A   metal1 [expr {$a - 0.1}] $bus_bottom [expr {$a + 0.1}] $bus_top 1
    ::draw::pin Y   metal1 $strap [expr {$bus_bottom}] [expr {$end - 0.04}] $bus_top 2
    ::draw::pin VDD metal1 0 [expr {$height - $::draw::gate::rail}] $width $height 3 power
    ::draw::pin VSS metal1 0 0 $width $::draw::gate::rail 4 ground

    ::draw::finish $cell
}

# ---------------------------------------------------------------- nand2

# A NAND2 of the given multiple of minimum: each series nmos is twice the
# inverter's nmos and each pmos equals the inverter's pmos. Input A drives
# the device pair at the left from the leading spine, and B the pair at the
# right from a spine between the pairs, so that the output strap is the
# last metal at the right edge, as in the inverters, and a bar at bus level
# reaches the next gate's input. The series node runs in locali from the
# top row of the left nmos down through the gap, under B's spine, to the
# bottom row of the right one.
proc ::draw::nand2 {cell size} {
    namespace upvar ::draw::gate spine_gap spine_gap first_spine first_spine \
        endcap endcap bus_bottom bus_bottom bus_top bus_top contact contact \
        poly_space poly_space tap_x tap_x tap_reach tap_reach

    set height [::draw::kit bitcell_height_um]
    set ln     [::draw::kit nmos_length_um]
    set lp     [::draw::kit pmos_length_other_um]
    set nmos   [::draw::gate::nmos_band $ln]
    set pmos   [::draw::gate::pmos_band $height $lp]
    set wn     [::draw::on_grid [expr {2 * $size * [::draw::kit nmos_width_um]}]]
    set wp     [::draw::on_grid [expr {$size * [::draw::kit pmos_width_um]}]]
    set long   [expr {max($wn, $wp)}]
    if {$long > [::hullpath::kit::longest_island $::draw::kit]} {
        error "draw: nand2 of size $size needs islands, which this cell does not draw"
    }

    ::draw::begin $cell

    # islands: B's spine keeps the poly space from A's gate ends
    set a_spine $first_spine
    set a_left  [expr {$a_spine + $spine_gap / 2.0}]
    set a_right [expr {$a_left + $long}]
    set b_spine [expr {$a_right + $endcap + $poly_space + 0.085}]
    set b_left  [expr {$b_spine + $spine_gap / 2.0}]
    set b_right [expr {$b_left + $long}]
    if {$b_right - $tap_x >= $tap_reach} {
        error "draw: nand2 of size $size needs a tap column, which this cell does not draw"
    }
    foreach left [list $a_left $b_left] {
        ::draw::gate::pair $left $wn $wp $nmos $pmos
    }
    set width [::draw::on_grid [expr {$b_right + $endcap + 0.105}]]
    ::draw::gate::frame $width $height $nmos $pmos [list $tap_x]

    # gates and spines
    foreach {gate length} [list [dict get $nmos gate] $ln [dict get $pmos gate] $lp] {
        ::draw::rect poly [expr {$a_spine - 0.085}] $gate [expr {$a_right + $endcap}] \
            [expr {$gate + $length}]
        ::draw::rect poly [expr {$b_spine - 0.085}] $gate [expr {$b_right + $endcap}] \
            [expr {$gate + $length}]
    }
    foreach centre [list $a_spine $b_spine] {
        ::draw::gate::spine $centre [dict get $nmos gate] [expr {[dict get $pmos gate] + $lp}]
        ::draw::rect metal1 [expr {$centre - 0.145}] $bus_bottom [expr {$centre + 0.145}] $bus_top
    }

    # series node in locali
    set drain  [dict get $nmos drain]
    set source [dict get $nmos source]
    set gap    [expr {$a_right + 0.21}]
    ::draw::rect li [expr {$a_left - 0.02}] $drain [expr {$gap + 0.17}] [expr {$drain + $contact}]
    ::draw::rect li $gap $source [expr {$gap + 0.17}] [expr {$drain + $contact}]
    ::draw::rect li $gap $source [expr {$b_left + $wn + 0.02}] [expr {$source + $contact}]

    # output
    ::draw::gate::strap [expr {$b_left + 0.06}] [expr {$b_left + $wn - 0.06}] $drain
    ::draw::gate::strap [expr {$a_left + 0.06}] [expr {$b_right - 0.06}] [dict get $pmos drain]
    set strap [expr {$b_right - 0.32}]
    ::draw::rect metal1 $strap [expr {$drain - 0.03}] [expr {$b_right - 0.04}] \
        [expr {[dict get $pmos drain] + $contact + 0.03}]

    # sources: the left nmos alone reaches the ground rail
    ::draw::gate::sources [expr {$b_right + 0.02}] $height $nmos $pmos [expr {$a_left + $wn + 0.02}]

    # ports
    ::draw::pin A   metal1 [expr {$a_spine - 0.1}] $bus_bottom [expr {$a_spine + 0.1}] $bus_top 1
    ::draw::pin B   metal1 [expr {$b_spine - 0.1}] $bus_bottom [expr {$b_spine + 0.1}] $bus_top 2
    ::draw::pin Y   metal1 $strap $bus_bottom [expr {$b_right - 0.04}] $bus_top 3
    ::draw::pin VDD metal1 0 [expr {$height - $::draw::gate::rail}] $width $height 4 power
    ::draw::pin VSS metal1 0 0 $width $::draw::gate::rail 5 ground

    ::draw::finish $cell
}
