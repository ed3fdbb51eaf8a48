# ============================================================================
# netlist.tcl  worst-case path netlist of one candidate
# ============================================================================

package require Tcl 8.6
package require hullpath::kit
package require hullpath::logic

namespace eval ::hullpath::netlist {
    variable driver_size    4        ;# address driver, times minimum
}

# ---------------------------------------------------------------- devices

proc ::hullpath::netlist::spice_net {net} {
    switch -- $net {
        tie0    { return 0 }
        tie1    { return vdd_aux }
        default { return [string map {. _} $net] }
    }
}

# One kit transistor line of the given number of equal islands. Only kit
# instances ever carry m=.
proc ::hullpath::netlist::device {kit name kind drain gate source body width length count multiple} {
    set model [dict get $kit [expr {$kind eq "n" ? "nmos_model" : "pmos_model"}]]
    format "X%s %s %s %s %s %s W=%.3f L=%.3f m=%d" $name $drain $gate $source $body \
        $model [::hullpath::kit::on_grid [expr {$width / $count}]] $length [expr {$count * $multiple}]
}

# Kit transistors of one gate. Inputs are SPICE nets in pin order, the
# first pin at the bottom of the nmos stack. Both kinds take the island
# count of the wider device, as the drawn gates do.
proc ::hullpath::netlist::gate_devices {kit name type size inputs output supply role multiple} {
    set wn [expr {$size * [dict get $kit nmos_width_um]}]
    set wp [expr {$size * [dict get $kit pmos_width_um]}]
    set ln [dict get $kit nmos_length_um]
    set lp [::hullpath::kit::pmos_length $kit [expr {$role eq "wordline" ? "wordline" : "other"}]]
    set lines {}
    switch -- $type {
        inv {
            set input [lindex $inputs 0]
            set count [lindex [::hullpath::kit::islands $kit [expr {max($wn, $wp)}]] 0]
            lappend lines [device $kit ${name}_n n $output $input 0 0 $wn $ln $count $multiple]
            lappend lines [device $kit ${name}_p p $output $input $supply $supply $wp $lp $count $multiple]
        }
        nand {
            set stack [llength $inputs]
            set count [lindex [::hullpath::kit::islands $kit [expr {max($stack * $wn, $wp)}]] 0]
            set below 0
            set pin   0
            foreach input $inputs {
                incr pin
                set above [expr {$pin == $stack ? $output : "${name}_s$pin"}]
                lappend lines [device $kit ${name}_n$pin n $above $input $below 0 \
                    [expr {$stack * $wn}] $ln $count $multiple]
                lappend lines [device $kit ${name}_p$pin p $output $input $supply $supply \
                    $wp $lp $count $multiple]
                set below $above
            }
        }
        default {
            error "hullpath: the path netlist has no transistors for gate type '$type'"
        }
    }
    return $lines
}

# ---------------------------------------------------------------- wires

proc ::hullpath::netlist::wire {kit layer shape} {
    switch -- $layer {
        predecode {
            set length [expr {[dict get $shape rows] * [dict get $kit bitcell_height_um]}]
        }
        wordline {
            set length [expr {[dict get $shape cells_per_line] * [dict get $kit bitcell_width_um]}]
        }
        default {
            error "hullpath: unknown wire '$layer'"
        }
    }
    dict create length_um $length \
        r_ohm [expr {$length * [dict get $kit ${layer}_r_ohm_per_um]}] \
        c_ff  [expr {$length * [dict get $kit ${layer}_c_ff_per_um]}]
}

# A C/2-R-C/2 pi section from a net's near end to its far end.
proc ::hullpath::netlist::pi_lines {name near far wire} {
    set half [expr {[dict get $wire c_ff] / 2.0}]
    list \
        [format "R%s %s %s %.4g" $name $near $far [dict get $wire r_ohm]] \
        [format "C%s_near %s 0 %.4gf" $name $near $half] \
        [format "C%s_far %s 0 %.4gf" $name $far $half]
}

