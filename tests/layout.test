# ============================================================================
# layout.test  leaf cells follow the kit's device sizes
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hullpath kit.tcl]
source [file join $root tcl hullpath mag.tcl]

set layout_folder [file join [temporaryDirectory] layout]
file delete -force $layout_folder
file mkdir $layout_folder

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

# Draws one cell in a copy of the layout scripts with a changed kit. The
# script runs with the given environment settings added.
proc draw_with {cell changes {settings {}}} {
    set copy [file join $::layout_folder redraw]
    file delete -force $copy
    file mkdir [file join $copy tcl] [file join $copy layout] [file join $copy cells]
    file copy [file join $::root tcl hullpath] [file join $copy tcl hullpath]
    file copy [file join $::root kits] [file join $copy kits]
    file copy [file join $::root layout sky130] [file join $copy layout sky130]
    file copy [file join $::root layout build.tcl] [file join $copy layout build.tcl]
    file copy [file join $::root cells sky130] [file join $copy cells sky130]
    change_kit $copy $changes

    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(CELL_SCRIPT) [file join $copy layout sky130 $cell.tcl]
    set command [list magic -dnull -noconsole -rcfile $rc [file join $copy layout build.tcl]]
    exec env {*}[lmap {key value} $settings {string cat $key = $value}] {*}$command \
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

test layout-inv64-islands {inv64 is fourteen islands at the other pmos length} -body {
    lassign [channels [file join $built inv64.mag] pmos] lengths widths
    list [llength [::hullpath::mag::rects [file join $built inv64.mag] pmos]] $lengths $widths
} -result [list 14 [format %.3f [dict get $kit pmos_length_other_um]] 3.840]

test layout-inv64-wl-islands {inv64_wl is fourteen word-line islands} -body {
    lassign [channels [file join $built inv64_wl.mag] pmos] lengths widths
    list [llength [::hullpath::mag::rects [file join $built inv64_wl.mag] pmos]] $lengths $widths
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
    set path [file join $::layout_folder reach.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\n<< ndiff >>\nrect 3000 0 3100 10\nrect 0 0 100 10\n<< psubdiff >>\nrect 1000 0 1100 10\n<< end >>"
    close $channel
    format %.2f [farthest $path ndiff psubdiff]
} -cleanup {
    file delete $path
} -result 10.00

# A cell file of ndiff and psubdiff rects, given in Magic's 5 nm units.
proc reach_case {name ndiff psubdiff} {
    set path [file join $::layout_folder $name.mag]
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
    farthest [file join $::layout_folder absent.mag] ndiff psubdiff
} -returnCodes error -match glob -result {hullpath: cannot read layout *absent.mag}

test layout-taps-measure-garbled {a garbled diffusion rect fails} -body {
    set path [reach_case reach_garbled {{0 0 1O0 10}} {{1000 0 1100 10}}]
    farthest $path ndiff psubdiff
} -returnCodes error -match glob -result {hullpath: *reach_garbled.mag line 5: '1O0' is not a plain decimal integer}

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
    set channel [open [file join $::layout_folder redraw magic.log] r]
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
    foreach instance [dict get $parsed instances] {
        if {[dict get $instance cell] eq $cell} {
            lappend found [list [dict get $instance box] [dict get $instance transform]]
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
    set script [file join $::layout_folder row32_stack.tcl]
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
proc type_row {changes arguments {script row32.tcl}} {
    set copy [file join $::layout_folder retype]
    file delete -force $copy
    file mkdir [file join $copy tcl] [file join $copy cells]
    file copy [file join $::root tcl hullpath] [file join $copy tcl hullpath]
    file copy [file join $::root kits] [file join $copy kits]
    file copy [file join $::root cells sky130] [file join $copy cells sky130]
    file copy [file join $::root designs] [file join $copy designs]
    change_kit $copy $changes

    set out [file join $copy row.spice]
    set status 0
    set design [file join $copy designs rowdec6_sky130.tcl]
    if {[catch {exec tclsh [file join $copy cells sky130 $script] \
            {*}[string map [list OUT $out DESIGN $design] $arguments] 2>@1} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "$script did not run: $message"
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

test layout-driver-row-count-fraction {the driver row refuses a fractional cell count} -body {
    lrange [type_row {array_cells_per_line 32.5} {driver_row DESIGN OUT} driver_row.tcl] 0 1
} -result {1 {hullpath: array_cells_per_line is '32.5', not a positive whole number}}

test layout-driver-row-count-twelve {the driver row types twelve bit line pairs} -body {
    lassign [type_row {array_cells_per_line 12} {driver_row DESIGN OUT} driver_row.tcl] status message netlist
    list $status [regexp {BLB11 } $netlist] [regexp {BL12 } $netlist]
} -result {0 1 0}

test layout-row32-schematic-garbled {a garbled count is refused by the kit reader} -body {
    lassign [type_row {array_cells_per_line 3x2} {row32 OUT}] status message netlist
    list $status [string match *array_cells_per_line* $message] $netlist
} -result {1 1 {}}

test layout-row32-schematic-usage {a missing output path stops with the usage} -body {
    lrange [type_row {} {row32}] 0 1
} -result {2 {usage: tclsh cells/sky130/row32.tcl CELL OUT}}
# ---------------------------------------------------------------- decoder schematics

test layout-rowdec6-schematic-drivers {each driver takes its row's lines of both groups} -body {
    lassign [type_row {} {rowdec6 DESIGN OUT} rowdec6.tcl] status message netlist
    list $status [regexp -line -inline {^XD37 .*$} $netlist] [regexp -line -inline {^XP1 .*$} $netlist]
} -result {0 {{XD37  g0_p5 g1_p4 wl37 VDD VSS wldrv_k1p5}} {{XP1   a3 a4 a5 g1_p0 g1_p1 g1_p2 g1_p3 g1_p4}}}

test layout-rowdec6-schematic-array {the array places the decoder and one row per word line} -body {
    lassign [type_row {} {rowdec6_array DESIGN OUT} rowdec6.tcl] status message netlist
    list $status [llength [regexp -all -line -inline {^XR[0-9]+ } $netlist]] \
        [regexp -line -inline {^XR63 BL0 .*$} $netlist]
} -result {0 64 {{XR63 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3}}}

test layout-rowdec6-schematic-rows {a kit that draws fewer rows than the design decodes is refused} -body {
    lrange [type_row {array_rows 32} {rowdec6 DESIGN OUT} rowdec6.tcl] 0 1
} -result {1 {hullpath: the kit draws 32 rows, but the design decodes 64}}

test layout-rowdec6-schematic-short-group {a group of two bits is refused} -body {
    set design [file join $root tests cases design shape_5_1.tcl]
    lrange [type_row {} [list rowdec6 $design OUT] rowdec6.tcl] 0 1
} -result {1 {hullpath: group 1 has 2 bits; the drawn predecoder takes three}}

test layout-rowdec6-schematic-usage {an unknown block stops with the usage} -body {
    lrange [type_row {} {rowdec5 DESIGN OUT} rowdec6.tcl] 0 1
} -result {2 {usage: tclsh cells/sky130/rowdec6.tcl rowdec6|rowdec6_array DESIGN OUT}}

# ---------------------------------------------------------------- word-line drivers

source [file join $root layout sky130 array.tcl]
set plan [::draw::array::plan]

# Rule values are written here apart from the drawing code. A driver's
# nwell ends one nwell space (1.27 um) before the row's. Each input stub
# keeps half the metal2 space of 0.14 um from the top and bottom edges,
# so that the stubs of a cell and its mirror stay apart.
set well_space 1.27
set stub_space 0.07

# stage cells from the NAND2 to the word-line stage
set drivers {
    k0      {nand2 inv1_wl}
    k1      {nand2 inv1 inv1 inv4_wl}
    k1p5    {nand2 inv1 inv4 inv16_wl}
    k2      {nand2 inv1 inv1 inv4 inv16 inv64_wl}
}

# A hand-written cell in the temporary folder, from its layer sections.
proc case_mag {name body} {
    set path [file join $::layout_folder $name.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1700000000\n$body\n<< end >>"
    close $channel
    return $path
}

# Distances to the grid, so that sums of widths compare exactly.
proc steps {um} {
    expr {round($um * 200.0)}
}

# Subcells of a cell from left to right.
proc stage_cells {path} {
    set placed [lsort -real -index {2 0} [::hullpath::mag::instances $path]]
    if {![llength $placed]} {
        error "no subcells in $path"
    }
    lmap instance $placed {lindex $instance 0}
}

# Right edge of the cell less the right end of the layer's flattened
# rects that overlap the band from low to high in y.
proc edge_gap {path layer low high} {
    set layers [::hullpath::mag::flat $path]
    set end ""
    if {[dict exists $layers $layer]} {
        foreach box [dict get $layers $layer] {
            lassign $box - y1 x2 y2
            if {$y2 > $low && $y1 < $high && ($end eq "" || $x2 > $end)} {
                set end $x2
            }
        }
    }
    if {$end eq ""} {
        error "no $layer between y = $low and $high um in $path"
    }
    expr {[lindex [::hullpath::mag::bbox $path] 2] - $end}
}

# Whether the layer in the band ends at least space before the right edge.
proc ends_before {path layer low high space} {
    expr {[steps [edge_gap $path $layer $low $high]] >= [steps $space]}
}

# Bands in y, merged where they touch, of the layer's flattened rects
# that reach the cell's right edge.
proc edge_spans {path layer} {
    set layers [::hullpath::mag::flat $path]
    if {![dict exists $layers $layer]} {
        error "no $layer in $path"
    }
    set right [steps [lindex [::hullpath::mag::bbox $path] 2]]
    set bands {}
    foreach box [dict get $layers $layer] {
        lassign $box - y1 x2 y2
        if {[steps $x2] == $right} {
            lappend bands [list [steps $y1] [steps $y2]]
        }
    }
    set spans {}
    foreach band [lsort -integer -index 0 $bands] {
        lassign $band y1 y2
        if {[llength $spans] && $y1 <= [lindex $spans end 1]} {
            lset spans end 1 [expr {max($y2, [lindex $spans end 1])}]
        } else {
            lappend spans [list $y1 $y2]
        }
    }
    lmap span $spans {lmap value $span {format %.3f [expr {$value / 200.0}]}}
}

# Whether two boxes overlap or touch.
proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Least distance from the metal2 under a port label, with all metal2 and
# vias joined to it, to the cell's bottom and top edges.
proc stub_clearance {path name} {
    set layers [::hullpath::mag::flat $path]
    set metal  {}
    foreach layer {metal2 via1 via2} {
        if {[dict exists $layers $layer]} {
            lappend metal {*}[dict get $layers $layer]
        }
    }

    # pieces reached from the label, one ring at a time
    set front [::hullpath::mag::labels $path $name]
    set stub  {}
    while {[llength $front]} {
        set reached {}
        set rest    {}
        foreach box $metal {
            set near 0
            foreach piece $front {
                if {[touches $box $piece]} {
                    set near 1
                    break
                }
            }
            if {$near} {
                lappend reached $box
            } else {
                lappend rest $box
            }
        }
        lappend stub {*}$reached
        set metal $rest
        set front $reached
    }
    if {![llength $stub]} {
        error "$name in $path is not on metal2"
    }

    lassign [::hullpath::mag::bbox $path] - bottom - top
    set low  [tcl::mathfunc::min {*}[lmap box $stub {lindex $box 1}]]
    set high [tcl::mathfunc::max {*}[lmap box $stub {lindex $box 3}]]
    format %.3f [expr {min($low - $bottom, $top - $high)}]
}

test layout-wldrv-measure-stages {subcells come in x order, whatever the file order} -body {
    lmap order {{right 400 left 0} {left 0 right 400}} {
        set uses {}
        foreach {cell x} $order {
            append uses "use $cell  $cell\ntimestamp 1700000000\ntransform 1 0 $x 0 1 0\nbox 0 0 400 544\n"
        }
        stage_cells [case_mag stages "<< metal1 >>\nrect 0 0 800 48\n$uses"]
    }
} -result {{left right} {left right}}

test layout-wldrv-measure-stages-none {a cell without subcells fails} -body {
    stage_cells [case_mag flat "<< metal1 >>\nrect 0 0 800 48"]
} -returnCodes error -match glob -result {no subcells in *flat.mag}

test layout-wldrv-measure-gap-inside {a well 1.275 um short of the edge passes} -body {
    ends_before [case_mag gap "<< nwell >>\nrect 0 272 1745 544\n<< metal1 >>\nrect 0 0 2000 48"] \
        nwell 0 2.72 $well_space
} -result 1

test layout-wldrv-measure-gap-limit {a well exactly 1.27 um short of the edge passes} -body {
    ends_before [case_mag gap "<< nwell >>\nrect 0 272 1746 544\n<< metal1 >>\nrect 0 0 2000 48"] \
        nwell 0 2.72 $well_space
} -result 1

test layout-wldrv-measure-gap-past {a well 1.265 um short of the edge fails} -body {
    ends_before [case_mag gap "<< nwell >>\nrect 0 272 1747 544\n<< metal1 >>\nrect 0 0 2000 48"] \
        nwell 0 2.72 $well_space
} -result 0

test layout-wldrv-measure-gap-order {the rightmost of two wells counts in either file order} -body {
    list [format %.3f [edge_gap [case_mag gap "<< nwell >>\nrect 0 272 1747 544\nrect 0 300 1000 544\n<< metal1 >>\nrect 0 0 2000 48"] nwell 0 2.72]] \
        [format %.3f [edge_gap [case_mag gap "<< nwell >>\nrect 0 300 1000 544\nrect 0 272 1747 544\n<< metal1 >>\nrect 0 0 2000 48"] nwell 0 2.72]]
} -result {1.265 1.265}

test layout-wldrv-measure-gap-band {metal outside the band does not count} -body {
    format %.3f [edge_gap [case_mag gap "<< metal1 >>\nrect 0 0 2000 48\nrect 0 496 1000 544"] metal1 2.48 2.72]
} -result 5.000

test layout-wldrv-measure-gap-missing {a cell without the layer fails} -body {
    edge_gap [case_mag gap "<< metal1 >>\nrect 0 0 2000 48"] nwell 0 2.72
} -returnCodes error -match glob -result {no nwell between y = 0 and 2.72 um in *gap.mag}

test layout-wldrv-measure-gap-garbled {a garbled cell fails} -body {
    edge_gap [case_mag gap "<< nwell >>\nrect 0 272 17x5 544"] nwell 0 2.72
} -returnCodes error -match glob -result {hullpath: *gap.mag line 6: '17x5' is not a plain decimal integer}

test layout-wldrv-measure-spans {touching rects at the edge merge, a rect one step short does not count} -body {
    edge_spans [case_mag spans "<< metal1 >>\nrect 0 0 2000 48\nrect 1500 195 2000 210\nrect 1000 210 2000 241\nrect 1000 300 1999 340"] metal1
} -result {{0.000 0.240} {0.975 1.205}}

test layout-wldrv-measure-spans-order {the merge does not depend on the file order} -body {
    edge_spans [case_mag spans "<< metal1 >>\nrect 1000 210 2000 241\nrect 1500 195 2000 210\nrect 0 0 2000 48"] metal1
} -result {{0.000 0.240} {0.975 1.205}}

test layout-wldrv-measure-spans-missing {a cell without the layer fails} -body {
    edge_spans [case_mag spans "<< nwell >>\nrect 0 272 2000 544"] metal1
} -returnCodes error -match glob -result {no metal1 in *spans.mag}

test layout-wldrv-measure-spans-garbled {a garbled cell fails} -body {
    edge_spans [case_mag spans "<< metal1 >>\nrect 0 0 2000 4.8"] metal1
} -returnCodes error -match glob -result {hullpath: *spans.mag line 6: '4.8' is not a plain decimal integer}

# A stub cut by its via1, labelled on its lower piece, 0.07 um (14 steps)
# or 0.065 um (13 steps) from the bottom edge of a cell 2.72 um high.
proc stub_case {bottom} {
    case_mag stub "<< metal1 >>\nrect 0 0 800 48\nrect 0 496 800 544\n<< metal2 >>\nrect 100 $bottom 152 200\nrect 100 252 152 400\n<< via1 >>\nrect 100 200 152 252\n<< labels >>\nrlabel metal2 100 $bottom 152 200 0 A\nport 1 nsew signal bidirectional"
}

test layout-wldrv-measure-stub-inside {a stub half a metal2 space from the edge passes} -body {
    expr {[stub_clearance [stub_case 14] A] >= $stub_space}
} -result 1

test layout-wldrv-measure-stub-past {a stub 5 nm nearer the edge fails} -body {
    expr {[stub_clearance [stub_case 13] A] >= $stub_space}
} -result 0

test layout-wldrv-measure-stub-joined {the piece past the via counts towards the top edge} -body {
    stub_clearance [case_mag stub "<< metal2 >>\nrect 100 100 152 200\nrect 100 252 152 540\n<< via1 >>\nrect 100 200 152 252\n<< metal1 >>\nrect 0 0 800 48\nrect 0 496 800 544\n<< labels >>\nrlabel metal2 100 100 152 200 0 A"] A
} -result 0.020

test layout-wldrv-measure-stub-metal1 {a port label on metal1 fails} -body {
    stub_clearance [case_mag stub "<< metal1 >>\nrect 0 0 800 544\n<< labels >>\nrlabel metal1 100 100 152 200 0 A"] A
} -returnCodes error -match glob -result {A in *stub.mag is not on metal2}

test layout-wldrv-measure-stub-unlabelled {a missing port label fails} -body {
    stub_clearance [stub_case 14] B
} -returnCodes error -match glob -result {*stub.mag has no label B}

test layout-wldrv-measure-stub-garbled {a garbled cell fails} -body {
    stub_clearance [case_mag stub "<< metal2 >>\nrect 100 1O0 152 200\n<< labels >>\nrlabel metal2 100 100 152 200 0 A"] A
} -returnCodes error -match glob -result {hullpath: *stub.mag line 6: '1O0' is not a plain decimal integer}

foreach {name stages} $drivers {
    set path [file join $built wldrv_$name.mag]

    test layout-wldrv-$name-stages "wldrv_$name holds its stage cells from left to right" -body {
        stage_cells $path
    } -result $stages

    test layout-wldrv-$name-lengths "only the last stage of wldrv_$name has the word-line pmos" -body {
        lmap cell [stage_cells $path] {
            lindex [channels [file join $built $cell.mag] pmos] 0
        }
    } -result [list {*}[lrepeat [expr {[llength $stages] - 1}] \
            [format %.3f [dict get $kit pmos_length_other_um]]] \
        [format %.3f [dict get $kit pmos_length_wordline_um]]]

    test layout-wldrv-$name-width "wldrv_$name is its gates and one nwell space wide" -body {
        set gates 0
        foreach cell [stage_cells $path] {
            lassign [::hullpath::mag::bbox [file join $built $cell.mag]] x1 - x2
            incr gates [expr {[steps $x2] - [steps $x1]}]
        }
        lassign [::hullpath::mag::bbox $path] x1 - x2
        expr {[steps $x2] - [steps $x1] - $gates}
    } -result [steps $well_space]

    test layout-wldrv-$name-well "the nwell and VDD of wldrv_$name end one nwell space before the edge" -body {
        set height [dict get $plan height]
        list [ends_before $path nwell 0 $height $well_space] \
            [ends_before $path metal1 [expr {$height - $::draw::array::rail}] $height $well_space]
    } -result {1 1}

    test layout-wldrv-$name-edge "VSS and the word line of wldrv_$name reach the edge" -body {
        edge_spans $path metal1
    } -result [list [list 0.000 [format %.3f $::draw::array::rail]] \
        [lmap key {strap_low strap_high} {format %.3f [dict get $plan $key]}]]

    test layout-wldrv-$name-stubs "the inputs of wldrv_$name are metal2 stubs clear of both edges" -body {
        lmap port {A B} {expr {[stub_clearance $path $port] >= $stub_space}}
    } -result {1 1}
}

# ---------------------------------------------------------------- driver names

test layout-wldrv-unknown {the driver script refuses a chain value it has no rule for} -body {
    set code [catch {draw_with wldrv {} {WLDRV k3}}]
    set log [file join $::layout_folder redraw magic.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    list $code [string match {*'k3' names no chain value*} $text] \
        [llength [glob -nocomplain -directory [file join $::layout_folder redraw] -tails \
            build/sky130/mag/*.mag]]
} -result {1 1 0}

test layout-wldrv-garbled {the driver script refuses a value written with a point} -body {
    set code [catch {draw_with wldrv {} {WLDRV k1.5}}]
    set channel [open [file join $::layout_folder redraw magic.log] r]
    set text [read $channel]
    close $channel
    list $code [string match {*'k1.5' names no chain value*} $text]
} -result {1 1}

test layout-wldrv-unnamed {the driver script stops when WLDRV is not set} -setup {
    unset -nocomplain ::env(WLDRV)
} -body {
    set code [catch {draw_with wldrv {}}]
    set channel [open [file join $::layout_folder redraw magic.log] r]
    set text [read $channel]
    close $channel
    list $code [string match {*WLDRV is not set*} $text]
} -result {1 1}

test layout-wldrv-schematic-unknown {the schematic script refuses an unknown driver name} -body {
    set out [file join $::layout_folder wldrv_k3.spice]
    list [catch {exec tclsh [file join $root cells sky130 wldrv.tcl] k3 $out} message] \
        [string match {*'k3' names no chain value*} $message] [file exists $out]
} -result {1 1 0}

# ---------------------------------------------------------------- driver row

package require hullpath::design
set picked wldrv_[::hullpath::logic::chain_name \
    [dict get [::hullpath::design::load [file join $root designs rowdec6_sky130.tcl]] k]]

test layout-driver-row-pick {the tile holds the picked driver beside row32 in three rows} -body {
    set path  [file join $built driver_row.mag]
    set width [lindex [::hullpath::mag::bbox [file join $built $picked.mag]] 2]
    set order [lsort -real -index {2 1} [lsort -real -index {2 0} [::hullpath::mag::instances $path]]]
    lmap instance $order {
        lassign $instance cell name box
        lassign $box x1 y1
        list $cell [format %.3f [expr {$x1 - ($cell eq "row32" ? $width : 0)}]] [format %.2f $y1]
    }
} -result [list [list $picked 0.000 0.00] {row32 0.000 0.00} [list $picked 0.000 2.72] \
    {row32 0.000 2.72} [list $picked 0.000 5.44] {row32 0.000 5.44}]

test layout-driver-row-schematic {the tile's schematic names the picked driver} -body {
    set channel [open [file join $root cells sky130 driver_row.spice] r]
    set text [read $channel]
    close $channel
    list [regexp -all -line "^XD\[0-2\] A\[0-2\] B\[0-2\] WL\[0-2\] VDD VSS $picked\$" $text] \
        [regexp -line "^\\.include $picked\\.spice\$" $text]
} -result {3 1}

# ---------------------------------------------------------------- predecoder

# Gate cells of each row of the predecoder, left to right: the lead of the
# row, then the line's NAND2 and its chain.
set predecoder_lines {
    n0      {nand2 inv1}
    n1      {nand2 inv1 inv1 inv4}
    n1p5    {nand2 inv1 inv4 inv16}
    n2      {nand2 inv1 inv1 inv4 inv16 inv64}
}
set predecoder_leads {{nand2 inv1} inv1 {nand2 inv1} inv1 {nand2 inv1} inv1 {nand2 inv1} {}}

# Subcells of each row from left to right, rows from the bottom.
proc row_cells {path height} {
    set rows {}
    foreach instance [lsort -real -index {2 0} [::hullpath::mag::instances $path]] {
        lassign $instance cell - box
        dict lappend rows [expr {int(floor([lindex $box 1] / $height + 0.5))}] $cell
    }
    lmap row [lsort -integer [dict keys $rows]] {dict get $rows $row}
}

# Whether the layers' own rects of a cell cover the vertical centre line
# of the box without a gap. Magic splits a track into several rects where
# something widens it, and a via2 takes the place of the metal3 over it.
proc covered {path layers box} {
    lassign [lmap value $box {steps $value}] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set spans {}
    foreach rect [concat {*}[lmap layer $layers {::hullpath::mag::rects $path $layer}]] {
        lassign [lmap value $rect {steps $value}] r1 s1 r2 s2
        if {$r1 <= $centre && $r2 >= $centre && $s2 > $y1 && $s1 < $y2} {
            lappend spans [list $s1 $s2]
        }
    }
    set reach $y1
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span s1 s2
        if {$s1 > $reach} {
            break
        }
        set reach [expr {max($reach, $s2)}]
    }
    expr {$reach >= $y2}
}

# Label boxes of the names, each as its x centre and width, with whether
# it runs from the bottom edge to the top edge on metal3.
proc full_tracks {path names} {
    lassign [::hullpath::mag::bbox $path] - bottom - top
    lmap name $names {
        lassign [lindex [::hullpath::mag::labels $path $name] 0] x1 y1 x2 y2
        list [format %.3f [expr {($x1 + $x2) / 2.0}]] [format %.3f [expr {$x2 - $x1}]] \
            [expr {[steps $y1] == [steps $bottom] && [steps $y2] == [steps $top]
                && [covered $path {metal3 via2} [list $x1 $y1 $x2 $y2]]}]
    }
}

test layout-predec-measure-covered {pieces that meet cover the box in either file order} -body {
    list [covered [case_mag covered_up "<< metal3 >>\nrect 0 0 60 100\nrect -10 100 70 166\nrect 0 166 60 400"] metal3 {0 0 0.3 2.0}] \
        [covered [case_mag covered_down "<< metal3 >>\nrect 0 166 60 400\nrect -10 100 70 166\nrect 0 0 60 100"] metal3 {0 0 0.3 2.0}]
} -result {1 1}

test layout-predec-measure-gap {a gap of one grid step is not covered} -body {
    covered [case_mag covered_gap "<< metal3 >>\nrect 0 0 60 100\nrect 0 101 60 400"] metal3 {0 0 0.3 2.0}
} -result 0

test layout-predec-measure-beside {a piece that ends one step short of the centre line does not cover it} -body {
    covered [case_mag covered_beside "<< metal3 >>\nrect 0 0 60 100\nrect 31 100 60 400"] metal3 {0 0 0.3 2.0}
} -result 0

test layout-predec-measure-via {a via2 fills the gap between two pieces} -body {
    covered [case_mag covered_via "<< via2 >>\nrect 2 100 58 156\n<< metal3 >>\nrect 0 0 60 100\nrect 0 156 60 400"] {metal3 via2} {0.01 0 0.29 2.0}
} -result 1

test layout-predec-measure-missing {a cell without the layer covers nothing} -body {
    covered [case_mag covered_none "<< metal2 >>\nrect 0 0 60 400"] metal3 {0 0 0.3 2.0}
} -result 0

test layout-predec-measure-garbled {a garbled cell fails} -body {
    covered [case_mag covered_garbled "<< metal3 >>\nrect 0 0 60"] metal3 {0 0 0.3 2.0}
} -returnCodes error -match glob -result {hullpath: *covered_garbled.mag line 6: *}

# Left and right ends of the subcells.
proc gate_span {path} {
    set left  Inf
    set right -Inf
    foreach instance [::hullpath::mag::instances $path] {
        lassign [lindex $instance 2] x1 - x2
        set left  [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    list $left $right
}

set pitch [expr {[dict get $kit predecode_width_um] + [dict get $kit predecode_space_um]}]

foreach {name line} $predecoder_lines {
    set path [file join $built predec3to8_$name.mag]

    test layout-predec-$name-rows "predec3to8_$name holds its gates row by row" -body {
        row_cells $path [dict get $kit bitcell_height_um]
    } -result [lmap lead $predecoder_leads {list {*}$lead {*}$line}]

    test layout-predec-$name-outputs "the outputs of predec3to8_$name leave at the predecode pitch on the right" -body {
        set tracks [full_tracks $path {P0 P1 P2 P3 P4 P5 P6 P7}]
        lassign [gate_span $path] - right
        set steps {}
        foreach one [lrange $tracks 0 end-1] other [lrange $tracks 1 end] {
            lappend steps [expr {[steps [lindex $other 0]] - [steps [lindex $one 0]]}]
        }
        list [lsort -unique [lmap track $tracks {lrange $track 1 2}]] [lsort -unique $steps] \
            [expr {[lindex $tracks 0 0] > $right}]
    } -result [list [list [list [format %.3f [dict get $kit predecode_width_um]] 1]] \
        [steps $pitch] 1]

    test layout-predec-$name-inputs "the address pins and supplies of predec3to8_$name run on the left" -body {
        set tracks [full_tracks $path {A0 A1 A2 VDD VSS}]
        lassign [gate_span $path] left
        list [lsort -unique [lmap track $tracks {lindex $track 2}]] \
            [lsort -unique [lmap track $tracks {expr {[lindex $track 0] < $left}}]]
    } -result {1 1}
}

test layout-predec-unnamed {the predecoder script stops when PREDEC is not set} -setup {
    unset -nocomplain ::env(PREDEC)
} -body {
    set code [catch {draw_with predec {}}]
    set channel [open [file join $::layout_folder redraw magic.log] r]
    set text [read $channel]
    close $channel
    list $code [string match {*PREDEC is not set*} $text]
} -result {1 1}

test layout-predec-unknown {the predecoder script refuses a chain it has no rule for} -body {
    set result {}
    foreach value {n3 n1.5 k1} {
        set code [catch {draw_with predec {} [list PREDEC $value]}]
        set channel [open [file join $::layout_folder redraw magic.log] r]
        set text [read $channel]
        close $channel
        lappend result $code [string match "*'$value' names no n chain*" $text]
    }
    return $result
} -result {1 1 1 1 1 1}

test layout-predec-layer {the predecoder refuses predecode wires on a layer without via2} -body {
    set code [catch {draw_with predec {predecode_layer metal2} {PREDEC n1}}]
    set channel [open [file join $::layout_folder redraw magic.log] r]
    set text [read $channel]
    close $channel
    list $code [string match {*tracks take via2 to metal3, not metal2*} $text]
} -result {1 1}

test layout-predec-schematic-unknown {the schematic script refuses an unknown predecoder name} -body {
    set out [file join $::layout_folder predec3to8_n3.spice]
    list [catch {exec tclsh [file join $root cells sky130 predec.tcl] n3 $out} message] \
        [string match {*'n3' names no n chain*} $message] [file exists $out]
} -result {1 1 0}

test layout-predec-schematic-lines {the schematic joins each line's NAND2 to its upper AND and bit 0} -body {
    set channel [open [file join $root cells sky130 predec3to8_n1.spice] r]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^XOUT_NAND[0-7]\s+\S+ \S+} $text
} -result {{XOUT_NAND0    U0 NB0} {XOUT_NAND1    U0 A0} {XOUT_NAND2    U1 NB0} {XOUT_NAND3    U1 A0} {XOUT_NAND4    U2 NB0} {XOUT_NAND5    U2 A0} {XOUT_NAND6    U3 NB0} {XOUT_NAND7    U3 A0}}

file delete -force $layout_folder
