# ============================================================================
# array.tcl  6T bitcell, well tap, their tile and the row
# ============================================================================

source [file join [file dirname [info script]] lib.tcl]

# The bitcell keeps the rails and the nwell band of the gates, so that a row
# of bitcells abuts a row of word-line drivers. Each half of the cell holds
# one inverter at the side edge, drawn upright: a vertical poly gate crosses
# a horizontal pulldown strip in the lower band and a pullup strip in the
# upper band, with the source contacts at the edge. The two access devices
# lie on their side in the middle of the lower band, under one horizontal
# poly word line. A poly spine between them carries the word line up to its
# contact on the metal1 strap. Each storage node runs in locali from its
# drains to a bar across the middle, where a poly jog from the far
# inverter's gate is contacted. The bit lines run in metal2 over the access
# devices.
#
# Rows mirror in y and columns mirror in x. The edges hold only supply
# nets, shared with the neighbour: the pulldown source, its locali and the
# rail widening run to the edge and merge, while contacts and poly keep
# half their spacing from it. The pullup keeps its nwell overlap from the
# side edges, so that the lone cell is clean too. The word-line strap
# stops half the metal1 space short of both side edges, so that no cell
# joins its neighbour's word line. The tile or row above draws the strap
# that joins them.

namespace eval ::draw::array {
    # rule                value    label
    variable contact      0.17   ;# licon and mcon size
    variable enclose      0.04   ;# diffusion around licon
    variable enclose_end  0.06   ;# diffusion around licon, one direction
    variable gate_gap     0.055  ;# licon to gate
    variable endcap       0.13   ;# poly past diffusion
    variable poly_width   0.15   ;# narrowest poly
    variable poly_space   0.21   ;# poly to poly
    variable poly_diff    0.075  ;# poly to unrelated diffusion
    variable pc_diff      0.19   ;# poly contact to diffusion
    variable pc_pdiff     0.235  ;# poly contact to p diffusion
    variable pc_short     0.05   ;# poly around poly contact
    variable overlap      0.08   ;# poly or locali past licon, one direction
    variable diff_space   0.27   ;# diffusion and tap spacing
    variable li_space     0.17   ;# locali spacing
    variable li_grow      0.02   ;# locali widened for its area rule
    variable mcon_space   0.19   ;# mcon spacing
    variable m1_enclose   0.03   ;# metal1 around mcon
    variable m1_end       0.06   ;# metal1 around mcon, one direction
    variable m1_space     0.14   ;# metal1 spacing
    variable via          0.26   ;# via1 as Magic draws it
    variable via_end      0.03   ;# metal around via1, one direction
    variable rail         0.24   ;# half rail inside the cell
    variable ndiff_well   0.34   ;# n diffusion to nwell
    variable well_enclose 0.18   ;# nwell around p diffusion and ntap
    variable well_width   0.84   ;# narrowest nwell
    variable tap_end      0.12   ;# tap around licon, one direction
    variable tap_group    8      ;# bitcells after each well tap of a row

    # tile instance      column row
    variable places {
        r0c0             0      0
        r0c1             1      0
        r1c0             0      1
        r1c1             1      1
    }
}

# ---------------------------------------------------------------- plan

