# ============================================================================
# margin.tcl  bitcell read noise margin, write trip and open loops
# ============================================================================

package require Tcl 8.6
package require hullpath::kit

namespace eval ::hullpath::margin {}

# ---------------------------------------------------------------- numbers

# A number as ngspice and Tcl print it, which the kit's reader also takes.
proc ::hullpath::margin::finite {value} {
    ::hullpath::kit::finite $value
}

proc ::hullpath::margin::check_numbers {label values} {
    set index 0
    foreach value $values {
        incr index
        if {![finite $value]} {
            error "hullpath: $label point $index is '$value', not a finite number"
        }
    }
}

# ---------------------------------------------------------------- butterfly

# One transfer curve as its points along the butterfly's diagonal axes.
# A curve is a list of {input output} pairs of one inverter. The forward
# inverter's input is Q and is drawn along x, the backward inverter's
# input is QB and is drawn along y. The across axis runs from the corner
# where Q is low to the corner where Q is high, and along it every curve
# of falling inverters advances.
proc ::hullpath::margin::diagonal {label curve drawn} {
    if {[llength $curve] < 2} {
        error "hullpath: $label has [llength $curve] points, fewer than two"
    }
    set index 0
    foreach point $curve {
        incr index
        if {[llength $point] != 2 || ![finite [lindex $point 0]] || ![finite [lindex $point 1]]} {
            error "hullpath: $label point $index is '$point', not an input and an output in volts"
        }
    }

    if {[lindex $curve 0 0] > [lindex $curve end 0]} {
        set curve [lreverse $curve]
    }
    set root   [expr {sqrt(2.0)}]
    set points {}
    set index  0
    set last   ""
    set seen   ""
    foreach point $curve {
        incr index
        lassign $point input output

        # A point repeated where the other curve steps adds nothing.
        if {$seen ne "" && $input == [lindex $seen 0] && $output == [lindex $seen 1]} {
            continue
        }
        set seen [list $input $output]
        if {$drawn eq "x"} {
            lassign [list $input $output] x y
        } else {
            lassign [list $output $input] x y
        }
        set across [expr {($x - $y) / $root}]
        set along  [expr {($x + $y) / $root}]
        if {$last ne "" && ($input < [lindex $last 0] || $input - $output <= [lindex $last 1])} {
            error "hullpath: $label turns back at point $index (input $input, output $output)"
        }
        set last [list $input [expr {$input - $output}]]
        lappend points [list $across $along]
    }
    return [lsort -real -index 0 $points]
}

# The along value of a curve at one across value, by linear interpolation.
proc ::hullpath::margin::along_at {points across} {
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $across} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] a1 w1
    lassign [lindex $points $high] a2 w2
    if {$a2 == $a1} {
        return $w1
    }
    expr {$w1 + ($w2 - $w1) * ($across - $a1) / ($a2 - $a1)}
}

# Seevinck's largest square in each lobe of the butterfly. Along the
# diagonal the distance between the curves is a square's diagonal, so each
# lobe's side is its largest distance over the square root of two. The
# curves are piecewise linear, so the largest distance lies at a corner of
# one of them. The lobe where Q is low holds a zero, the other a one. A
# lobe that the curves do not open is zero, since that cell cannot hold
# the state.
proc ::hullpath::margin::butterfly {forward backward {label "butterfly"}} {
    set across_x [diagonal "$label forward curve" $forward x]
    set across_y [diagonal "$label backward curve" $backward y]
    set inputs_forward  [lsort -real [lmap point $forward {lindex $point 0}]]
    set inputs_backward [lsort -real [lmap point $backward {lindex $point 0}]]

    # Both inverters must see the same input span, or a lobe could lie
    # outside one of them.
    set span [expr {max([lindex $inputs_forward end] - [lindex $inputs_forward 0],
                        [lindex $inputs_backward end] - [lindex $inputs_backward 0])}]
    foreach end {0 end} {
        set a [lindex $inputs_forward $end]
        set b [lindex $inputs_backward $end]
        if {abs($a - $b) > 1e-6 * $span} {
            error "hullpath: $label curves span different inputs, $a and $b V at one end"
        }
    }

    set from [expr {max([lindex $across_x 0 0], [lindex $across_y 0 0])}]
    set to   [expr {min([lindex $across_x end 0], [lindex $across_y end 0])}]
    if {$from >= $to} {
        error "hullpath: $label curves do not overlap along the diagonal"
    }

    set zero 0.0
    set one  0.0
    foreach point [concat $across_x $across_y] {
        set across [lindex $point 0]
        if {$across < $from || $across > $to} {
            continue
        }
        set gap [expr {[along_at $across_x $across] - [along_at $across_y $across]}]
        set zero [expr {max($zero, $gap)}]
        set one  [expr {max($one, -$gap)}]
    }
    set root [expr {sqrt(2.0)}]
    set zero [expr {$zero / $root}]
    set one  [expr {$one / $root}]
    dict create zero $zero one $one margin [expr {min($zero, $one)}]
}

