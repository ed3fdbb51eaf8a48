# ============================================================================
# array.tcl  6T bitcell, well tap and their abutment tile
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
# nets, shared with the neighbour: source diffusion, locali and the rail
# widening run to the edge and merge, while contacts and poly keep half
# their spacing from it.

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
    variable pc_short     0.05   ;# poly around poly contact
    variable overlap      0.08   ;# poly or locali past licon, one direction
    variable diff_space   0.27   ;# diffusion and tap spacing
    variable li_space     0.17   ;# locali spacing
    variable mcon_space   0.19   ;# mcon spacing
    variable m1_enclose   0.03   ;# metal1 around mcon
    variable m1_end       0.06   ;# metal1 around mcon, one direction
    variable via          0.26   ;# via1 as Magic draws it
    variable via_end      0.03   ;# metal around via1, one direction
    variable rail         0.24   ;# half rail inside the cell
    variable ndiff_well   0.34   ;# n diffusion to nwell
    variable well_enclose 0.18   ;# nwell around p diffusion and ntap
    variable tap_end      0.12   ;# tap around licon, one direction

    # tile instances     column row
    variable places {
        x0y0             0      0
        x1y0             1      0
        x0y1             0      1
        x1y1             1      1
    }
}

# ---------------------------------------------------------------- plan

# Every coordinate of the bitcell, from the kit's devices and height.
proc ::draw::array::plan {} {
    namespace upvar ::draw::array contact contact enclose enclose \
        enclose_end enclose_end gate_gap gate_gap endcap endcap \
        poly_width poly_width poly_space poly_space poly_diff poly_diff \
        pc_diff pc_diff pc_short pc_short overlap overlap \
        diff_space diff_space li_space li_space mcon_space mcon_space \
        m1_enclose m1_enclose ndiff_well ndiff_well well_enclose well_enclose

    set height [::draw::kit bitcell_height_um]
    set wa     [::draw::kit access_width_um]
    set la     [::draw::kit access_length_um]
    set wd     [::draw::kit pulldown_width_um]
    set ld     [::draw::kit pulldown_length_um]
    set wu     [::draw::kit pullup_width_um]
    set lu     [::draw::kit pullup_length_um]
    set middle [expr {$height / 2.0}]
    set p [dict create height $height wa $wa la $la ld $ld lu $lu]

    # inverter columns from the edge
    set source [expr {$contact / 2.0}]
    set gate   [expr {$source + $contact + $gate_gap}]
    set ndrain [expr {$gate + $ld + $gate_gap}]
    set pdrain [expr {$gate + $lu + $gate_gap}]
    set strip  [expr {$ndrain + $contact + $enclose}]
    dict set p source $source
    dict set p gate   $gate
    dict set p ndrain $ndrain
    dict set p pdrain $pdrain
    dict set p nstrip $strip
    dict set p pstrip [expr {$pdrain + $contact + $enclose}]

    # access columns and the word-line spine between them
    set access [expr {$strip + $diff_space}]
    set gap    [expr {max($diff_space, $poly_width + 2 * $poly_diff)}]
    set width  [::draw::on_grid [expr {2 * ($access + $wa) + $gap}]]
    set centre [expr {$width / 2.0}]
    dict set p access $access
    dict set p width  $width
    dict set p centre $centre

    # lower band, rising from the shared ground rail
    set pd_bottom [expr {$poly_space / 2.0 + $endcap}]
    set ax_bottom [expr {$diff_space / 2.0}]
    set ax_low    [expr {$ax_bottom + $enclose}]
    set ax_gate   [expr {$ax_low + $contact + $gate_gap}]
    set ax_high   [expr {$ax_gate + $la + $gate_gap}]
    set ax_top    [expr {$ax_high + $contact + $enclose}]
    dict set p pd_bottom $pd_bottom
    dict set p pd_top    [expr {$pd_bottom + $wd}]
    dict set p ax_bottom $ax_bottom
    dict set p ax_low    $ax_low
    dict set p ax_gate   $ax_gate
    dict set p ax_high   $ax_high
    dict set p ax_top    $ax_top
    if {max($pd_bottom + $wd, $ax_top) + $ndiff_well > $middle + 1e-9} {
        error "draw: bitcell nmos devices do not fit below the nwell"
    }

    # upper band, hanging from the shared supply rail
    set pu_top [expr {$height - $poly_space / 2.0 - $endcap}]
    dict set p pu_top    $pu_top
    dict set p pu_bottom [expr {$pu_top - $wu}]
    if {$pu_top - $wu < $middle + $well_enclose - 1e-9} {
        error "draw: bitcell pmos devices do not fit in the nwell"
    }

    # word-line contact above the spine, under the strap
    set wl_contact [expr {$ax_top + $pc_diff}]
    set wl_pad     [expr {$contact / 2.0 + $pc_short}]
    dict set p wl_contact $wl_contact
    dict set p wl_pad     $wl_pad
    dict set p wl_li      [expr {$wl_contact + $contact + 0.02}]

    # storage bars: the lower from the left inverter, the upper from the right
    set low  [expr {[dict get $p wl_li] + $li_space}]
    set high [expr {$low + $contact + $li_space}]
    dict set p bar_low  $low
    dict set p bar_high $high

    # A jog pad keeps the poly space to the word-line pad across the middle.
    set jog_half [expr {$contact / 2.0 + $overlap}]
    set reach    [expr {$wl_pad + $poly_space + $jog_half}]
    set near     [expr {$ndrain + $contact + $li_space + $jog_half}]
    set reach    [expr {max($reach, $centre - $near)}]
    dict set p jog_half $jog_half
    dict set p jog_near [expr {$centre - $reach}]
    dict set p jog_far  [expr {$centre + $reach}]
    return $p
}