# Every coordinate of the bitcell, from the kit's devices and height.
proc ::draw::array::plan {} {
    namespace upvar ::draw::array contact contact enclose enclose \
        gate_gap gate_gap endcap endcap poly_width poly_width \
        poly_space poly_space poly_diff poly_diff pc_diff pc_diff \
        pc_short pc_short pc_pdiff pc_pdiff overlap overlap \
        diff_space diff_space li_space li_space ndiff_well ndiff_well \
        well_enclose well_enclose m1_enclose m1_enclose via via \
        li_grow li_grow enclose_end enclose_end m1_space m1_space

    set height [::draw::kit bitcell_height_um]
    set middle [expr {$height / 2.0}]
    set wa     [::draw::kit access_width_um]
    set la     [::draw::kit access_length_um]
    set wd     [::draw::kit pulldown_width_um]
    set ld     [::draw::kit pulldown_length_um]
    set wu     [::draw::kit pullup_width_um]
    set lu     [::draw::kit pullup_length_um]

    # inverter columns from the edge; the pullup keeps the well overlap
    set nsource [expr {$contact / 2.0}]
    set ngate   [expr {$nsource + $contact + $gate_gap}]
    set ndrain  [expr {$ngate + $ld + $gate_gap}]
    set nstrip  [expr {$ndrain + $contact + $enclose}]
    set pedge   $well_enclose
    set psource [expr {$pedge + $enclose}]
    set pgate   [expr {$psource + $contact + $gate_gap}]
    set pdrain  [expr {$pgate + $lu + $gate_gap}]
    set pstrip  [expr {$pdrain + $contact + $enclose}]

    # access columns and the word-line spine between them
    set access     [expr {$nstrip + $diff_space}]
    set gap        [expr {max($diff_space, $poly_width + 2 * $poly_diff)}]
    set width      [::draw::on_grid [expr {2 * ($access + $wa) + $gap}]]
    set centre     [expr {$access + $wa + $gap / 2.0}]
    set line_left  [expr {$access + ($wa - $via) / 2.0}]
    set line_right [expr {$line_left + $via}]

    # lower band, rising from the shared ground rail
    set pd_bottom [expr {$poly_space / 2.0 + $endcap}]
    set pd_top    [expr {$pd_bottom + $wd}]
    set ax_bottom [expr {$diff_space / 2.0}]
    set ax_low    [expr {$ax_bottom + $enclose}]
    set ax_gate   [expr {$ax_low + $contact + $gate_gap}]
    set ax_high   [expr {$ax_gate + $la + $gate_gap}]
    set ax_top    [expr {$ax_high + $contact + $enclose}]
    if {max($pd_top, $ax_top) + $ndiff_well > $middle + 1e-9} {
        error "draw: bitcell nmos devices do not fit below the nwell"
    }

    # upper band, hanging from the shared supply rail
    set pu_top    [expr {$height - $poly_space / 2.0 - $endcap}]
    set pu_bottom [expr {$pu_top - $wu}]
    if {$pu_bottom < $middle + $well_enclose - 1e-9} {
        error "draw: bitcell pmos devices do not fit in the nwell"
    }

    # word-line contact above the spine, under the strap
    set wl_contact   [expr {$ax_top + $pc_diff}]
    set wl_pad       [expr {$contact / 2.0 + $pc_short}]
    set wl_li_bottom [expr {$wl_contact - $li_grow}]
    set wl_li_top    [expr {$wl_contact + $contact + $li_grow}]
    set strap_low    [expr {$wl_contact - $m1_enclose}]
    set strap_high   [expr {$wl_contact + $contact + $m1_enclose}]
    set strap_left   [expr {$m1_space / 2.0}]
    set strap_right  [expr {$width - $m1_space / 2.0}]

    # storage bars: the lower from the left inverter, the upper from the right
    set bar_low    [expr {$wl_li_top + $li_space}]
    set bar_high   [expr {$bar_low + $contact + $li_space}]
    set bar_top    [expr {$bar_high + $contact}]
    set jog_top    [expr {$bar_top - ($contact - $poly_width) / 2.0}]
    set supply_li  [expr {$pu_bottom + $enclose_end - $overlap}]
    if {$bar_top + $li_space > $supply_li + 1e-9 || $jog_top + $poly_diff > $pu_bottom + 1e-9} {
        error "draw: bitcell storage bars do not fit below the pullups"
    }

    # The left gate's jog meets the upper bar clear of the pullup, and the
    # right gate's jog meets the lower bar clear of the word-line pad.
    set jog_half  [expr {$contact / 2.0 + $overlap}]
    set jog_left  [expr {max($pdrain + $contact + $li_space + $jog_half,
                             $pstrip + $pc_pdiff + $contact / 2.0)}]
    set jog_right [expr {$centre + $wl_pad + $poly_space + $jog_half}]
    if {$jog_right + $jog_half + $li_space > $width - $ndrain - $contact + 1e-9} {
        error "draw: bitcell lower bar does not clear the right storage node"
    }

    set plan {}
    foreach name {height wa la wd ld wu lu nsource ngate ndrain nstrip
            pedge psource pgate pdrain pstrip access width centre
            line_left line_right strap_low strap_high strap_left strap_right
            pd_bottom pd_top ax_bottom ax_low ax_gate ax_high ax_top
            pu_top pu_bottom wl_contact wl_pad wl_li_bottom wl_li_top
            bar_low bar_high jog_half jog_left jog_right} {
        dict set plan $name [set $name]
    }
    return $plan
}

