# ============================================================================
# mag.tcl  Magic cell files read without Magic
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::mag {
    # Magic's sky130A and sg13g2 techs both use a lambda of 10 nm.
    variable lambda_um 0.01
}

# ---------------------------------------------------------------- reading

# A .mag file as a dict: layers maps each paint layer to its rects, uses
# lists the placed boxes of subcells and labels maps each label's text to
# its boxes, all {x1 y1 x2 y2} in um. instances lists each subcell as a
# dict of its cell, its instance name, its transform with the offsets in
# um and its placed box.
proc ::hullpath::mag::parse {path} {
    variable lambda_um
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read layout $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "hullpath: $path is not a Magic cell file"
    }

    set scale     ""
    set layer     ""
    set layers    [dict create]
    set labels    [dict create]
    set uses      {}
    set instances {}
    set number    0
    set use       ""
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"

        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set use ""
            continue
        }
        switch -- [lindex $words 0] {
            magscale {
                lassign [numbers $where [lrange $words 1 end] 2] top bottom
                if {$top <= 0 || $bottom <= 0} {
                    error "hullpath: $where has a scale that is not positive"
                }
                set scale [expr {$lambda_um * $top / $bottom}]
            }
            rect {
                if {$layer in {"" labels properties end}} {
                    error "hullpath: $where has a rect outside a paint layer"
                }
                dict lappend layers $layer [numbers $where [lrange $words 1 end] 4]
            }
            rlabel -
            flabel {
                dict lappend labels {*}[label $where $words]
            }
            use {
                if {[llength $words] < 3} {
                    error "hullpath: $where is a use line without its cell and instance names"
                }
                set use [lrange $words 1 2]
            }
            array {
                error "hullpath: $where is an arrayed use, whose copies this reader does not place"
            }
            transform {
                if {$use eq ""} {
                    error "hullpath: $where has a transform outside a use"
                }
                set transform [numbers $where [lrange $words 1 end] 6]
            }
            box {
                if {$use eq "" || ![info exists transform]} {
                    error "hullpath: $where has a box outside a use"
                }
                set box [place $transform [numbers $where [lrange $words 1 end] 4]]
                lappend uses $box
                lappend instances [list {*}$use $transform $box]
                unset transform
                set use ""
            }
        }
    }
    if {$scale eq ""} {
        error "hullpath: $path has no magscale line"
    }

    set instances [lmap entry $instances {
        lassign $entry cell name transform box
        lassign $transform a b c d e f
        dict create cell $cell name $name \
            transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]] \
            box [scale $box $scale]
    }]
    dict create layers [scaled $layers $scale] uses [lmap box $uses {scale $box $scale}] \
        labels [scaled $labels $scale] instances $instances
}

# Every box list of a dict scaled by one factor.
proc ::hullpath::mag::scaled {boxes factor} {
    dict map {name list} $boxes {
        lmap box $list {scale $box $factor}
    }
}

# One label line as its text and box. Magic writes "rlabel layer [s] x1
# y1 x2 y2 position text" and "flabel layer [s] x1 y1 x2 y2 position font
# size rotation dx dy text".
proc ::hullpath::mag::label {where words} {
    set fields [lrange $words 2 end]
    if {[lindex $fields 0] eq "s"} {
        set fields [lrange $fields 1 end]
    }
    set count [expr {[lindex $words 0] eq "rlabel" ? 5 : 10}]
    if {[llength $fields] != $count + 1} {
        error "hullpath: $where is a label line of [llength $words] words, which this reader does not know"
    }
    list [lindex $fields end] [numbers $where $fields 4]
}

proc ::hullpath::mag::scale {box factor} {
    lmap value $box {expr {$value * $factor}}
}

proc ::hullpath::mag::numbers {where words count} {
    if {[llength $words] < $count} {
        error "hullpath: $where has [llength $words] numbers, $count needed"
    }
    set values [lrange $words 0 [expr {$count - 1}]]
    foreach value $values {
        if {![string is entier -strict $value]} {
            error "hullpath: $where has '$value' where an integer belongs"
        }
    }
    return $values
}