# A word line from its driver at node name to name_far, and the gates of
# two access transistors per cell lumped half at each end. The access
# sources and drains sit on bit lines held at ground.
proc ::hullpath::netlist::wordline_load {kit name shape} {
    set cells [dict get $shape cells_per_line]
    set lines [pi_lines $name $name ${name}_far [wire $kit wordline $shape]]
    foreach end [list $name ${name}_far] {
        lappend lines [device $kit ${end}_access n 0 $end 0 0 \
            [dict get $kit access_width_um] [dict get $kit access_length_um] 1 $cells]
    }
    return $lines
}

# ---------------------------------------------------------------- classes

# Gates of one key behave alike: same stage, kind, size, input values
# before and after the step, and the same loads. A gate's load is its
# wire and, one level after another, the readers of its output, so that
# a chain on an unused predecoder line never stands for a used one.
proc ::hullpath::netlist::keys {decoder classes fanout} {
    set gates [dict get $decoder gates]
    set stage [dict create]
    foreach gate $gates {
        dict set stage [dict get $gate name] [dict get $gate stage]
    }

    # loads
    set load   [dict create]
    set intern [dict create]
    foreach gate [lreverse $gates] {
        set out   [dict get $gate output]
        set parts {}
        if {[dict exists $fanout $out]} {
            foreach reader [dict get $fanout $out] {
                lassign $reader name pin
                lappend parts [dict get $stage $name]:$pin:[dict get $load $name]
            }
        }
        set text [dict get $gate drives]|[join [lsort $parts] ,]
        if {![dict exists $intern $text]} {
            dict set intern $text [dict size $intern]
        }
        dict set load [dict get $gate name] [dict get $intern $text]
    }

    set result [dict create]
    foreach gate $gates {
        set name  [dict get $gate name]
        set entry [dict get $classes $name]
        dict set result $name [join [list [dict get $gate stage] [dict get $gate type] \
            [dict get $gate size] [join [dict get $entry before] ""] \
            [join [dict get $entry after] ""] L[dict get $load $name]] /]
    }
    return $result
}

proc ::hullpath::netlist::cone {gates net} {
    set driver [dict create]
    foreach gate $gates {
        dict set driver [dict get $gate output] $gate
    }
    set inside [dict create]
    set work [list $net]
    while {[llength $work]} {
        set work [lassign $work current]
        if {![dict exists $driver $current]} {
            continue
        }
        set gate [dict get $driver $current]
        set name [dict get $gate name]
        if {[dict exists $inside $name]} {
            continue
        }
        dict set inside $name 1
        lappend work {*}[dict get $gate inputs]
    }
    return $inside
}

# ---------------------------------------------------------------- path