# ---------------------------------------------------------------- bitcell

# A rectangle in the left half, or its mirror image in the right half.
proc ::draw::array::put {side width layer x1 y1 x2 y2} {
    if {$side eq "right"} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    ::draw::rect $layer $x1 $y1 $x2 $y2
}

# One inverter, its access device and its storage node, in the half's own
# coordinates from its edge. The node's bar lies at bar and ends at
# bar_end; the gate's jog reaches the other node's bar at jog_x, jog.
proc ::draw::array::half {plan side bar bar_end jog_x jog} {
    namespace upvar ::draw::array contact contact enclose_end enclose_end \
        endcap endcap overlap overlap poly_width poly_width pc_short pc_short \
        mcon_space mcon_space m1_enclose m1_enclose m1_end m1_end
    dict with plan {}
    set w $width

    # pulldown and pullup strips
    set n_low  [expr {$pd_bottom + $enclose_end}]
    set n_high [expr {$pd_top - $enclose_end}]
    set p_low  [expr {$pu_bottom + $enclose_end}]
    set p_high [expr {$pu_top - $enclose_end}]
    put $side $w ndiff  0 $pd_bottom $nstrip $pd_top
    put $side $w pdiff  $pedge $pu_bottom $pstrip $pu_top
    put $side $w ndiffc $nsource $n_low [expr {$nsource + $contact}] $n_high
    put $side $w ndiffc $ndrain  $n_low [expr {$ndrain + $contact}]  $n_high
    put $side $w pdiffc $psource $p_low [expr {$psource + $contact}] $p_high
    put $side $w pdiffc $pdrain  $p_low [expr {$pdrain + $contact}]  $p_high

    # inverter gate, stepping over to the pullup above the pulldown
    set step [expr {$pd_top + $endcap}]
    set rise [expr {$step + $poly_width}]
    put $side $w poly $ngate [expr {$pd_bottom - $endcap}] [expr {$ngate + $ld}] $rise
    put $side $w poly $ngate $step [expr {$pgate + $lu}] $rise
    put $side $w poly $pgate $step [expr {$pgate + $lu}] [expr {$pu_top + $endcap}]

    # access device
    set cut [expr {$access + ($wa - $contact) / 2.0}]
    put $side $w ndiff  $access $ax_bottom [expr {$access + $wa}] $ax_top
    put $side $w ndiffc $cut $ax_low  [expr {$cut + $contact}] [expr {$ax_low + $contact}]
    put $side $w ndiffc $cut $ax_high [expr {$cut + $contact}] [expr {$ax_high + $contact}]

    # sources to the rails
    set inset [expr {$mcon_space / 2.0}]
    set reach [expr {$inset + $contact}]
    set bump  [expr {$reach + $m1_enclose}]
    put $side $w li 0 0 $reach [expr {$n_high + $overlap}]
    put $side $w li 0 [expr {$p_low - $overlap}] [expr {max($reach, $psource + $contact)}] $height
    put $side $w mcon $inset $inset $reach $reach
    put $side $w mcon $inset [expr {$height - $reach}] $reach [expr {$height - $inset}]
    put $side $w metal1 0 0 [expr {$reach + $m1_end}] $bump
    put $side $w metal1 0 [expr {$height - $bump}] [expr {$reach + $m1_end}] $height

    # storage node: drains, access contact, bar, and a link at the height
    # of the upper bar that steps over to the pullup drain
    set link [expr {$bar_high + $contact}]
    put $side $w li $ndrain $ax_low [expr {$ndrain + $contact}] $link
    put $side $w li $ndrain $ax_low [expr {$cut + $contact + $overlap}] \
        [expr {$ax_low + $contact}]
    put $side $w li $ndrain $bar_high [expr {$pdrain + $contact}] $link
    put $side $w li $pdrain $bar_high [expr {$pdrain + $contact}] [expr {$p_high + $overlap}]
    put $side $w li $ndrain $bar $bar_end [expr {$bar + $contact}]

    # gate jog to the other node's bar
    set pad_left  [expr {$jog_x - $jog_half}]
    set pad_right [expr {$jog_x + $jog_half}]
    set line      [expr {$jog + ($contact - $poly_width) / 2.0}]
    put $side $w poly [expr {$pgate + $lu}] $line $pad_left [expr {$line + $poly_width}]
    put $side $w poly $pad_left [expr {$jog - $pc_short}] $pad_right \
        [expr {$jog + $contact + $pc_short}]
    put $side $w polycont [expr {$jog_x - $contact / 2.0}] $jog \
        [expr {$jog_x + $contact / 2.0}] [expr {$jog + $contact}]
}

