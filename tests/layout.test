# ============================================================================
# layout.test  leaf cells follow the kit's device sizes
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hullpath kit.tcl]
source [file join $root tcl hullpath mag.tcl]

# Channel lengths and widths of one device layer, rounded to the grid.
# Gates run along the row, so a channel's length is its rect's height.
proc channels {path layer} {
    set lengths {}
    set widths  {}
    foreach box [::hullpath::mag::rects $path $layer] {
        lassign $box x1 y1 x2 y2
        lappend lengths [format %.3f [expr {$y2 - $y1}]]
        lappend widths  [format %.3f [expr {$x2 - $x1}]]
    }
    if {![llength $lengths]} {
        error "no $layer in $path"
    }
    list [lsort -unique $lengths] [lsort -unique $widths]
}

# Draws one cell in a copy of the layout scripts with a changed kit.
proc draw_with {cell changes} {
    set copy [file join [temporaryDirectory] redraw]
    file delete -force $copy
    file mkdir [file join $copy tcl] [file join $copy layout]
    file copy [file join $::root tcl hullpath] [file join $copy tcl hullpath]
    file copy [file join $::root kits] [file join $copy kits]
    file copy [file join $::root layout sky130] [file join $copy layout sky130]
    file copy [file join $::root layout build.tcl] [file join $copy layout build.tcl]

    set path [file join $copy kits sky130.kit]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    dict for {key value} $changes {
        if {![regsub -line "^(dict set kit $key\\s+)\\S+" $text "\\1$value" text]} {
            error "no key $key in the kit"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(CELL_SCRIPT) [file join $copy layout sky130 $cell.tcl]
    exec magic -dnull -noconsole -rcfile $rc [file join $copy layout build.tcl] \
        < /dev/null >& [file join $copy magic.log]
    file join $copy build sky130 mag $cell.mag
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set built [file join $root build sky130 mag]
set kit   [::hullpath::kit::load sky130]

# ---------------------------------------------------------------- built cells

test layout-inv1-sizes {inv1 has the kit's minimum devices} -body {
    list [channels [file join $built inv1.mag] nmos] [channels [file join $built inv1.mag] pmos]
} -result [list [list [format %.3f [dict get $kit nmos_length_um]] [format %.3f [dict get $kit nmos_width_um]]] \
                [list [format %.3f [dict get $kit pmos_length_other_um]] [format %.3f [dict get $kit pmos_width_um]]]]

test layout-inv16-islands {inv16 is four islands within the finger limit} -body {
    lassign [channels [file join $built inv16.mag] pmos] lengths widths
    list [llength [::hullpath::mag::rects [file join $built inv16.mag] pmos]] $widths
} -result {4 3.360}

test layout-inv64-islands {inv64 is fourteen word-line islands} -body {
    lassign [channels [file join $built inv64.mag] pmos] lengths widths
    list [llength [::hullpath::mag::rects [file join $built inv64.mag] pmos]] $lengths $widths
} -result [list 14 [format %.3f [dict get $kit pmos_length_wordline_um]] 3.840]

# ---------------------------------------------------------------- taps and rails

# Largest distance in x from an end of a diffusion rect to the nearest
# tap rect of the other kind, as the latch-up rules measure it.
proc farthest {path diff tap} {
    set taps [::hullpath::mag::rects $path $tap]
    if {![llength $taps]} {
        error "no $tap in $path"
    }
    set worst 0.0
    foreach box [::hullpath::mag::rects $path $diff] {
        lassign $box x1 - x2
        foreach x [list $x1 $x2] {
            set near Inf
            foreach tap_box $taps {
                lassign $tap_box t1 - t2
                set gap [expr {$x < $t1 ? $t1 - $x : ($x > $t2 ? $x - $t2 : 0.0)}]
                set near [expr {min($near, $gap)}]
            }
            set worst [expr {max($worst, $near)}]
        }
    }
    return $worst
}

test layout-taps-reach {every gate keeps its diffusion within 15 um of a tap} -body {
    set far {}
    foreach cell {inv1 inv4 inv16 inv64 nand2} {
        set path [file join $built $cell.mag]
        foreach {diff tap} {ndiff psubdiff pdiff nsubdiff} {
            if {[farthest $path $diff $tap] >= 15.0} {
                lappend far $cell $diff
            }
        }
    }
    return $far
} -result {}

test layout-taps-inv64 {inv64 needs tap columns inside the cell} -body {
    llength [::hullpath::mag::rects [file join $built inv64.mag] psubdiff]
} -match regexp -result {^([4-9]|[1-9][0-9]+)$}

test layout-taps-measure {the reach measure sees a tap on either side} -body {
    set path [file join [temporaryDirectory] reach.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\n<< ndiff >>\nrect 3000 0 3100 10\nrect 0 0 100 10\n<< psubdiff >>\nrect 1000 0 1100 10\n<< end >>"
    close $channel
    format %.2f [farthest $path ndiff psubdiff]
} -cleanup {
    file delete $path
} -result 10.00

# The rail contacts keep half the mcon spacing from the cell's top and
# bottom edges, so that a cell and its mirror abut at either rail.
test layout-rail-contacts {every gate's mcon clears its top and bottom edges} -body {
    set near {}
    set height [dict get $kit bitcell_height_um]
    foreach cell {inv1 inv4 inv16 inv64 nand2} {
        foreach box [::hullpath::mag::rects [file join $built $cell.mag] viali] {
            lassign $box - y1 - y2
            if {$y1 < 0.095 - 1e-6 || $y2 > $height - 0.095 + 1e-6} {
                lappend near $cell
                break
            }
        }
    }
    return $near
} -result {}

# ---------------------------------------------------------------- outputs

# Metal1 rects that cross the output label's height to the right of the
# output strap's left edge without touching the strap. Any such rect stands
# between the output and the next gate's input at bus level.
proc blocking {path} {
    lassign [lindex [::hullpath::mag::labels $path Y] 0] out_left out_bottom out_right out_top
    set found {}
    foreach box [::hullpath::mag::rects $path metal1] {
        lassign $box x1 y1 x2 y2
        if {$y2 <= $out_bottom || $y1 >= $out_top || $x2 <= $out_left} {
            continue
        }
        if {$x1 < $out_right && $x2 > $out_left} {
            continue
        }
        lappend found [lmap value $box {format %.3f $value}]
    }
    return $found
}

test layout-blocking-found {a pad right of the output strap is found} -body {
    blocking [file join $root tests cases mag output_blocked.mag]
} -result {{3.395 1.200 3.685 1.490}}

test layout-blocking-clear {a pad left of the output strap is passed} -body {
    blocking [file join $root tests cases mag output_clear.mag]
} -result {}

test layout-blocking-unlabelled {a cell without an output label fails} -body {
    blocking [file join $root tests cases mag two_rects.mag]
} -returnCodes error -match glob -result {*has no label Y}

test layout-outputs-clear {every gate's output meets the next gate at bus level} -body {
    set blocked {}
    foreach cell {inv1 inv4 inv16 inv64 nand2} {
        if {[llength [blocking [file join $built $cell.mag]]]} {
            lappend blocked $cell
        }
    }
    return $blocked
} -result {}

test layout-nand2-inputs {nand2 has A, then B, then its output, left to right} -body {
    set path [file join $built nand2.mag]
    lassign [lindex [::hullpath::mag::labels $path A] 0] - - a_right
    lassign [lindex [::hullpath::mag::labels $path B] 0] b_left - b_right
    lassign [lindex [::hullpath::mag::labels $path Y] 0] out_left
    expr {$a_right < $b_left && $b_right < $out_left}
} -result 1

# ---------------------------------------------------------------- redraw

test layout-redraw-lengths {a changed length per role redraws inv1} -body {
    set mag [draw_with inv1 {pmos_length_other_um 0.2 nmos_length_um 0.18}]
    list [lindex [channels $mag pmos] 0] [lindex [channels $mag nmos] 0]
} -result {0.200 0.180}

test layout-redraw-width {a changed minimum width redraws inv4} -body {
    set mag [draw_with inv4 {pmos_width_um 1.0}]
    lindex [channels $mag pmos] 1
} -result 4.000

test layout-redraw-nand2 {a wider nand2 redraws clean and keeps its output clear} -body {
    set mag [draw_with nand2 {nmos_width_um 0.6 pmos_width_um 1.2}]
    list [lindex [channels $mag nmos] 1] [lindex [channels $mag pmos] 1] [blocking $mag]
} -result {1.200 1.200 {}}

test layout-redraw-refused {a nand2 too wide for one island stops with a status} -body {
    set code [catch {draw_with nand2 {pmos_width_um 4.2}}]
    set channel [open [file join [temporaryDirectory] redraw magic.log] r]
    set log [read $channel]
    close $channel
    list $code [string match {*nand2 of size 1 needs islands*} $log]
} -result {1 1}