# The path netlist: every gate of word line 0's input cone, one metered
# representative of every key, and the real readers of every net that
# these gates drive, merged with m= where they are alike.
proc ::hullpath::netlist::path {kit shape decoder} {
    variable driver_size
    set gates   [dict get $decoder gates]
    set classes [::hullpath::logic::step $decoder]
    set fanout  [::hullpath::logic::fanout $gates]
    set keys    [keys $decoder $classes $fanout]
    set pins    [dict get $decoder pins]

    set by_name [dict create]
    set driver  [dict create]
    set count   [dict create]
    set members [dict create]
    foreach gate $gates {
        set name [dict get $gate name]
        dict set by_name $name $gate
        dict set driver [dict get $gate output] $name
        dict incr count [dict get $keys $name]
        dict lappend members [dict get $keys $name] $name
    }
    set final [::hullpath::logic::evaluate $gates [::hullpath::logic::address $pins 0]]
    set first [::hullpath::logic::evaluate $gates \
        [::hullpath::logic::address $pins [expr {(1 << [llength $pins]) - 1}]]]

    # cone of word line 0
    set in_cone [cone $gates wl0]
    set included  [dict create]
    set represent [dict create]
    foreach gate $gates {
        set name [dict get $gate name]
        if {[dict exists $in_cone $name]} {
            dict set included $name [dict get $gate inputs]
            set key [dict get $keys $name]
            if {![dict exists $represent $key]} {
                dict set represent $key $name
            }
        }
    }

    # representatives
    # A gate whose inputs are all driven inside the netlist is preferred,
    # so that each net carries its own readers. Otherwise an input is
    # taken from the representative of its driver's key.
    foreach gate $gates {
        set key [dict get $keys [dict get $gate name]]
        if {[dict exists $represent $key]} {
            continue
        }
        set chosen [lindex [dict get $members $key] 0]
        foreach member [dict get $members $key] {
            set whole 1
            foreach net [dict get $by_name $member inputs] {
                if {[dict exists $driver $net] && ![dict exists $included [dict get $driver $net]]} {
                    set whole 0
                    break
                }
            }
            if {$whole} {
                set chosen $member
                break
            }
        }
        set inputs {}
        foreach net [dict get $by_name $chosen inputs] {
            if {[dict exists $driver $net] && ![dict exists $included [dict get $driver $net]]} {
                set net [dict get $by_name \
                    [dict get $represent [dict get $keys [dict get $driver $net]]] output]
            }
            lappend inputs $net
        }
        dict set included  $chosen $inputs
        dict set represent $key $chosen
    }

    # nets inside the netlist
    set inside [dict create]
    foreach pin $pins {
        dict set inside $pin 1
    }
    dict for {name inputs} $included {
        dict set inside [dict get $by_name $name output] 1
    }
    set metered [dict create]
    dict for {key name} $represent {
        dict set metered $name $key
    }

    # side loads
    # Every real reader of a net inside the netlist that is not in it yet
    # hangs on that net, with its output open. Its other inputs take the
    # real net where that is inside, else a rail at the net's held value.
    set side {}
    set side_inputs [dict create]
    foreach net [lsort [dict keys $inside]] {
        if {![dict exists $fanout $net]} {
            continue
        }
        foreach reader [dict get $fanout $net] {
            set name [lindex $reader 0]
            if {[dict exists $included $name] || [dict exists $side_inputs $name]} {
                continue
            }
            set inputs {}
            foreach other [dict get $by_name $name inputs] {
                if {![dict exists $inside $other] && [dict exists $driver $other]} {
                    if {[dict get $first $other] == [dict get $final $other]} {
                        set other tie[dict get $final $other]
                    } else {
                        set other [dict get $by_name \
                            [dict get $represent [dict get $keys [dict get $driver $other]]] output]
                    }
                }
                lappend inputs $other
            }
            lappend side $name
            dict set side_inputs $name $inputs
        }
    }

    # loads against the real readers
    set readers [dict create]
    dict for {name inputs} [dict merge $included $side_inputs] {
        foreach net $inputs {
            dict incr readers $net
        }
    }
    set misloaded {}
    foreach net [lsort [dict keys $inside]] {
        set real    [expr {[dict exists $fanout $net] ? [llength [dict get $fanout $net]] : 0}]
        set present [expr {[dict exists $readers $net] ? [dict get $readers $net] : 0}]
        if {$present != $real} {
            lappend misloaded [list $net $present $real]
        }
    }

    # wire ends
    # Word line 0 sits at the far end of its predecode wires, so that the
    # path carries the whole wire. Side loads fill the near end first, up
    # to half of the wire's readers.
    set wires [dict create]
    foreach line [dict get $decoder lines] {
        if {[dict get $line used] && [dict exists $inside [dict get $line net]]} {
            dict set wires [dict get $line net] predecode
        }
    }
    foreach net [dict get $decoder wordlines] {
        if {[dict exists $inside $net]} {
            dict set wires $net wordline
        }
    }
    set near_left [dict create]
    dict for {net layer} $wires {
        set total [expr {[dict exists $readers $net] ? [dict get $readers $net] : 0}]
        dict set near_left $net [expr {$total / 2}]
    }
    set merged [dict create]
    foreach name $side {
        set nets {}
        foreach net [dict get $side_inputs $name] {
            set node [spice_net $net]
            if {[dict exists $wires $net]} {
                if {[dict get $near_left $net] > 0} {
                    dict incr near_left $net -1
                } else {
                    set node ${node}_far
                }
            }
            lappend nets $node
        }
        set gate [dict get $by_name $name]
        dict incr merged [list [dict get $gate type] [dict get $gate size] [dict get $gate drives] $nets]
    }

    set body {}
    lappend body "* address drivers"
    foreach pin $pins {
        lappend body {*}[gate_devices $kit drive_$pin inv $driver_size addr_in $pin vdd_aux other 1]
    }

    lappend body "* metered gates and the rest of the cone"
    set meters {}
    set index  0
    dict for {name inputs} $included {
        set gate [dict get $by_name $name]
        if {[dict exists $metered $name]} {
            incr index
            set supply vdd_m$index
            set key [dict get $metered $name]
            lappend meters [dict create source VM$index node $supply key $key gate $name \
                count [dict get $count $key] class [dict get $classes $name class] \
                level [dict get $gate level] stage [dict get $gate stage]]
        } else {
            set supply vdd_aux
        }
        set nets {}
        foreach net $inputs {
            set node [spice_net $net]
            if {[dict exists $wires $net]} {
                set node ${node}_far
            }
            lappend nets $node
        }
        lappend body {*}[gate_devices $kit [spice_net $name] [dict get $gate type] \
            [dict get $gate size] $nets [spice_net [dict get $gate output]] $supply \
            [dict get $gate drives] 1]
    }

    lappend body "* side loads"
    set number 0
    dict for {signature multiple} $merged {
        lassign $signature type size drives nets
        incr number
        lappend body {*}[gate_devices $kit load$number $type $size $nets load${number}_y \
            vdd_aux $drives $multiple]
    }

    lappend body "* wires and word-line loads"
    dict for {net layer} $wires {
        set name [spice_net $net]
        if {$layer eq "wordline"} {
            lappend body {*}[wordline_load $kit $name $shape]
        } else {
            lappend body {*}[pi_lines $name $name ${name}_far [wire $kit $layer $shape]]
        }
    }

    # nodes that must settle, with their values before and after
    set settle {}
    foreach net [lsort [dict keys $inside]] {
        set node [spice_net $net]
        if {[dict exists $wires $net]} {
            set node ${node}_far
        }
        lappend settle [list $node [dict get $first $net] [dict get $final $net]]
    }

    set devices 0
    foreach line $body {
        if {[string match X* $line]} {
            incr devices
        }
    }
    dict create body $body meters $meters settle $settle misloaded $misloaded \
        devices $devices pins [lmap pin $pins {spice_net $pin}] wordline wl0_far \
        keys [dict size $represent] gates [llength $gates]
}