# The word line: access gates, spine, contact and the metal1 strap.
proc ::draw::array::word_line {plan} {
    namespace upvar ::draw::array contact contact endcap endcap \
        overlap overlap poly_width poly_width
    dict with plan {}

    set half [expr {$contact / 2.0}]
    ::draw::rect poly [expr {$access - $endcap}] $ax_gate \
        [expr {$width - $access + $endcap}] [expr {$ax_gate + $la}]
    ::draw::rect poly [expr {$centre - $poly_width / 2.0}] $ax_gate \
        [expr {$centre + $poly_width / 2.0}] $wl_contact
    ::draw::rect poly [expr {$centre - $wl_pad}] [expr {$wl_contact - $overlap}] \
        [expr {$centre + $wl_pad}] [expr {$wl_contact + $contact + $overlap}]
    ::draw::rect polycont [expr {$centre - $half}] $wl_contact \
        [expr {$centre + $half}] [expr {$wl_contact + $contact}]
    ::draw::rect li [expr {$centre - $half - $overlap}] $wl_li_bottom \
        [expr {$centre + $half + $overlap}] $wl_li_top
    ::draw::rect mcon [expr {$centre - $half}] $wl_contact \
        [expr {$centre + $half}] [expr {$wl_contact + $contact}]
    ::draw::rect metal1 $strap_left $strap_low $strap_right $strap_high
}

# A bit line over one access device, from its far contact to metal2.
proc ::draw::array::bit_line {plan side} {
    namespace upvar ::draw::array contact contact overlap overlap \
        via_end via_end li_grow li_grow
    dict with plan {}
    set w $width

    set cut [expr {$access + ($wa - $contact) / 2.0}]
    set low [expr {$ax_high + ($contact - ($line_right - $line_left)) / 2.0}]
    set top [expr {$low + $line_right - $line_left}]
    put $side $w li [expr {$cut - $overlap}] [expr {$ax_high - $li_grow}] \
        [expr {$cut + $contact + $overlap}] [expr {$ax_high + $contact + $li_grow}]
    put $side $w mcon $cut $ax_high [expr {$cut + $contact}] [expr {$ax_high + $contact}]
    put $side $w metal1 [expr {$line_left - $via_end}] $low \
        [expr {$line_right + $via_end}] $top
    put $side $w via1 $line_left $low $line_right $top
    put $side $w metal2 $line_left 0 $line_right $height
}