# ---------------------------------------------------------------- write trip

# The bit-line voltage at which the node that holds the high level first
# falls to its complement, as the bit line is swept down.
proc ::hullpath::margin::write_trip {bitline high low {label "write"}} {
    set count [llength $bitline]
    if {$count < 2} {
        error "hullpath: $label has $count points, fewer than two"
    }
    if {[llength $high] != $count || [llength $low] != $count} {
        error "hullpath: $label has $count bit-line points but [llength $high] and\
            [llength $low] node points"
    }
    check_numbers "$label bit line" $bitline
    check_numbers "$label high node" $high
    check_numbers "$label low node" $low

    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $bitline $index] >= [lindex $bitline [expr {$index - 1}]]} {
            error "hullpath: $label bit line does not fall at point [expr {$index + 1}]"
        }
    }
    set before [expr {[lindex $high 0] - [lindex $low 0]}]
    if {$before <= 0} {
        error "hullpath: $label does not hold its state at the start of the sweep\
            (high node [lindex $high 0] V, low node [lindex $low 0] V)"
    }

    for {set index 1} {$index < $count} {incr index} {
        set after [expr {[lindex $high $index] - [lindex $low $index]}]
        if {$after <= 0} {
            set v1 [lindex $bitline [expr {$index - 1}]]
            set v2 [lindex $bitline $index]
            return [expr {$v1 + ($v2 - $v1) * $before / ($before - $after)}]
        }
        set before $after
    }
    error "hullpath: $label never trips, down to a bit line of [lindex $bitline end] V"
}

# ---------------------------------------------------------------- mismatch