# ---------------------------------------------------------------- painting

# A rectangle in the left half, or its mirror image in the right half.
proc ::draw::array::put {side width layer x1 y1 x2 y2} {
    if {$side eq "right"} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    ::draw::rect $layer $x1 $y1 $x2 $y2
}

# One inverter, its access device and its storage node. The node's bar
# lies at bar; the gate's jog reaches the other node's bar at jog.
proc ::draw::array::half {p side bar jog} {
    namespace upvar ::draw::array contact contact enclose enclose \
        enclose_end enclose_end endcap endcap overlap overlap \
        mcon_space mcon_space m1_enclose m1_enclose m1_end m1_end \
        via via via_end via_end pc_short pc_short
    dict with p {}
    set w $width

    # pulldown and pullup strips
    put $side $w ndiff 0 $pd_bottom $nstrip [expr {$pd_bottom + $wd_}]
    put $side $w pdiff 0 $pu_bottom $pstrip $pu_top
    set nrow [list [expr {$pd_bottom + $enclose_end}] [expr {$pd_bottom + $wd_ - $enclose_end}]]
    set prow [list [expr {$pu_bottom + $enclose_end}] [expr {$pu_top - $enclose_end}]]
    put $side $w ndiffc $source [lindex $nrow 0] [expr {$source + $contact}] [lindex $nrow 1]
    put $side $w ndiffc $ndrain [lindex $nrow 0] [expr {$ndrain + $contact}] [lindex $nrow 1]
    put $side $w pdiffc $source [lindex $prow 0] [expr {$source + $contact}] [lindex $prow 1]
    put $side $w pdiffc $pdrain [lindex $prow 0] [expr {$pdrain + $contact}] [lindex $prow 1]

    # inverter gate, edge to edge of both bands
    set middle [expr {$height / 2.0}]
    put $side $w poly $gate [expr {$pd_bottom - $endcap}] [expr {$gate + $ld}] $middle
    put $side $w poly $gate $middle [expr {$gate + $lu}] [expr {$pu_top + $endcap}]

    # access device
    set ax_right [expr {$access + $wa}]
    set ax_mid   [expr {$access + $wa / 2.0}]
    set cut      [expr {$ax_mid - $contact / 2.0}]
    put $side $w ndiff $access $ax_bottom $ax_right $ax_top
    put $side $w ndiffc $cut $ax_low [expr {$cut + $contact}] [expr {$ax_low + $contact}]
    put $side $w ndiffc $cut $ax_high [expr {$cut + $contact}] [expr {$ax_high + $contact}]

    # sources to the rails
    set reach [expr {$mcon_space / 2.0 + $contact}]
    set bump  [expr {$reach + $m1_enclose}]
    put $side $w li 0 0 $reach [expr {[lindex $nrow 1] + $overlap}]
    put $side $w li 0 [expr {[lindex $prow 0] - $overlap}] $reach $height
    foreach {low high} [list 0 $bump [expr {$height - $bump}] $height] {
        put $side $w metal1 0 $low [expr {$reach + $m1_end}] $high
    }
    put $side $w mcon [expr {$mcon_space / 2.0}] [expr {$mcon_space / 2.0}] \
        $reach $reach
    put $side $w mcon [expr {$mcon_space / 2.0}] [expr {$height - $reach}] \
        $reach [expr {$height - $mcon_space / 2.0}]

    # storage node: drains, access contact and the bar
    set left  $ndrain
    set right [expr {max($ndrain, $pdrain) + $contact}]
    set end   [expr {$jog_far + $jog_half}]
    put $side $w li $left $ax_low $right [expr {[lindex $prow 1] + $overlap}]
    put $side $w li $left $ax_low [expr {$cut + $contact + $overlap}] [expr {$ax_low + $contact}]
    put $side $w li $left $bar $end [expr {$bar + $contact}]

    # gate jog to the other node's bar
    set pad_x [expr {$jog_near - $contact / 2.0}]
    set jog_y [expr {$bar_jog(centre) - $poly_width_ / 2.0}]
    return
}