# The 6T core cell, with no taps of its own.
proc ::draw::bitcell {cell} {
    namespace upvar ::draw::array rail rail contact contact
    set plan [::draw::array::plan]
    dict with plan {}

    ::draw::begin $cell

    ::draw::rect nwell 0 [expr {$height / 2.0}] $width $height
    ::draw::rect metal1 0 0 $width $rail
    ::draw::rect metal1 0 [expr {$height - $rail}] $width $height

    ::draw::array::half $plan left $bar_low [expr {$jog_right + $jog_half}] \
        $jog_left $bar_high
    ::draw::array::half $plan right $bar_high [expr {$width - $jog_left + $jog_half}] \
        [expr {$width - $jog_right}] $bar_low
    ::draw::array::word_line $plan
    ::draw::array::bit_line $plan left
    ::draw::array::bit_line $plan right

    # storage node names
    set half [expr {$contact / 2.0}]
    set y    [::draw::grid [expr {$bar_low + $half}]]
    foreach {name x} [list Q [expr {$ndrain + $half}] QB [expr {$width - $ndrain - $half}]] {
        magic::box values [::draw::grid $x] $y [::draw::grid $x] $y
        magic::label $name c li
    }

    # ports
    ::draw::pin BL  metal2 $line_left 0 $line_right $height 1
    ::draw::pin BLB metal2 [expr {$width - $line_right}] 0 [expr {$width - $line_left}] $height 2
    ::draw::pin WL  metal1 $strap_left $strap_low $strap_right $strap_high 3
    ::draw::pin VDD metal1 0 [expr {$height - $rail}] $width $height 4 power
    ::draw::pin VSS metal1 0 0 $width $rail 5 ground

    # A lone core has no taps, so Magic's well and latch-up tap rules fail
    # on it. Its DRC is run in bitcell_tile, where a well tap leads each row.
    ::draw::save $cell
    puts "draw: $cell drc runs in bitcell_tile"
    return 0
}

# ---------------------------------------------------------------- well tap

# Width of the tap column: a tap between two diffusion spaces, or the
# narrowest nwell if that is wider.
proc ::draw::array::tap_width {} {
    namespace upvar ::draw::array contact contact enclose_end enclose_end \
        diff_space diff_space well_width well_width
    ::draw::on_grid [expr {max(2 * $diff_space + $contact + 2 * $enclose_end, $well_width)}]
}

# A column of bitcell height with a ptap in the lower band and an ntap in
# the nwell. Rows mirror in y, so every other row has its ground rail at
# the top; a metal2 strap at the left, with a via1 on each tap's ground
# rail, ties them all.
proc ::draw::welltap {cell} {
    namespace upvar ::draw::array contact contact enclose_end enclose_end \
        tap_end tap_end diff_space diff_space overlap overlap rail rail \
        mcon_space mcon_space m1_enclose m1_enclose via via via_end via_end
    set plan   [::draw::array::plan]
    set height [dict get $plan height]
    set width  [::draw::array::tap_width]

    ::draw::begin $cell

    set inset [expr {$mcon_space / 2.0}]
    set reach [expr {$inset + $contact}]
    set bump  [expr {$reach + $m1_enclose}]
    ::draw::rect nwell  0 [expr {$height / 2.0}] $width $height
    ::draw::rect metal1 0 0 $width $bump
    ::draw::rect metal1 0 [expr {$height - $bump}] $width $height

    # taps level with the pulldown and the pullup strips
    set left   $diff_space
    set right  [expr {$left + $contact + 2 * $enclose_end}]
    set cut    [expr {$left + $enclose_end}]
    set length [expr {$contact + 2 * $tap_end}]
    set ptap   [dict get $plan pd_bottom]
    set ntap   [expr {[dict get $plan pu_top] - $length}]
    foreach {diff cont bottom} [list psubdiff psubdiffcont $ptap nsubdiff nsubdiffcont $ntap] {
        ::draw::rect $diff $left $bottom $right [expr {$bottom + $length}]
        ::draw::rect $cont $cut [expr {$bottom + $tap_end}] \
            [expr {$cut + $contact}] [expr {$bottom + $tap_end + $contact}]
    }

    # taps to the rails
    set li_left  [expr {$cut - $overlap}]
    set li_right [expr {$cut + $contact + $overlap}]
    ::draw::rect li $li_left 0 $li_right [expr {$ptap + $tap_end + $contact}]
    ::draw::rect li $li_left [expr {$ntap + $tap_end}] $li_right $height
    ::draw::rect mcon $cut $inset [expr {$cut + $contact}] $reach
    ::draw::rect mcon $cut [expr {$height - $reach}] [expr {$cut + $contact}] \
        [expr {$height - $inset}]

    # ground strap
    ::draw::rect via1 $via_end [expr {$bump - $via}] [expr {$via_end + $via}] $bump
    ::draw::rect metal2 $via_end 0 [expr {$via_end + $via}] $height

    ::draw::pin VDD metal1 0 [expr {$height - $rail}] $width $height 1 power
    ::draw::pin VSS metal1 0 0 $width $rail 2 ground

    ::draw::finish $cell
}