# Standard deviations of a normal spread beyond which one of draws
# independent samples falls with the given chance.
proc ::hullpath::margin::tail_sigmas {draws chance} {
    package require math::special
    if {![string is entier -strict $draws] || $draws < 1} {
        error "hullpath: $draws draws is not a whole number of at least one"
    }
    if {![finite $chance] || $chance <= 0 || $chance >= 1} {
        error "hullpath: a chance of $chance does not lie between 0 and 1"
    }

    # each draw's share, and the bisection on its one-sided tail
    set single [expr {1.0 - pow(1.0 - $chance, 1.0 / $draws)}]
    set low  0.0
    set high 40.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {0.5 * [::math::special::erfc [expr {$middle / sqrt(2.0)}]] > $single} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Mean, sample standard deviation, skew and least of the samples, and the
# least nominal figure that keeps sigmas standard deviations below it
# after the mean's drop under mismatch. A mean above the nominal does not
# lower that figure.
proc ::hullpath::margin::spread {samples nominal sigmas {label "spread"}} {
    if {[llength $samples] < 3} {
        error "hullpath: $label has [llength $samples] samples, fewer than three"
    }
    check_numbers "$label sample" $samples
    check_numbers "$label nominal" [list $nominal $sigmas]

    set count [llength $samples]
    set mean  [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set sum   0.0
    foreach value $samples {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set deviation [expr {sqrt($sum / ($count - 1))}]
    set drop      [expr {max(0.0, $nominal - $mean)}]
    set least     [tcl::mathfunc::min {*}$samples]

    # skew and depth of the low tail, in sample standard deviations
    set cube 0.0
    foreach value $samples {
        set cube [expr {$cube + ($value - $mean) ** 3}]
    }
    if {$deviation > 0} {
        set skew  [expr {$cube / $count / ($sum / $count) ** 1.5}]
        set depth [expr {($mean - $least) / $deviation}]
    } else {
        lassign {0.0 0.0} skew depth
    }
    dict create mean $mean deviation $deviation least $least skew $skew depth $depth \
        drop $drop needed [expr {$sigmas * $deviation + $drop}]
}

# ---------------------------------------------------------------- ngspice tables

# A table that ngspice's wrdata writes with wr_singlescale and
# wr_vecnames set: a line of names, then one line of numbers per point.
# Names lists every column, the scale first. Gives a dict from each name
# to its column.
proc ::hullpath::margin::read_table {path names} {
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read ngspice table $path"
    }
    set text [read $channel]
    close $channel

    set lines  [split [string trimright $text \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $header]} {
        error "hullpath: ngspice table $path is empty"
    }
    if {[string tolower $header] ne [string tolower $names]} {
        error "hullpath: ngspice table $path line 1 names '$header', not '$names'"
    }

    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]
                || [lsearch -exact [lmap field $fields {finite $field}] 0] >= 0} {
            error "hullpath: ngspice table $path line $number is not [llength $names]\
                finite numbers: [string trim $line]"
        }
        set index 0
        foreach field $fields {
            lset columns $index end+1 $field
            incr index
        }
    }
    if {$number < 3} {
        error "hullpath: ngspice table $path has [expr {$number - 1}] points, fewer than two"
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# ---------------------------------------------------------------- open loops

# A flat netlist's lines, with continuation lines joined to the line they
# continue. Each entry is the first line's number and the joined text.
proc ::hullpath::margin::netlist_lines {text} {
    set lines  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range [string trimleft $line] 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Pins and model of one transistor line, or an error naming the line.
proc ::hullpath::margin::transistor {source number line models} {
    set words  [regexp -all -inline {\S+} $line]
    set fields {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend fields $word
    }
    set model [string tolower [lindex $fields end]]
    if {[llength $fields] != 5 || ![dict exists $models $model]} {
        error "hullpath: $source line $number is not a transistor of the kit\
            ([lindex $words 0] of [lindex $fields end]); the netlist must be flat"
    }
    lassign [lmap field [lrange $fields 0 3] {string tolower $field}] drain gate source body
    dict create name [lindex $words 0] kind [dict get $models $model] \
        drain $drain gate $gate source $source body $body
}

# Checks that node and other are the two storage nodes of one cell. Node
# drives the gates of one pulldown and one pullup on the other side, and
# joins the diffusion of one access device and of the pulldown and pullup
# whose gates are the other node.
proc ::hullpath::margin::check_cell {source subckt devices node other} {
    set gated  {}
    set joined {}
    foreach device $devices {
        set at_diffusion [expr {$node in [list [dict get $device drain] [dict get $device source]]}]
        if {[dict get $device gate] eq $node} {
            set other_side [expr {$other in [list [dict get $device drain] [dict get $device source]]}]
            lappend gated [list [dict get $device name] [dict get $device kind] $other_side]
        }
        if {$at_diffusion} {
            set role access
            if {[dict get $device gate] eq $other} {
                set role [dict get $device kind]
            } elseif {[dict get $device kind] ne "nmos"} {
                set role stray
            }
            lappend joined [list [dict get $device name] $role]
        }
    }
    set where "hullpath: $source subckt $subckt net $node"

    set kinds [lsort [lmap entry $gated {
        expr {[lindex $entry 2] ? [lindex $entry 1] : "stray"}
    }]]
    if {$kinds ne {nmos pmos}} {
        set names [lmap entry $gated {lindex $entry 0}]
        error "$where drives the gates of [expr {[llength $names] ? [join $names {, }] : {no device}}],\
            not one pulldown and one pullup of $other"
    }

    set roles [lsort [lmap entry $joined {lindex $entry 1}]]
    if {$roles ne {access nmos pmos}} {
        set names [lmap entry $joined {lindex $entry 0}]
        error "$where joins the diffusion of [expr {[llength $names] ? [join $names {, }] : {no device}}],\
            not one access device, one pulldown and one pullup"
    }
}

# Subckt NAME copied as NAME_open, in which the gates that each storage
# node Q and its complement QB drove hang on new nets Q_in and QB_in. Each
# cell adds the ports Q QB Q_in QB_in, in the order of the cells. Storage
# lists each cell's Q net, and its complement is that name with a b added.
# Models maps each transistor model to nmos or pmos.
proc ::hullpath::margin::open_loops {text source subckt storage models} {
    set kinds [dict create]
    dict for {model kind} $models {
        if {$kind ni {nmos pmos}} {
            error "hullpath: model $model is given as '$kind', not nmos or pmos"
        }
        dict set kinds [string tolower $model] $kind
    }

    # subckt body
    set lines  [netlist_lines $text]
    set start  -1
    set finish -1
    set index  0
    foreach entry $lines {
        set words [regexp -all -inline {\S+} [string tolower [lindex $entry 1]]]
        if {$start < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $subckt]} {
            set start $index
        } elseif {$start >= 0 && [lindex $words 0] eq ".ends"} {
            set finish $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "hullpath: $source has no subckt $subckt"
    }
    if {$finish < 0} {
        error "hullpath: $source subckt $subckt has no .ends"
    }
    if {[regexp -nocase {=|\mparams:} [lindex $lines $start 1]]} {
        error "hullpath: $source line [lindex $lines $start 0] gives subckt $subckt parameters,\
            which the open copy cannot keep"
    }

    # devices
    set devices {}
    set nets    [dict create]
    foreach entry [lrange $lines [expr {$start + 1}] [expr {$finish - 1}]] {
        lassign $entry number line
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "*"} {
            continue
        }
        switch -- [string tolower [string index $bare 0]] {
            x {
                set device [transistor $source $number $bare $kinds]
                lappend devices $device
                foreach pin {drain gate source body} {
                    dict set nets [dict get $device $pin] 1
                }
            }
            c - r {
                foreach net [lrange [regexp -all -inline {\S+} $bare] 1 2] {
                    dict set nets [string tolower $net] 1
                }
            }
            default {
                error "hullpath: $source line $number is neither a transistor, a capacitor\
                    nor a resistor: $bare"
            }
        }
    }
    foreach net [lrange [regexp -all -inline {\S+} [lindex $lines $start 1]] 2 end] {
        dict set nets [string tolower $net] 1
    }

    # cells
    set inputs [dict create]
    set ports  {}
    foreach node $storage {
        set node  [string tolower $node]
        set other ${node}b
        foreach net [list $node $other] {
            if {![dict exists $nets $net]} {
                error "hullpath: $source subckt $subckt has no net $net"
            }
            if {[dict exists $nets ${net}_in]} {
                error "hullpath: $source subckt $subckt already has a net ${net}_in"
            }
            if {[dict exists $inputs $net]} {
                error "hullpath: $source subckt $subckt names cell $node twice"
            }
        }
        check_cell $source $subckt $devices $node $other
        check_cell $source $subckt $devices $other $node
        dict set inputs $node  ${node}_in
        dict set inputs $other ${other}_in
        lappend ports $node $other ${node}_in ${other}_in
    }

    # copy
    set words [regexp -all -inline {\S+} [lindex $lines $start 1]]
    set body  [list [join [list .subckt ${subckt}_open {*}[lrange $words 2 end] {*}$ports]]]
    foreach entry [lrange $lines [expr {$start + 1}] [expr {$finish - 1}]] {
        set line  [string trim [lindex $entry 1]]
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* $line]} {
            set gate [string tolower [lindex $words 2]]
            if {[dict exists $inputs $gate]} {
                lset words 2 [dict get $inputs $gate]
                set line [join $words]
            }
        }
        lappend body $line
    }
    lappend body ".ends ${subckt}_open"
    return [join $body \n]\n
}

