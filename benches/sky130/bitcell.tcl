# ============================================================================
# bitcell.tcl  read margin, write trip and leakage of the bitcell tile
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::spice
package require hullpath::margin
package require hullpath::report

namespace eval ::bitcell {
    variable subckt     bitcell_tile
    variable cells      {xr0c0 xr0c1 xr1c0 xr1c1}
    variable step_v     0.001        ;# sweep step
    variable workers    4            ;# ngspice runs at once

    # The model file's sf section is the fast nmos with the slow pmos, the
    # worst read, and fs the worst write, though the file's own heading
    # calls sf slow nmos and fast pmos. Neither is a corner of the kit, so
    # the bench names them itself.
    variable processes  {sf fs}
}

# ---------------------------------------------------------------- set-up

proc ::bitcell::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "hullpath: bitcell bench needs $name, which signoff sets"
    }
    return $::env($name)
}

proc ::bitcell::read_file {path what} {
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Every point in run order: process, then temperature, then supply pair.
proc ::bitcell::points {kit} {
    variable processes
    set low  [dict get $kit vdd_low]
    set high [dict get $kit vdd_high]
    set pairs [list [list $low $low] [list $high $high] [list $low $high] [list $high $low]]

    set points {}
    set number 0
    foreach process $processes {
        foreach temp [list [dict get $kit temp_cold] [dict get $kit temp_hot]] {
            foreach pair $pairs {
                lassign $pair array wordline
                lappend points [dict create number [format %02d [incr number]] \
                    process $process temp $temp array $array wordline $wordline]
            }
        }
    }
    return $points
}

proc ::bitcell::label {point} {
    dict with point {}
    format "run %s (%s, %s C, VDDA %s V, VWL %s V)" $number $process $temp $array $wordline
}

proc ::bitcell::folder {point} {
    dict with point {}
    format "%s_%s_%s_%s_%s" $number $process $temp $array $wordline
}

# ---------------------------------------------------------------- decks

# Vectors of the sweep's table, its scale first.
proc ::bitcell::columns {} {
    variable cells
    set names {v-sweep}
    foreach cell $cells {
        foreach part {read write_zero write_one} {
            lappend names ${part}_${cell}_q ${part}_${cell}_qb
        }
    }
    return $names
}

proc ::bitcell::title {point header netlist kind} {
    list \
        "* bitcell bench, $kind [label $point]" \
        "* models of section [dict get $point process], turned from the sign-off header" \
        $header \
        "" \
        ".include $netlist" \
        "" \
        "* supplies" \
        "VDDA   vdda  0 [dict get $point array]" \
        "VWL    wl    0 [dict get $point wordline]"
}

# A single sweep from VDDA down to ground drives the open inputs of the
# read tile and the bit line of both write tiles.
proc ::bitcell::sweep_deck {point header netlist open} {
    variable subckt
    variable cells
    variable step_v
    dict with point {}

    set storage [concat {*}[lmap cell $cells {
        list open_${cell}_q open_${cell}_qb sweep sweep
    }]]
    set lines [title $point $header $netlist sweep]
    lappend lines \
        "VSWEEP sweep 0 $array" \
        "" \
        $open \
        "* read: loops open, word lines on, bit lines at VDDA" \
        "XREAD vdda vdda vdda vdda wl wl vdda 0 $storage ${subckt}_open" \
        "" \
        "* write a zero into every Q, and a one" \
        "XWZERO sweep vdda sweep vdda wl wl vdda 0 $subckt" \
        "XWONE  vdda sweep vdda sweep wl wl vdda 0 $subckt" \
        ""

    # starting states
    foreach {instance q qb} [list xwzero $array 0 xwone 0 $array] {
        foreach cell $cells {
            lappend lines ".nodeset v($instance.${cell}_q)=$q v($instance.${cell}_qb)=$qb"
        }
    }

    lappend lines \
        "" \
        ".dc VSWEEP $array 0 -$step_v" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run"
    foreach cell $cells {
        lappend lines \
            "let read_${cell}_q = v(open_${cell}_q)" \
            "let read_${cell}_qb = v(open_${cell}_qb)"
        foreach {part instance} {write_zero xwzero write_one xwone} {
            lappend lines \
                "let ${part}_${cell}_q = v($instance.${cell}_q)" \
                "let ${part}_${cell}_qb = v($instance.${cell}_qb)"
        }
    }
    lappend lines \
        "wrdata table.txt [lrange [columns] 1 end]" \
        "let sweep_points = length(v(sweep))" \
        "print sweep_points" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Word lines off and bit lines at VDDA, each state on its own supply.
# Each cell's printed state is its high node less its low node.
proc ::bitcell::hold_deck {point header netlist} {
    variable subckt
    variable cells
    dict with point {}

    set lines [title $point $header $netlist hold]
    lappend lines \
        "VONE   supply_one  0 $array" \
        "VZERO  supply_zero 0 $array" \
        "" \
        "XHONE  vdda vdda vdda vdda 0 0 supply_one  0 $subckt" \
        "XHZERO vdda vdda vdda vdda 0 0 supply_zero 0 $subckt" \
        ""
    foreach cell $cells {
        lappend lines \
            ".nodeset v(xhone.${cell}_q)=$array v(xhone.${cell}_qb)=0" \
            ".nodeset v(xhzero.${cell}_q)=0 v(xhzero.${cell}_qb)=$array"
    }
    lappend lines \
        "" \
        ".control" \
        "op" \
        "let hold_one = -i(VONE)" \
        "let hold_zero = -i(VZERO)" \
        "print hold_one hold_zero"
    foreach cell $cells {
        lappend lines \
            "let state_one_$cell = v(xhone.${cell}_q) - v(xhone.${cell}_qb)" \
            "let state_zero_$cell = v(xhzero.${cell}_qb) - v(xhzero.${cell}_q)" \
            "print state_one_$cell state_zero_$cell"
    }
    lappend lines \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc ::bitcell::hold_figures {} {
    variable cells
    set names {hold_one hold_zero}
    foreach cell $cells {
        lappend names state_one_$cell state_zero_$cell
    }
    return $names
}

# ---------------------------------------------------------------- figures

# Least read margin of each lobe and least write trip of each value over
# one point's cells, and the per-cell leakage of each hold state.
proc ::bitcell::figures {point folder printed held} {
    variable cells
    set label [label $point]
    set path  [file join $folder table.txt]
    set table [::hullpath::margin::read_table $path [columns]]
    set sweep [dict get $table v-sweep]
    if {[llength $sweep] != [dict get $printed sweep_points]} {
        error "hullpath: $path holds [llength $sweep] points, but ngspice swept\
            [dict get $printed sweep_points]"
    }

    set read  [dict create zero {} one {}]
    set write [dict create zero {} one {}]
    foreach cell $cells {
        set q  [dict get $table read_${cell}_q]
        set qb [dict get $table read_${cell}_qb]
        set forward  [lmap input $sweep output $qb {list $input $output}]
        set backward [lmap input $sweep output $q {list $input $output}]
        set lobes [::hullpath::margin::butterfly $forward $backward "$label read of $cell"]
        dict lappend read zero [dict get $lobes zero]
        dict lappend read one  [dict get $lobes one]

        dict lappend write zero [::hullpath::margin::write_trip $sweep \
            [dict get $table write_zero_${cell}_q] [dict get $table write_zero_${cell}_qb] \
            "$label write of a zero into $cell"]
        dict lappend write one [::hullpath::margin::write_trip $sweep \
            [dict get $table write_one_${cell}_qb] [dict get $table write_one_${cell}_q] \
            "$label write of a one into $cell"]
    }

    # A cell that lost its state on the hold supplies would leak through
    # both inverters, so each state must stand at half the supply or more.
    foreach cell $cells {
        foreach state {one zero} {
            set margin [dict get $held state_${state}_$cell]
            if {$margin < [dict get $point array] / 2.0} {
                error "hullpath: $label hold of a $state in $cell stands at $margin V, under half VDDA"
            }
        }
    }
    set count [llength $cells]

    dict create \
        run             [dict get $point number] \
        process         [dict get $point process] \
        temp_c          [dict get $point temp] \
        vdda_v          [dict get $point array] \
        vwl_v           [dict get $point wordline] \
        read_zero_mv    [format %.1f [expr {[least [dict get $read zero]] * 1e3}]] \
        read_one_mv     [format %.1f [expr {[least [dict get $read one]] * 1e3}]] \
        write_zero_v    [format %.3f [least [dict get $write zero]]] \
        write_one_v     [format %.3f [least [dict get $write one]]] \
        leak_one_na     [format %.3f [expr {[dict get $held hold_one] / $count * 1e9}]] \
        leak_zero_na    [format %.3f [expr {[dict get $held hold_zero] / $count * 1e9}]]
}

proc ::bitcell::least {values} {
    ::tcl::mathfunc::min {*}$values
}

# ---------------------------------------------------------------- run

proc ::bitcell::main {} {
    variable subckt
    variable cells
    variable workers

    set header_path [environment SIGNOFF_HEADER]
    set netlist     [environment SIGNOFF_NETLIST]
    set folder      [environment SIGNOFF_DIR]
    set process     [environment SIGNOFF_PROCESS]
    set pdk_root    [environment PDK_ROOT]

    set kit     [::hullpath::kit::load sky130]
    set library [file join $pdk_root [dict get $kit pdk] [dict get $kit model_lib]]
    ::hullpath::kit::deck_path $library "the bitcell bench reads model file"
    ::hullpath::kit::deck_path $netlist "the bitcell bench includes netlist"
    set models  [dict create [dict get $kit nmos_model] nmos [dict get $kit pmos_model] pmos]
    set header  [read_file $header_path "sign-off header"]
    set open    [::hullpath::margin::open_loops [read_file $netlist "sign-off netlist"] \
        $netlist $subckt [lmap cell $cells {string cat $cell _q}] $models]

    # decks
    set jobs   {}
    set points [points $kit]
    set init   [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"]
    foreach point $points {
        set models_header [::hullpath::margin::corner_header $header $header_path $library \
            $process [dict get $point process] [dict get $point temp]]
        set number [dict get $point number]
        lappend jobs \
            [dict create \
                name     $number/sweep \
                folder   [file join $folder runs [folder $point] sweep] \
                deck     [sweep_deck $point $models_header $netlist $open] \
                init     $init \
                required {sweep_points}] \
            [dict create \
                name     $number/hold \
                folder   [file join $folder runs [folder $point] hold] \
                deck     [hold_deck $point $models_header $netlist] \
                init     $init \
                required [hold_figures]]
    }
    set results [::hullpath::spice::run_jobs $jobs \
        -workers [expr {min($workers, [::hullpath::spice::cores])}]]

    # figures
    set rows {}
    foreach point $points {
        set number [dict get $point number]
        foreach part {sweep hold} {
            set result [dict get $results $number/$part]
            if {[dict get $result status] ne "ok"} {
                regsub {^hullpath: } [dict get $result message] "" message
                error "hullpath: bitcell bench [label $point], $part run: $message"
            }
        }
        set sweep [dict get $results $number/sweep]
        lappend rows [figures $point [file dirname [dict get $sweep deck]] \
            [dict get $sweep figures] [dict get $results $number/hold figures]]
    }
    set columns {run process temp_c vdda_v vwl_v read_zero_mv read_one_mv
        write_zero_v write_one_v leak_one_na leak_zero_na}
    ::hullpath::report::write_csv [file join $folder points.csv] $columns $rows

    set read  [least [concat {*}[lmap row $rows {
        list [dict get $row read_zero_mv] [dict get $row read_one_mv]
    }]]]
    set write [least [concat {*}[lmap row $rows {
        list [dict get $row write_zero_v] [dict get $row write_one_v]
    }]]]
    set leak  [::tcl::mathfunc::max {*}[concat {*}[lmap row $rows {
        list [dict get $row leak_one_na] [dict get $row leak_zero_na]
    }]]]
    puts "read_margin_mv = $read"
    puts "write_trip_v = $write"
    puts "cell_leakage_na = $leak"
}

if {[catch {::bitcell::main} message]} {
    if {![string match "hullpath: *" $message]} {
        set message "hullpath: bitcell bench stopped: [::hullpath::spice::one_line $message]"
    }
    puts stderr $message
    exit 1
}
