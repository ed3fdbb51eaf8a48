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

# Sets keys of the kit file in a copy of the project.
proc change_kit {copy changes} {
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
    change_kit $copy $changes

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
# tap rect of the other kind, as the latch-up rules measure it, over the
# cell and its subcells.
proc farthest {path diff tap} {
    set taps [::hullpath::mag::flat_rects $path $tap]
    if {![llength $taps]} {
        error "no $tap in $path"
    }
    set worst 0.0
    foreach box [::hullpath::mag::flat_rects $path $diff] {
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

# A cell file of ndiff and psubdiff rects, given in Magic's 5 nm units.
proc reach_case {name ndiff psubdiff} {
    set path [file join [temporaryDirectory] $name.mag]
    set lines [list magic "tech sky130A" "magscale 1 2"]
    foreach {layer boxes} [list ndiff $ndiff psubdiff $psubdiff] {
        lappend lines "<< $layer >>"
        foreach box $boxes {
            lappend lines "rect $box"
        }
    }
    lappend lines "<< end >>"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test layout-taps-measure-reversed {the worst diffusion is found in either file order} -body {
    set path [reach_case reach_reversed {{0 0 100 10} {3000 0 3100 10}} {{1000 0 1100 10}}]
    format %.2f [farthest $path ndiff psubdiff]
} -result 10.00

test layout-taps-measure-nearest {the nearer of two taps counts, in either file order} -body {
    set first  [reach_case reach_near_first {{2000 0 2100 10}} {{2700 0 2800 10} {0 0 100 10}}]
    set second [reach_case reach_near_second {{2000 0 2100 10}} {{0 0 100 10} {2700 0 2800 10}}]
    list [format %.3f [farthest $first ndiff psubdiff]] [format %.3f [farthest $second ndiff psubdiff]]
} -result {3.500 3.500}

test layout-taps-measure-inside {a diffusion 14.995 um left of its tap is within reach} -body {
    set path [reach_case reach_inside {{0 0 100 10}} {{2999 0 3099 10}}]
    set far [farthest $path ndiff psubdiff]
    list [format %.3f $far] [expr {$far < 15.0}]
} -result {14.995 1}

test layout-taps-measure-past {a diffusion 15.005 um right of its tap is out of reach} -body {
    set path [reach_case reach_past {{3001 0 3101 10}} {{0 0 100 10}}]
    set far [farthest $path ndiff psubdiff]
    list [format %.3f $far] [expr {$far < 15.0}]
} -result {15.005 0}

test layout-taps-measure-missing {a missing cell fails} -body {
    farthest [file join [temporaryDirectory] absent.mag] ndiff psubdiff
} -returnCodes error -match glob -result {hullpath: cannot read layout *absent.mag}

test layout-taps-measure-garbled {a garbled diffusion rect fails} -body {
    set path [reach_case reach_garbled {{0 0 1O0 10}} {{1000 0 1100 10}}]
    farthest $path ndiff psubdiff
} -returnCodes error -match glob -result {*reach_garbled.mag line 5 has '1O0' where an integer belongs}

test layout-taps-measure-untapped {a cell without taps fails} -body {
    set path [reach_case reach_untapped {{0 0 100 10}} {}]
    farthest $path ndiff psubdiff
} -returnCodes error -match glob -result {no psubdiff in *reach_untapped.mag}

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

# ---------------------------------------------------------------- row32

set row32   [file join $built row32.mag]
set bitcell [file join $built bitcell.mag]
set welltap [file join $built welltap.mag]
lassign [lindex [::hullpath::mag::labels $bitcell WL] 0] - strap_low - strap_high

# Boxes and transforms of one subcell's instances, from left to right.
proc placed {path cell} {
    set parsed [::hullpath::mag::parse $path]
    set found  {}
    foreach instance [dict get $parsed instances] box [dict get $parsed uses] {
        lassign $instance name transform
        if {$name eq $cell} {
            lappend found [list $box $transform]
        }
    }
    lsort -real -index {0 0} $found
}

test layout-bitcell-strap-ends {the bitcell's strap stops 0.07 um short of both side edges} -body {
    set width [lindex [::hullpath::mag::bbox $bitcell] 2]
    set left  Inf
    set right -Inf
    foreach layer {metal1 viali} {
        foreach box [::hullpath::mag::rects $bitcell $layer] {
            lassign $box x1 y1 x2 y2
            if {$y2 > $strap_low + 1e-6 && $y1 < $strap_high - 1e-6} {
                set left  [expr {min($left, $x1)}]
                set right [expr {max($right, $x2)}]
            }
        }
    }
    list [format %.3f $left] [format %.3f [expr {$width - $right}]]
} -result {0.070 0.070}

test layout-row32-columns {row32 holds its bitcells at pitch, every other one mirrored} -body {
    set pitch   [dict get $kit bitcell_width_um]
    set cells   [placed $row32 bitcell]
    set turns   {}
    set widths  {}
    foreach entry $cells {
        lassign $entry box transform
        lappend turns [lindex $transform 0]
        lappend widths [format %.3f [expr {[lindex $box 2] - [lindex $box 0]}]]
    }
    set alternate [expr {[lsort -unique [lmap {even odd} $turns {list $even $odd}]] eq {{1 -1}}}]
    list [llength $cells] [lsort -unique $widths] $alternate
} -result [list [dict get $kit array_cells_per_line] [format %.3f [dict get $kit bitcell_width_um]] 1]

test layout-row32-taps {row32 has a tap before every 8 bitcells and one at its end} -body {
    set tap_width [lindex [::hullpath::mag::bbox $welltap] 2]
    set step [expr {$tap_width + 8 * [dict get $kit bitcell_width_um]}]
    set found [lmap entry [placed $row32 welltap] {
        format %.3f [lindex $entry 0 0]
    }]
    set expected {}
    for {set tap 0} {$tap <= [dict get $kit array_cells_per_line] / 8} {incr tap} {
        lappend expected [format %.3f [expr {$tap * $step}]]
    }
    list [llength $found] [expr {$found eq $expected}]
} -result {5 1}

test layout-row32-reach {every bitcell diffusion of row32 lies within 15 um of a tap} -body {
    set far {}
    foreach {diff tap} {ndiff psubdiff pdiff nsubdiff} {
        set distance [farthest $row32 $diff $tap]
        if {$distance >= 15.0} {
            lappend far $diff [format %.3f $distance]
        }
    }
    return $far
} -result {}

test layout-row32-strap {one metal1 rect of row32 spans the row at the strap height} -body {
    set right [lindex [::hullpath::mag::bbox $row32] 2]
    set found {}
    foreach box [::hullpath::mag::rects $row32 metal1] {
        lassign $box x1 y1 x2 y2
        if {$y2 > $strap_low + 1e-6 && $y1 < $strap_high - 1e-6} {
            lappend found [expr {abs($x1) < 1e-6 && abs($x2 - $right) < 1e-6
                && abs($y1 - $strap_low) < 1e-6 && abs($y2 - $strap_high) < 1e-6}]
        }
    }
    return $found
} -result 1

test layout-row32-bitlines {the 64 bit-line labels lie on their columns' bit lines in order} -body {
    set height [dict get $kit bitcell_height_um]
    set rail   [lindex [::hullpath::mag::labels $bitcell VSS] 0 3]
    set labels [dict get [::hullpath::mag::parse $row32] labels]
    set wrong  {}
    set column 0
    foreach entry [placed $row32 bitcell] {
        set transform [lindex $entry 1]
        foreach name {BL BLB} {
            set line [::hullpath::mag::place $transform \
                [lindex [::hullpath::mag::labels $bitcell $name] 0]]
            if {![dict exists $labels $name$column]} {
                lappend wrong $name$column
                continue
            }
            lassign [lindex [dict get $labels $name$column] 0] x1 y1 x2 y2
            if {abs($x1 - [lindex $line 0]) > 1e-6 || abs($x2 - [lindex $line 2]) > 1e-6
                    || $y1 < $strap_high || $y2 > $height - $rail} {
                lappend wrong $name$column
            }
        }
        incr column
    }
    list [llength [dict keys $labels BL*]] $wrong
} -result {64 {}}

test layout-row32-left-edge {only the rails, the strap and the tap's nwell touch the left edge} -body {
    set labels [dict get [::hullpath::mag::parse $row32] labels]
    set found  {}
    set spans  {}
    dict for {layer rects} [::hullpath::mag::flat $row32] {
        if {$layer eq "checkpaint"} {
            continue
        }
        foreach box $rects {
            lassign $box x1 y1 - y2
            if {$x1 > 1e-6} {
                continue
            } elseif {$layer eq "metal1"} {
                lappend spans [list $y1 $y2]
            } elseif {$layer eq "nwell"} {
                lappend found nwell
            } else {
                lappend found [format "%s %.3f %.3f" $layer $y1 $y2]
            }
        }
    }

    # Magic cuts metal1 into many rects, so the pieces along the edge are
    # merged before each is named by the port label it meets.
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span y1 y2
        if {[llength $merged] && $y1 <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max($y2, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    foreach span $merged {
        lassign $span y1 y2
        set what [format "metal1 %.3f %.3f" $y1 $y2]
        foreach name {VSS WL VDDA} {
            lassign [lindex [dict get $labels $name] 0] - low - high
            if {$y1 <= $high + 1e-6 && $y2 >= $low - 1e-6} {
                set what $name
                break
            }
        }
        lappend found $what
    }
    lsort -unique $found
} -result {VDDA VSS WL nwell}

# Rows of the array alternate in y, so row32 must abut its mirror at the
# supply rail and at the ground rail.
test layout-row32-abutment {row32 over its mirror over row32 is clean in Magic's DRC} -body {
    set step   [expr {round([dict get $kit bitcell_height_um] * 200)}]
    set script [file join [temporaryDirectory] row32_stack.tcl]
    set channel [open $script w]
    set places [list low 0 "" middle $step v high [expr {2 * $step}] ""]
    puts $channel [string map [list @BUILT@ $built @PLACES@ $places] {
        if {[catch {
            magic::addpath @BUILT@
            magic::load row32_stack -silent
            magic::snap internal
            foreach {name y turn} {@PLACES@} {
                magic::box values 0 $y 0 $y
                magic::getcell row32 {*}$turn
                magic::identify $name
            }
            magic::select top cell
            magic::drc style drc(full)
            magic::drc check
            magic::drc catchup
            puts "row32_stack drc errors = [magic::drc list count total]"
        } message]} {
            puts "row32_stack failed: $message"
            exit 2
        }
        exit 0
    }]
    close $channel
    set rc  [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set log [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    if {![regexp -line {^row32_stack drc errors = (\d+)$} $log -> count]} {
        error "Magic gave no DRC count for the row32 stack"
    }
    return $count
} -result 0

# ---------------------------------------------------------------- row32 schematic

# Runs the row's schematic script in a copy of the project with a changed
# kit. Returns its exit status, its messages and the written netlist.
proc type_row {changes arguments} {
    set copy [file join [temporaryDirectory] retype]
    file delete -force $copy
    file mkdir [file join $copy tcl] [file join $copy cells]
    file copy [file join $::root tcl hullpath] [file join $copy tcl hullpath]
    file copy [file join $::root kits] [file join $copy kits]
    file copy [file join $::root cells sky130] [file join $copy cells sky130]
    change_kit $copy $changes

    set out [file join $copy row.spice]
    set status 0
    if {[catch {exec tclsh [file join $copy cells sky130 row32.tcl] \
            {*}[string map [list OUT $out] $arguments] 2>@1} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "row32.tcl did not run: $message"
        }
        regsub {\n?child process exited abnormally$} $message {} message
    }
    set netlist ""
    if {[file exists $out]} {
        set channel [open $out r]
        set netlist [read $channel]
        close $channel
    }
    list $status [string trim $message] $netlist
}

# Instances and ports of a typed row, and whether it names its command.
proc row_summary {netlist} {
    set lines [split $netlist \n]
    set named [string match "* Generated by cells/sky130/row32.tcl*" [lindex $lines 0]]
    set ports {}
    set cells 0
    set inside 0
    foreach line $lines {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> words]} {
            set inside 1
            lappend ports {*}$words
        } elseif {$inside && [regexp {^\+ (.*)$} $line -> words]} {
            lappend ports {*}$words
        } elseif {[regexp {^X(\d+) +BL(\d+) +BLB(\d+) +WL VDDA VSS bitcell$} $line -> x bl blb]} {
            set inside 0
            if {$x == $cells && $bl == $cells && $blb == $cells} {
                incr cells
            }
        }
    }
    list $named $cells $ports
}

proc row_ports {count} {
    set ports {}
    for {set column 0} {$column < $count} {incr column} {
        lappend ports BL$column BLB$column
    }
    lappend ports WL VDDA VSS
}

test layout-row32-schematic {the typed row holds the kit's count of bitcells on one WL} -body {
    lassign [type_row {} {row32 OUT}] status message netlist
    list $status {*}[row_summary $netlist]
} -result [list 0 1 [dict get $kit array_cells_per_line] [row_ports [dict get $kit array_cells_per_line]]]

test layout-row32-schematic-count {a kit line of 12 cells types 12 bitcells} -body {
    lassign [type_row {array_cells_per_line 12} {row32 OUT}] status message netlist
    list $status {*}[row_summary $netlist]
} -result [list 0 1 12 [row_ports 12]]

test layout-row32-schematic-fraction {a count that is not whole is refused} -body {
    lrange [type_row {array_cells_per_line 32.5} {row32 OUT}] 0 1
} -result {1 {hullpath: array_cells_per_line is '32.5', not a positive whole number}}

test layout-row32-schematic-garbled {a garbled count is refused by the kit reader} -body {
    lassign [type_row {array_cells_per_line 3x2} {row32 OUT}] status message netlist
    list $status [string match *array_cells_per_line* $message] $netlist
} -result {1 1 {}}

test layout-row32-schematic-usage {a missing output path stops with the usage} -body {
    lrange [type_row {} {row32}] 0 1
} -result {2 {usage: tclsh cells/sky130/row32.tcl CELL OUT}}
