# ============================================================================
# lib.tcl  drawing procedures shared by the SKY130 leaf cells
# ============================================================================

namespace eval ::draw {
    variable root   [file normalize [file join [file dirname [info script]] .. ..]]
    variable output [file join $root build sky130 mag]
}

source [file join $::draw::root tcl hullpath kit.tcl]
set ::draw::kit [::hullpath::kit::load sky130]

# ---------------------------------------------------------------- units

# Magic's internal grid here is 5 nm, so every coordinate is rounded to it.
proc ::draw::grid {um} {
    expr {round($um * 200.0)}
}

proc ::draw::on_grid {um} {
    expr {[grid $um] / 200.0}
}

proc ::draw::kit {key} {
    dict get $::draw::kit $key
}

# ---------------------------------------------------------------- painting

proc ::draw::rect {layer x1 y1 x2 y2} {
    magic::box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    magic::paint $layer
}

proc ::draw::erase_rect {layer x1 y1 x2 y2} {
    magic::box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    magic::erase $layer
}

# A port label on a metal rectangle, numbered in the order given.
proc ::draw::pin {name layer x1 y1 x2 y2 index {use signal}} {
    magic::box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    magic::label $name c $layer
    magic::port make $index
    magic::port use $use
    magic::port class inout
}

# ---------------------------------------------------------------- cells

proc ::draw::begin {cell} {
    catch {magic::load $cell -silent}
    if {[magic::cellname list self] ne $cell} {
        error "draw: cannot open a new cell $cell"
    }
    magic::snap internal
    magic::box values 0 0 0 0
    magic::select top cell
    magic::erase *
}

proc ::draw::save {cell} {
    variable output
    file mkdir $output
    magic::save [file join $output $cell]
}

# ---------------------------------------------------------------- instances

# One instance at x, y in um, turned as Magic's getcell names it ("" for
# none, v for a mirror in y). The cell comes from the build folder.
# Returns the instance's box in um.
proc ::draw::place {cell name x y turn} {
    set x [grid $x]
    set y [grid $y]
    magic::box values $x $y $x $y
    if {[catch {magic::getcell $cell {*}$turn}] || [magic::box values] eq "$x $y $x $y"} {
        error "draw: cannot place $cell; draw it first"
    }
    magic::identify $name
    lmap value [magic::box values] {expr {$value / 200.0}}
}

# Size and port boxes in um of a drawn cell, read from its labels. Must
# run before the cell that places it is begun, since it loads the cell.
proc ::draw::ports {cell names} {
    variable output
    magic::addpath $output
    if {[catch {magic::load $cell -silent}] || [magic::cellname list self] ne $cell} {
        error "draw: cannot open $cell; draw it first"
    }
    magic::select top cell
    lassign [magic::box values] x1 y1 x2 y2
    set result [dict create size [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]]

    # findlabel leaves the box alone when the label is missing
    foreach name $names {
        magic::box values -1 -1 -1 -1
        magic::findlabel $name
        set box [magic::box values]
        if {$box eq "-1 -1 -1 -1"} {
            error "draw: $cell has no label $name"
        }
        dict set result $name [lmap value $box {expr {$value / 200.0}}]
    }

    # Magic loads no new cell while the old one is selected.
    magic::select clear
    return $result
}

# ---------------------------------------------------------------- checks

# DRC in the full rule set; the count goes to stdout for the build log.
proc ::draw::finish {cell} {
    magic::select top cell
    magic::drc style drc(full)
    magic::drc check
    magic::drc catchup
    set count [magic::drc list count total]
    puts "draw: $cell drc errors = $count"
    if {$count > 0} {
        foreach {why boxes} [magic::drc listall why] {
            puts "draw: $cell drc: $why ([llength $boxes] places, first [lindex $boxes 0])"
        }
    }
    save $cell
    return $count
}