# ---------------------------------------------------------------- decks

namespace eval ::hullpath::netlist {
    variable step_ps        200      ;# address ramp starts
    variable ramp_ps        100      ;# address ramp, 0 to 100 percent
    variable window_ps      100      ;# energy window opens before the step
    variable stop_ns        50       ;# cap of simulated time
    variable print_step_ps  5
    variable max_step_ps    200
    variable reltol         1e-4
    variable band           0.01     ;# settled within this share of VDD
}

proc ::hullpath::netlist::header {kit title process vdd temp} {
    list "* $title" \
        ".lib [::hullpath::kit::model_path $kit] [::hullpath::kit::section $kit $process]" \
        ".temp $temp" \
        ".param supply = $vdd" \
        "" \
        "VAUX vdd_aux 0 {supply}"
}

proc ::hullpath::netlist::meter_sources {path} {
    lmap meter [dict get $path meters] {
        format "%s %s 0 {supply}" [dict get $meter source] [dict get $meter node]
    }
}

# Elementwise largest of a list of vectors, written as ngspice lets.
proc ::hullpath::netlist::largest {name vectors} {
    set lines [list "let $name = [lindex $vectors 0]"]
    foreach vector [lrange $vectors 1 end] {
        lappend lines "let $name = ($name + $vector + abs($name - $vector)) / 2"
    }
    return $lines
}

proc ::hullpath::netlist::number {value} {
    format %.6g $value
}

