# ============================================================================
# mag.tcl  Magic cell files read without Magic
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::mag {
    # Magic's sky130A and sg13g2 techs both use a lambda of 10 nm.
    variable lambda_um 0.01

    # lines that may follow each line of a use
    variable use_order {
        use        {array timestamp transform}
        timestamp  transform
        transform  box
    }
}

# ---------------------------------------------------------------- reading

# A .mag file as a dict: layers maps each paint layer to its rects, uses
# lists the placed boxes of subcells and labels maps each label's text to
# its boxes, all {x1 y1 x2 y2} in um. instances lists each subcell as a
# dict of its cell, its instance name, its transform with the offsets in
# um and its placed box. A line the reader does not know fails, as does
# a file that stops before its << end >> line. Lines after << end >> are
# not read, since Magic ignores them too.
proc ::hullpath::mag::parse {path} {
    variable lambda_um
    variable use_order
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read layout $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "hullpath: $path line 1: not a Magic cell file, whose first line is magic"
    }

    set scale      ""
    set scale_line 0
    set section    header
    set layers     [dict create]
    set labels     [dict create]
    set uses       {}
    set instances  {}
    set use        ""
    set ended      0
    set number     1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {![llength $words] || [string index $line 0] eq "#"} {
            continue
        }

        # open use
        if {$use ne ""} {
            set step [dict get $use step]
            if {$keyword eq "box" && $step ne "transform"} {
                error "hullpath: $where: box before the transform of the use of line [dict get $use line]"
            }
            if {$keyword ni [dict get $use_order $step]} {
                if {$keyword in {array timestamp transform}} {
                    error "hullpath: $where: $keyword out of the order use, array, timestamp, transform, box"
                }
                error "hullpath: $where: the use of line [dict get $use line] ends before its box"
            }
        }

        # section header
        if {[string match <<* $line]} {
            if {![regexp {^<< ([^\s<>]+) >>$} $line -> name]} {
                error "hullpath: $where: '$line' is not a section header << name >>"
            }
            if {$scale eq ""} {
                error "hullpath: $where: the header ends and has no magscale line"
            }
            if {$name eq "end"} {
                set ended 1
                break
            }
            set section $name
            continue
        }

        switch -- $keyword {
            tech {
                if {$section ne "header"} {
                    error "hullpath: $where: tech after the header"
                }
            }
            magscale {
                if {$scale ne ""} {
                    error "hullpath: $where: a second magscale line, after the one of line $scale_line"
                }
                lassign [numbers $where $keyword [lrange $words 1 end] 2] top bottom
                if {$top <= 0 || $bottom <= 0} {
                    error "hullpath: $where: a scale that is not positive"
                }
                set scale      [expr {$lambda_um * $top / $bottom}]
                set scale_line $number
            }
            timestamp {
                numbers $where $keyword [lrange $words 1 end] 1
                if {$use ne ""} {
                    dict set use step timestamp
                } elseif {$section ne "header"} {
                    error "hullpath: $where: timestamp outside the header and a use"
                }
            }
            rect {
                if {$section in {"" header labels properties elements}} {
                    error "hullpath: $where: rect outside a paint layer"
                }
                set box [numbers $where $keyword [lrange $words 1 end] 4]
                lassign $box x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "hullpath: $where: rect of no area, whose corners are not lower left and upper right"
                }
                dict lappend layers $section $box
            }
            tri {
                error "hullpath: $where: a triangle, which this reader does not place"
            }
            rlabel -
            flabel {
                if {$section ne "labels"} {
                    error "hullpath: $where: $keyword outside the labels section"
                }
                dict lappend labels {*}[label $where $words]
            }
            port {
                if {$section ne "labels"} {
                    error "hullpath: $where: port outside the labels section"
                }
                numbers $where $keyword [lrange $words 1 1] 1
            }
            string {
                if {$section ne "properties"} {
                    error "hullpath: $where: string outside the properties section"
                }
            }
            use {
                if {$scale eq ""} {
                    error "hullpath: $where: the header ends and has no magscale line"
                }
                if {[llength $words] < 3} {
                    error "hullpath: $where: a use line without its cell and instance names"
                }
                if {[llength $words] > 4} {
                    error "hullpath: $where: a use line of [llength $words] words, which this reader does not know"
                }
                set use [dict create line $number step use cell [lindex $words 1] name [lindex $words 2]]
                set section ""
            }
            array {
                if {$use eq ""} {
                    error "hullpath: $where: array outside a use"
                }
                error "hullpath: $where: an arrayed use, whose copies this reader does not place"
            }
            transform {
                if {$use eq ""} {
                    error "hullpath: $where: transform outside a use"
                }
                # Magic reads only the eight turns and mirrors, whose
                # matrix holds one entry of 1 or -1 in each row.
                set transform [numbers $where $keyword [lrange $words 1 end] 6]
                lassign $transform a b - d e -
                if {!($a == 0 && $e == 0 && abs($b) == 1 && abs($d) == 1)
                        && !($b == 0 && $d == 0 && abs($a) == 1 && abs($e) == 1)} {
                    error "hullpath: $where: a transform that is not a Magic orientation"
                }
                dict set use step transform
                dict set use transform $transform
            }
            box {
                if {$use eq ""} {
                    error "hullpath: $where: box outside a use"
                }
                set box [numbers $where $keyword [lrange $words 1 end] 4]
                lassign $box x1 y1 x2 y2
                if {$x1 > $x2 || $y1 > $y2} {
                    error "hullpath: $where: box whose corners are not lower left and upper right"
                }
                set box [place [dict get $use transform] $box]
                lappend uses $box
                lappend instances [list [dict get $use cell] [dict get $use name] \
                    [dict get $use transform] $box]
                set use ""
            }
            default {
                if {$section ni {properties elements}} {
                    error "hullpath: $where: '$keyword', a line this reader does not know"
                }
            }
        }
    }
    if {$use ne ""} {
        error "hullpath: $path line [dict get $use line]: the use ends with the file, before its box"
    }
    if {!$ended} {
        set last [llength $lines]
        if {[lindex $lines end] eq "" && $last > 1} {
            incr last -1
        }
        error "hullpath: $path line $last: the file ends without its << end >> line"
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
    set keyword [lindex $words 0]
    set fields  [lrange $words 2 end]
    if {[lindex $fields 0] eq "s"} {
        set fields [lrange $fields 1 end]
    }
    set count [expr {$keyword eq "rlabel" ? 5 : 10}]
    if {[llength $fields] != $count + 1} {
        error "hullpath: $where: a label line of [llength $words] words, which this reader does not know"
    }
    set box [numbers $where $keyword [lrange $fields 0 3] 4]
    numbers $where $keyword [lrange $fields 4 4] 1
    if {$keyword eq "flabel"} {
        numbers $where $keyword [lrange $fields 6 9] 4
    }
    lassign $box x1 y1 x2 y2
    if {$x1 > $x2 || $y1 > $y2} {
        error "hullpath: $where: label whose corners are not lower left and upper right"
    }
    list [lindex $fields end] $box
}

proc ::hullpath::mag::scale {box factor} {
    lmap value $box {expr {$value * $factor}}
}

# Exactly count numbers, each written as Magic writes an integer, which
# is 0 or an optional minus and a first digit other than 0. Tcl would
# read 010 as octal 8 and would take 0x10 and +5, none of which Magic
# writes.
proc ::hullpath::mag::numbers {where keyword words count} {
    if {[llength $words] != $count} {
        error "hullpath: $where: $keyword has [llength $words] numbers, $count needed"
    }
    foreach value $words {
        if {![regexp {^(0|-?[1-9][0-9]*)$} $value]} {
            error "hullpath: $where: '$value' is not a plain decimal integer"
        }
    }
    return $words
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