# A subcell's box moved by its transform a b c d e f, where
# x' = a x + b y + c and y' = d x + e y + f.
proc ::hullpath::mag::place {transform box} {
    lassign $transform a b c d e f
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# ---------------------------------------------------------------- queries

# Bounding box {x1 y1 x2 y2} in um of the paint and the subcells.
proc ::hullpath::mag::bbox {path} {
    set cell  [parse $path]
    set boxes [dict get $cell uses]
    dict for {layer rects} [dict get $cell layers] {
        # checkpaint is Magic's DRC halo around subcells, not paint
        if {$layer ne "checkpaint" && ![string match error_* $layer]} {
            lappend boxes {*}$rects
        }
    }
    if {![llength $boxes]} {
        error "hullpath: $path holds no paint"
    }

    lassign [lindex $boxes 0] left bottom right top
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set left   [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right  [expr {max($right, $x2)}]
        set top    [expr {max($top, $y2)}]
    }
    list $left $bottom $right $top
}

# Rectangles {x1 y1 x2 y2} in um of one paint layer, in file order.
proc ::hullpath::mag::rects {path layer} {
    set layers [dict get [parse $path] layers]
    if {![dict exists $layers $layer]} {
        return {}
    }
    dict get $layers $layer
}

# Label boxes {x1 y1 x2 y2} in um of one text, in file order.
proc ::hullpath::mag::labels {path name} {
    set labels [dict get [parse $path] labels]
    if {![dict exists $labels $name]} {
        error "hullpath: $path has no label $name"
    }
    dict get $labels $name
}

# Subcells as {cell name box} in um, in file order.
proc ::hullpath::mag::instances {path} {
    lmap instance [dict get [parse $path] instances] {
        list [dict get $instance cell] [dict get $instance name] [dict get $instance box]
    }
}

# Rectangles of every paint layer of a cell and of its subcells at every
# depth, moved into the cell's own um. A subcell is read from the cell's
# folder. Magic's DRC halo and error layers are left out.
proc ::hullpath::mag::flat {path {inside {}}} {
    set name [file rootname [file tail $path]]
    if {$name in $inside} {
        error "hullpath: $path places itself through [join $inside { and }]"
    }
    set cell   [parse $path]
    set result [dict create]
    dict for {layer rects} [dict get $cell layers] {
        if {$layer ne "checkpaint" && ![string match error_* $layer]} {
            dict lappend result $layer {*}$rects
        }
    }
    foreach instance [dict get $cell instances] {
        set child [file join [file dirname $path] [dict get $instance cell].mag]
        set transform [dict get $instance transform]
        dict for {layer rects} [flat $child [list {*}$inside $name]] {
            dict lappend result $layer {*}[lmap box $rects {place $transform $box}]
        }
    }
    return $result
}

# Rectangles in um of one layer of a cell and its subcells.
proc ::hullpath::mag::flat_rects {path layer} {
    set layers [flat $path]
    if {![dict exists $layers $layer]} {
        return {}
    }
    dict get $layers $layer
}

# ---------------------------------------------------------------- checks

# The kit's bitcell pitch against a drawn bitcell, to the 5 nm grid.
proc ::hullpath::mag::check_pitch {kit path} {
    lassign [bbox $path] x1 y1 x2 y2
    set width  [expr {round(($x2 - $x1) * 200.0)}]
    set height [expr {round(($y2 - $y1) * 200.0)}]
    set kit_width  [expr {round([dict get $kit bitcell_width_um] * 200.0)}]
    set kit_height [expr {round([dict get $kit bitcell_height_um] * 200.0)}]
    if {$width != $kit_width || $height != $kit_height} {
        error [format "hullpath: %s is %.3f x %.3f um, the kit says %.3f x %.3f um" \
            $path [expr {$width / 200.0}] [expr {$height / 200.0}] \
            [dict get $kit bitcell_width_um] [dict get $kit bitcell_height_um]]
    }
    list [expr {$width / 200.0}] [expr {$height / 200.0}]
}

package provide hullpath::mag 0.1
