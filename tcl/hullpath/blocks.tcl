# ============================================================================
# blocks.tcl  driver column and array rows measured
# ============================================================================

package require Tcl 8.6
package require hullpath::mag

namespace eval ::hullpath::blocks {}

# ---------------------------------------------------------------- helpers

# Lengths in 5 nm grid steps, so that edges compare exactly.
proc ::hullpath::blocks::steps {um} {
    expr {round($um * 200.0)}
}

proc ::hullpath::blocks::um {steps} {
    format %.3f [expr {$steps / 200.0}]
}

# The one box of a label of a parsed cell.
proc ::hullpath::blocks::label_box {path cell name} {
    set labels [dict get $cell labels]
    if {![dict exists $labels $name]} {
        error "hullpath: $path has no label $name"
    }
    set boxes [dict get $labels $name]
    if {[llength $boxes] != 1} {
        error "hullpath: $path has [llength $boxes] labels $name, one needed"
    }
    lindex $boxes 0
}

# Whether a transform is the plain one or the mirror in y, with no turn.
proc ::hullpath::blocks::orientation {transform} {
    lassign $transform a b - d e
    if {$a == 1 && $b == 0 && $d == 0 && $e == 1} {
        return plain
    }
    if {$a == 1 && $b == 0 && $d == 0 && $e == -1} {
        return mirrored
    }
    return turned
}

# ---------------------------------------------------------------- driver column

# The driver instances of a decoder, from the lowest up, must number the
# kit's array_rows and stand at one x, each one bitcell height tall on
# top of the one below, every odd one mirrored in y. Returns the count,
# the column's left edge and its bottom and top in um.
proc ::hullpath::blocks::check_column {kit path driver} {
    set rows   [dict get $kit array_rows]
    set height [steps [dict get $kit bitcell_height_um]]
    set found  {}
    foreach instance [dict get [::hullpath::mag::parse $path] instances] {
        if {[dict get $instance cell] eq $driver} {
            lappend found $instance
        }
    }
    if {![llength $found]} {
        error "hullpath: $path holds no instance of $driver"
    }
    if {[llength $found] != $rows} {
        error "hullpath: $path holds [llength $found] instances of $driver, the kit's array_rows is $rows"
    }

    # from the lowest up
    set column {}
    foreach instance $found {
        lappend column [list [lmap value [dict get $instance box] {steps $value}] \
            [dict get $instance name] [dict get $instance transform]]
    }
    set column [lsort -integer -index {0 1} $column]

    lassign [lindex $column 0 0] left bottom
    set top $bottom
    set row 0
    foreach entry $column {
        lassign $entry box name transform
        lassign $box x1 y1 - y2
        if {$y2 - $y1 != $height} {
            error "hullpath: $path: $name is [um [expr {$y2 - $y1}]] um tall, one bitcell is [um $height] um"
        }
        if {$x1 != $left} {
            error "hullpath: $path: $name stands at x = [um $x1] um, the lowest driver at [um $left] um"
        }
        if {$y1 > $top} {
            error "hullpath: $path: $name leaves a [um [expr {$y1 - $top}]] um gap to the driver below"
        }
        if {$y1 < $top} {
            error "hullpath: $path: $name overlaps the driver below by [um [expr {$top - $y1}]] um"
        }
        set want [expr {$row % 2 ? "mirrored" : "plain"}]
        if {[orientation $transform] ne $want} {
            error "hullpath: $path: $name in row $row from the bottom is [orientation $transform], not $want"
        }
        set top $y2
        incr row
    }
    dict create count $rows left [um $left] bottom [um $bottom] top [um $top]
}

# ---------------------------------------------------------------- word lines

# In an array, the top cell's label wl<i> and the decoder's wl<i>, moved
# by the instance decoder's transform, must cover the y range of the WL
# label of the instance row<i>, moved by its transform, for each of the
# kit's array_rows rows. Each row's left edge must meet the right edge of
# the decoder's wl<i> box. Subcells are read from the array's folder.
# Returns the row count and the x of the row edges in um.
proc ::hullpath::blocks::check_wordlines {kit path} {
    set rows      [dict get $kit array_rows]
    set folder    [file dirname $path]
    set array     [::hullpath::mag::parse $path]
    set instances [dict create]
    foreach instance [dict get $array instances] {
        dict set instances [dict get $instance name] $instance
    }
    if {![dict exists $instances decoder]} {
        error "hullpath: $path has no instance decoder"
    }
    set decoder      [dict get $instances decoder]
    set decoder_path [file join $folder [dict get $decoder cell].mag]
    set decoder_cell [::hullpath::mag::parse $decoder_path]

    set cells [dict create]
    set edges {}
    for {set row 0} {$row < $rows} {incr row} {
        if {![dict exists $instances row$row]} {
            error "hullpath: $path has no instance row$row"
        }

        # the row's word line
        set instance [dict get $instances row$row]
        set row_path [file join $folder [dict get $instance cell].mag]
        if {![dict exists $cells $row_path]} {
            dict set cells $row_path [::hullpath::mag::parse $row_path]
        }
        set wordline [::hullpath::mag::place [dict get $instance transform] \
            [label_box $row_path [dict get $cells $row_path] WL]]
        lassign [lmap value $wordline {steps $value}] - low - high

        # the array's pin and the decoder's
        set pin [lmap value [label_box $path $array wl$row] {steps $value}]
        set end [lmap value [::hullpath::mag::place [dict get $decoder transform] \
            [label_box $decoder_path $decoder_cell wl$row]] {steps $value}]
        foreach box [list $pin $end] owner [list $path "decoder ($decoder_path)"] {
            lassign $box - y1 - y2
            if {$y1 != $low || $y2 != $high} {
                error "hullpath: $path: wl$row of $owner covers y = [um $y1] to [um $y2] um,\
                    the WL of row$row y = [um $low] to [um $high] um"
            }
        }

        # row edge against the decoder's pin
        set left  [steps [lindex [dict get $instance box] 0]]
        set right [lindex $end 2]
        if {$left != $right} {
            error "hullpath: $path: row$row starts at x = [um $left] um,\
                the decoder's wl$row box ends at x = [um $right] um"
        }
        lappend edges [um $left]
    }
    dict create rows $rows edges [lsort -unique $edges]
}

# ---------------------------------------------------------------- array size

# An array must hold the kit's array_rows instances of its row cell, and
# each row cell array_cells_per_line instances of the bitcell. Returns the
# two counts.
proc ::hullpath::blocks::check_array {kit path row bitcell} {
    set rows   [dict get $kit array_rows]
    set cells  [dict get $kit array_cells_per_line]
    set placed [lsearch -all -inline -exact -index 0 [::hullpath::mag::instances $path] $row]
    if {[llength $placed] != $rows} {
        error "hullpath: $path holds [llength $placed] instances of $row, the kit's array_rows is $rows"
    }

    set row_path [file join [file dirname $path] $row.mag]
    set bits     [lsearch -all -inline -exact -index 0 [::hullpath::mag::instances $row_path] $bitcell]
    if {[llength $bits] != $cells} {
        error "hullpath: $row_path holds [llength $bits] instances of $bitcell,\
            the kit's array_cells_per_line is $cells"
    }
    dict create rows $rows cells $cells
}

package provide hullpath::blocks 0.1