# The step from all ones to all zeros, run until every node has settled
# or the cap is reached. A node that starts away from its logic value
# means a wrong netlist, which the start check reports.
proc ::hullpath::netlist::access_deck {kit path process vdd temp} {
    variable step_ps
    variable ramp_ps
    variable window_ps
    variable stop_ns
    variable print_step_ps
    variable max_step_ps
    variable reltol
    variable band

    set half  [number [expr {$vdd / 2.0}]]
    set start [number [expr {($step_ps - $window_ps) * 1e-12}]]
    set lines [header $kit "access path, $process, $vdd V, $temp C" $process $vdd $temp]
    lappend lines {*}[meter_sources $path]
    lappend lines [format "VADDR addr_in 0 pwl(0 0 %dp 0 %dp {supply})" \
        $step_ps [expr {$step_ps + $ramp_ps}]]
    lappend lines "" {*}[dict get $path body] ""
    # A tight reltol refines the edges, so that the step may grow large
    # once the path has settled.
    lappend lines ".options reltol = $reltol"
    lappend lines [format ".tran %dp %dn 0 %dp" $print_step_ps $stop_ns $max_step_ps]
    lappend lines "" ".control" "run"
    lappend lines "let band = [number [expr {$band * $vdd}]]"

    set before {}
    set after  {}
    set index  0
    foreach entry [dict get $path settle] {
        lassign $entry node first final
        incr index
        lappend lines "let start_$index = abs(v($node) - [number [expr {$first * $vdd}]])"
        lappend lines "let end_$index = abs(v($node) - [number [expr {$final * $vdd}]])"
        lappend before start_$index
        lappend after  end_$index
    }
    lappend lines {*}[largest away_start $before]
    lappend lines {*}[largest away_end $after]
    lappend lines "meas tran start_away find away_start at=$start"
    lappend lines "meas tran end_away find away_end at=${stop_ns}n"
    lappend lines "print start_away end_away"

    lappend lines "if end_away < band"
    lappend lines "  meas tran settle_s when away_end=band fall=last"
    set index 0
    foreach pin [dict get $path pins] {
        lappend lines "  meas tran pin_$index when v($pin)=$half fall=1"
        incr index
    }
    lappend lines "  let pin_s = pin_0"
    for {set i 1} {$i < $index} {incr i} {
        lappend lines "  if pin_$i < pin_s" "    let pin_s = pin_$i" "  end"
    }
    set wl [dict get $path wordline]
    lappend lines "  meas tran line_s when v($wl)=$half rise=1"
    lappend lines "  let delay_s = line_s - pin_s"
    lappend lines [format "  meas tran rise_s trig v(%s) val=%s rise=1 targ v(%s) val=%s rise=1" \
        $wl [number [expr {0.1 * $vdd}]] $wl [number [expr {0.9 * $vdd}]]]
    set charges {}
    foreach meter [dict get $path meters] {
        set source [string tolower [dict get $meter source]]
        lappend lines "  meas tran q_$source integ i($source) from=$start to=\$&settle_s"
        lappend charges q_$source
    }
    lappend lines "  let settled = 1"
    lappend lines "  print settled settle_s delay_s rise_s"
    foreach charge $charges {
        lappend lines "  print $charge"
    }
    lappend lines "else" "  let settled = 0" "  print settled" "end"
    lappend lines ".endc" ".end"
    join $lines \n
}

# Supply currents with the address held at all ones and at all zeros.
proc ::hullpath::netlist::leak_deck {kit path process vdd temp} {
    set lines [header $kit "leakage, $process, $vdd V, $temp C" $process $vdd $temp]
    lappend lines {*}[meter_sources $path]
    lappend lines "VADDR addr_in 0 dc 0"
    lappend lines "" {*}[dict get $path body] ""
    lappend lines ".control"
    set wl [dict get $path wordline]
    foreach {state level} [list ones 0 zeros [number $vdd]] {
        lappend lines "alter vaddr dc = $level" "op"
        lappend lines "let line_$state = v($wl)"
        lappend lines "print line_$state"
        foreach meter [dict get $path meters] {
            set source [string tolower [dict get $meter source]]
            lappend lines "let ${state}_$source = i($source)" "print ${state}_$source"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

package provide hullpath::netlist 0.1