# ---------------------------------------------------------------- model sections

# The directive lines of one section of a model library, with includes
# made absolute.
proc ::hullpath::margin::section {library name} {
    if {[catch {open $library r} channel]} {
        error "hullpath: cannot read model library $library"
    }
    set text [read $channel]
    close $channel

    set folder [file dirname $library]
    set inside 0
    set lines  {}
    foreach line [split $text \n] {
        set bare  [string trim $line]
        set words [regexp -all -inline {\S+} [string tolower $bare]]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2
                    && [lindex $words 1] eq [string tolower $name]} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            return $lines
        }
        if {$bare eq "" || [string index $bare 0] eq "*"} {
            continue
        }
        if {[lindex $words 0] eq ".include"} {
            set bare ".include [file join $folder [lindex [regexp -all -inline {\S+} $bare] 1]]"
        }
        lappend lines $bare
    }
    if {$inside} {
        error "hullpath: model library $library section $name has no .endl"
    }
    error "hullpath: model library $library has no section $name"
}

# A sign-off header, written from section FROM of the model library,
# turned to section TO at temperature TEMP. The sections may differ only
# in their includes, and each include of FROM that TO lacks must stand
# once in the header, so that no deck loads two sections.
proc ::hullpath::margin::corner_header {header source library from to temp} {
    if {![finite $temp]} {
        error "hullpath: temperature '$temp' is not a number"
    }
    set old [section $library $from]
    set new [section $library $to]
    if {[llength $old] != [llength $new]} {
        error "hullpath: model library $library sections $from and $to differ in length"
    }

    set lines [split $header \n]
    foreach a $old b $new {
        if {$a eq $b} {
            continue
        }
        if {![string match -nocase ".include *" $a] || ![string match -nocase ".include *" $b]} {
            error "hullpath: model library $library sections $from and $to differ\
                in '$a', which is not an include"
        }
        set found [lsearch -all -exact [lmap line $lines {string trim $line}] $a]
        if {[llength $found] != 1} {
            error "hullpath: $source holds '$a' [llength $found] times, not once;\
                it is not a header of section $from"
        }
        lset lines [lindex $found 0] $b
    }

    set found [lsearch -all -regexp $lines {^\s*\.temp\M}]
    if {[llength $found] != 1} {
        error "hullpath: $source has [llength $found] .temp lines, not one"
    }
    lset lines [lindex $found 0] ".temp $temp"
    return [join $lines \n]
}

package provide hullpath::margin 0.1