# ---------------------------------------------------------------- tile

# One instance that must have the size the kit gives.
proc ::draw::array::place {cell name x y turn width height} {
    lassign [::draw::place $cell $name $x $y $turn] x1 y1 x2 y2
    if {[::draw::grid [expr {$x2 - $x1}]] != [::draw::grid $width]
            || [::draw::grid [expr {$y2 - $y1}]] != [::draw::grid $height]} {
        error "draw: $cell is not $width by $height um; draw it again from the kit"
    }
}

# Two rows of two bitcells as an array tiles them, each row led by a well
# tap: the right column is mirrored in x, the upper row in y so that the
# rows share the supply rail. Ports are labelled on metal painted over the
# cells' own.
proc ::draw::bitcell_tile {cell core tap} {
    namespace upvar ::draw::array places places rail rail
    set plan   [::draw::array::plan]
    set height [dict get $plan height]
    set width  [dict get $plan width]
    set lead   [::draw::array::tap_width]

    ::draw::begin $cell
    magic::addpath $::draw::output

    # instances
    foreach row {0 1} turn {"" v} {
        ::draw::array::place $tap tap$row 0 [expr {$row * $height}] $turn $lead $height
    }
    foreach {name column row} $places {
        set turn [lindex {"" h v 180} [expr {$column + 2 * $row}]]
        ::draw::array::place $core $name [expr {$lead + $column * $width}] \
            [expr {$row * $height}] $turn $width $height
    }

    # Magic's port command takes the labels under its box, so the bit-line
    # labels sit between the lower word-line strap and the supply rail,
    # clear of the boxes of the other ports.
    set line_left  [dict get $plan line_left]
    set line_right [dict get $plan line_right]
    set lines [list $line_left $line_right \
        [expr {$width - $line_right}] [expr {$width - $line_left}] \
        [expr {2 * $width - $line_right}] [expr {2 * $width - $line_left}] \
        [expr {$width + $line_left}] [expr {$width + $line_right}]]
    set low   [expr {([dict get $plan strap_high] + $height - $rail) / 2.0 - 0.2}]
    set high  [expr {$low + 0.4}]
    set index 0
    foreach port {BL0 BLB0 BL1 BLB1} {x1 x2} $lines {
        set x1 [expr {$lead + $x1}]
        set x2 [expr {$lead + $x2}]
        ::draw::rect metal2 $x1 $low $x2 $high
        ::draw::pin $port metal2 $x1 $low $x2 $high [incr index]
    }

    # word lines and supplies
    set low   [dict get $plan strap_low]
    set high  [dict get $plan strap_high]
    set right [expr {$lead + 2 * $width}]
    foreach port {WL0 WL1} y1 [list $low [expr {2 * $height - $high}]] \
            y2 [list $high [expr {2 * $height - $low}]] {
        ::draw::rect metal1 $lead $y1 $right $y2
        ::draw::pin $port metal1 $lead $y1 $right $y2 [incr index]
    }
    ::draw::rect metal1 0 [expr {$height - $rail}] $right [expr {$height + $rail}]
    ::draw::pin VDD metal1 0 [expr {$height - $rail}] $right [expr {$height + $rail}] \
        [incr index] power
    ::draw::rect metal1 0 0 $right $rail
    ::draw::pin VSS metal1 0 0 $right $rail [incr index] ground

    ::draw::finish $cell
}

# ---------------------------------------------------------------- row

# The bitcells of one word line at bitcell pitch, every other column
# mirrored in x as in the tile. A well tap leads each group of tap_group
# cells and one more closes the row, which keeps every diffusion within
# the 15 um latch-up distance of a tap. The taps and the nwell carry the
# array supply VDDA. One metal1 strap from the left edge over the leading
# tap to the right end joins the word-line contacts of all cells, and its
# left end meets the driver's output bar.
proc ::draw::row32 {cell core tap} {
    namespace upvar ::draw::array rail rail tap_group tap_group
    set plan   [::draw::array::plan]
    set height [dict get $plan height]
    set width  [dict get $plan width]
    set lead   [::draw::array::tap_width]
    set count  [::draw::kit array_cells_per_line]
    if {![string is entier -strict $count] || $count < 1} {
        error "draw: array_cells_per_line is '$count', not a positive whole number"
    }

    ::draw::begin $cell
    magic::addpath $::draw::output

    # instances
    set line_left  [dict get $plan line_left]
    set line_right [dict get $plan line_right]
    set taps  0
    set x     0.0
    set lines {}
    for {set column 0} {$column < $count} {incr column} {
        if {$column % $tap_group == 0} {
            ::draw::array::place $tap tap$taps $x 0 "" $lead $height
            incr taps
            set x [::draw::on_grid [expr {$x + $lead}]]
        }
        set turn [lindex {"" h} [expr {$column % 2}]]
        ::draw::array::place $core cell$column $x 0 $turn $width $height
        set near [list [expr {$x + $line_left}] [expr {$x + $line_right}]]
        set far  [list [expr {$x + $width - $line_right}] [expr {$x + $width - $line_left}]]
        if {$turn eq ""} {
            lappend lines BL$column $near BLB$column $far
        } else {
            lappend lines BL$column $far BLB$column $near
        }
        set x [::draw::on_grid [expr {$x + $width}]]
    }
    ::draw::array::place $tap tap$taps $x 0 "" $lead $height
    set right [::draw::on_grid [expr {$x + $lead}]]

    # bit lines, labelled between the strap and the supply rail
    set low   [expr {([dict get $plan strap_high] + $height - $rail) / 2.0 - 0.2}]
    set high  [expr {$low + 0.4}]
    set index 0
    foreach {port span} $lines {
        lassign $span x1 x2
        ::draw::rect metal2 $x1 $low $x2 $high
        ::draw::pin $port metal2 $x1 $low $x2 $high [incr index]
    }

    # word-line strap, labelled over the leading tap
    set low  [dict get $plan strap_low]
    set high [dict get $plan strap_high]
    ::draw::rect metal1 0 $low $right $high
    ::draw::pin WL metal1 0 $low $lead $high [incr index]

    # supplies
    ::draw::rect metal1 0 [expr {$height - $rail}] $right $height
    ::draw::pin VDDA metal1 0 [expr {$height - $rail}] $right $height [incr index] power
    ::draw::rect metal1 0 0 $right $rail
    ::draw::pin VSS metal1 0 0 $right $rail [incr index] ground

    ::draw::finish $cell
}
