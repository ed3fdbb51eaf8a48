# ============================================================================
# pick.tcl  screens at the worst conditions, the pick and predict
# ============================================================================

package require Tcl 8.6
package require hullpath::kit
package require hullpath::shapes
package require hullpath::netlist
package require hullpath::spice
package require hullpath::report
package require hullpath::limits
package require hullpath::hull
package require hullpath::sweep
package require hullpath::design
package require hullpath::guard

namespace eval ::hullpath::pick {
    # screen        corner          supply    temperature  run
    variable screens {
        slow_cold     corner_slow     vdd_low   temp_cold    access
        slow_hot      corner_slow     vdd_low   temp_hot     access
        typical_cold  corner_typical  vdd_high  temp_cold    access
        typical_hot   corner_typical  vdd_high  temp_hot     access
        fast_hot      corner_fast     vdd_high  temp_hot     leak
    }

    # row      figure      supply  screens
    variable rows {
        delay    delay_ns    low     {slow_cold slow_hot}
        rise     rise_ps     low     {slow_cold slow_hot}
        energy   energy_pj   high    {typical_cold typical_hot}
        leakage  leakage_ua  high    {fast_hot}
    }

    variable digits 4   ;# significant digits in tables and design files

    # file         called
    variable outputs {
        screens.csv   "screen table"
        screens.json  "screen table"
    }
}

# ---------------------------------------------------------------- conditions

proc ::hullpath::pick::conditions {kit} {
    variable screens
    set result [dict create]
    foreach {screen corner supply temperature run} $screens {
        dict set result $screen [dict create process [dict get $kit $corner] \
            vdd [dict get $kit $supply] temp [dict get $kit $temperature] run $run]
    }
    return $result
}

# The limit of each screened row, once its supplies and temperatures are
# known to lie in the kit's range and the screens to run at the row's own
# worst points: its lowest or highest supply, both ends of its
# temperatures, and one of its process corners.
proc ::hullpath::pick::maxima {kit limits} {
    variable rows
    set conditions [conditions $kit]
    set path       [dict get $limits path]
    set result     [dict create]
    foreach {row figure end screens} $rows {
        set maximum   [::hullpath::limits::bound $limits $row max]
        set supplies  [::hullpath::limits::points $limits $row vdd]
        set temps     [::hullpath::limits::points $limits $row temp]
        set processes [::hullpath::limits::processes $limits $row]
        foreach key {vdd temp} values [list $supplies $temps] {
            foreach value $values {
                ::hullpath::kit::check_condition $kit $key $value "$path row $row"
            }
        }
        set supply [expr {$end eq "low" ? [::tcl::mathfunc::min {*}$supplies]
                                        : [::tcl::mathfunc::max {*}$supplies]}]
        set screened {}
        foreach screen $screens {
            set at [dict get $conditions $screen]
            if {[dict get $at process] ni $processes} {
                error "hullpath: the $row screen runs at process [dict get $at process],\
                    which the $row row of $path does not hold ([join $processes {, }])"
            }
            if {[dict get $at vdd] != $supply} {
                error "hullpath: the $row screen runs at [dict get $at vdd] V, but the\
                    $row row of $path has its $end supply at $supply V"
            }
            lappend screened [dict get $at temp]
        }
        set ends [list [::tcl::mathfunc::min {*}$temps] [::tcl::mathfunc::max {*}$temps]]
        if {[lsort -real -unique $screened] ne [lsort -real -unique $ends]} {
            error "hullpath: the $row screens run at [join $screened {, }] C, but the\
                $row row of $path spans [join $ends { to }] C"
        }
        dict set result $row $maximum
    }
    return $result
}

# ---------------------------------------------------------------- screens

proc ::hullpath::pick::columns {} {
    variable rows
    set columns {r c n k structure devices}
    foreach {row figure end screens} $rows {
        foreach screen $screens {
            lappend columns ${figure}_$screen
        }
    }
    foreach {row figure end screens} $rows {
        lappend columns $figure
    }
    lappend columns status verdict misses hull pick
}

# One access run per access screen and one leakage run.
proc ::hullpath::pick::jobs {kit candidate path folder} {
    set label [::hullpath::sweep::label $candidate]
    set init  [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"]
    set jobs  {}
    dict for {screen at} [conditions $kit] {
        set process [dict get $at process]
        set vdd     [dict get $at vdd]
        set temp    [dict get $at temp]
        if {[dict get $at run] eq "access"} {
            set deck     [::hullpath::netlist::access_deck $kit $path $process $vdd $temp]
            set required {start_away settled}
        } else {
            set deck     [::hullpath::netlist::leak_deck $kit $path $process $vdd $temp]
            set required {line_ones line_zeros}
        }
        lappend jobs [dict create name $label/$screen folder [file join $folder ${label}_$screen] \
            init $init required $required deck $deck]
    }
    return $jobs
}

# The screened figures of one candidate, and the worst of each over its
# screens. Status is ok, too_slow or error, as in the sweep.
proc ::hullpath::pick::screen_row {kit candidate path results} {
    variable rows
    variable digits
    set label  [::hullpath::sweep::label $candidate]
    set row    [dict create r [dict get $candidate r] c [dict get $candidate c] \
        n [dict get $candidate n] k [dict get $candidate k] \
        structure [dict get $path structure] devices [dict get $path devices]]
    set status ok
    set notes  {}
    set found  [dict create]

    dict for {screen at} [conditions $kit] {
        set name $label/$screen
        if {[dict get $at run] eq "access"} {
            set figures [::hullpath::sweep::access_outcome $results $name $path \
                [dict get $at vdd] "$label at $screen" status notes]
            if {[dict size $figures]} {
                dict set found $screen $figures
            }
            continue
        }
        if {![dict exists $results $name]} {
            set status error
            lappend notes "hullpath: no run of $label at $screen"
        } elseif {[catch {::hullpath::sweep::leak_figures $path [dict get $results $name] \
                [dict get $at vdd]} leakage]} {
            set status error
            lappend notes $leakage
        } else {
            dict set found $screen leakage_ua [dict get $leakage leakage_ua]
        }
    }

    foreach {name figure end screens} $rows {
        set worst ""
        set whole 1
        foreach screen $screens {
            set value ""
            if {[dict exists $found $screen $figure]} {
                set value [format %.${digits}g [dict get $found $screen $figure]]
            }
            dict set row ${figure}_$screen $value
            if {$value eq ""} {
                set whole 0
            } elseif {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
        dict set row $figure [expr {$whole ? $worst : ""}]
    }
    dict set row status $status
    dict set row note   [join $notes "; "]
    return $row
}

# ---------------------------------------------------------------- verdict

# Each figure against its limit less the margin. A figure that is missing
# because the path has not settled takes no finite share. The result
# holds the misses, each as row, value and the value allowed, and the
# largest share of its allowed value that any figure takes, with its row.
proc ::hullpath::pick::judge {row maxima margin} {
    variable rows
    set misses {}
    set share  -1.0
    set worst  ""
    foreach {name figure end screens} $rows {
        set allowed [expr {[dict get $maxima $name] * (1.0 - $margin / 100.0)}]
        set value   [dict get $row $figure]
        set part    [expr {$value eq "" ? "Inf" : $value / $allowed}]
        if {$part > 1.0} {
            lappend misses [list $name $value $allowed]
        }
        if {$part > $share} {
            set share $part
            set worst $name
        }
    }
    dict create pass [expr {![llength $misses]}] misses $misses share $share row $worst
}

proc ::hullpath::pick::compare {a b} {
    foreach figure {energy_pj delay_ns} {
        set x [dict get $a $figure]
        set y [dict get $b $figure]
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# The passing row of least energy, delay breaking a tie. lsort keeps the
# order of equal rows, so that equal figures go to the candidate earlier
# in the shape table whatever the order of the input.
proc ::hullpath::pick::choose {rows} {
    set passing {}
    foreach row [::hullpath::hull::order $rows] {
        if {[dict get $row pass]} {
            lappend passing $row
        }
    }
    if {![llength $passing]} {
        return ""
    }
    lindex [lsort -command ::hullpath::pick::compare $passing] 0
}

# The row whose worst figure comes nearest its allowed value.
proc ::hullpath::pick::closest {rows} {
    set best ""
    foreach row [::hullpath::hull::order $rows] {
        if {$best eq "" || [dict get $row share] < [dict get $best share]} {
            set best $row
        }
    }
    return $best
}

# The message of a pick that finds no passing candidate.
proc ::hullpath::pick::shortfall {rows maxima margin where} {
    set near [closest $rows]
    if {$near eq ""} {
        return "hullpath: $where has no candidates"
    }
    set misses [lmap miss [dict get $near misses] {miss_text $miss $margin $maxima}]
    return "hullpath: no candidate of $where passes every screen; the closest,\
        [::hullpath::sweep::label $near], misses [join $misses {, }]"
}

proc ::hullpath::pick::miss_text {miss margin maxima} {
    lassign $miss name value allowed
    if {$value eq ""} {
        return "$name (not settled by $::hullpath::netlist::stop_ns ns)"
    }
    format "%s (%s against %.4g allowed, %s less %s%%)" $name $value $allowed \
        [dict get $maxima $name] $margin
}

# ---------------------------------------------------------------- pick

# Screens every candidate of one shape, writes the screen tables, and
# writes the design file of the pick. Returns the picked row. Every
# program and path is checked before the first deck is written, and the
# design file and the out folder are each held by a lock until the pick
# ends.
proc ::hullpath::pick::run {options} {
    variable outputs
    set kit     [dict get $options kit]
    set out     [dict get $options out]
    set shape   [::hullpath::shapes::check [dict get $options bits] [dict get $options word] \
        [dict get $options r] [dict get $options c]]
    set margin  [dict get $kit pick_margin_pct]
    if {$margin >= 100} {
        error "hullpath: kit [dict get $kit name] gives pick_margin_pct $margin, which leaves no figure allowed"
    }
    set limits  [::hullpath::limits::read [dict get $options limits]]
    set maxima  [maxima $kit $limits]
    ::hullpath::sweep::check_setup $kit

    # design file
    # Its folder is made here, since the design's lock lies beside it.
    set design [dict get $options design]
    ::hullpath::guard::check_output $design "design file"
    if {[catch {file mkdir [file dirname $design]} message]} {
        error "hullpath: cannot make the folder of design file $design:\
            [::hullpath::guard::one_line $message]"
    }

    # Two picks of other sizes or out folders may name the same design
    # file, so it is held by a lock of its own as well as the out folder.
    set design_lock [::hullpath::guard::take_file $design "design file"]
    try {
        ::hullpath::guard::make_out $out
        set lock [::hullpath::guard::take $out]
        try {
            ::hullpath::guard::check_outputs $out $outputs
            return [screen_shape $options $shape $margin $maxima]
        } finally {
            ::hullpath::guard::release $lock
        }
    } finally {
        ::hullpath::guard::release $design_lock
    }
}

# The runs, tables and design file of the pick, once its folder is held.
proc ::hullpath::pick::screen_shape {options shape margin maxima} {
    set kit     [dict get $options kit]
    set bits    [dict get $options bits]
    set word    [dict get $options word]
    set r       [dict get $options r]
    set c       [dict get $options c]
    set out     [dict get $options out]
    set command [dict get $options command]
    set started [clock milliseconds]

    # path netlists and decks
    set paths [dict create]
    set sized {}
    foreach candidate [::hullpath::sweep::candidates [list $shape]] {
        set label [::hullpath::sweep::label $candidate]
        set path  [::hullpath::sweep::candidate_path $kit $candidate]
        dict set paths $label [list $candidate $path]
        foreach job [jobs $kit $candidate $path [file join $out runs]] {
            lappend sized [list [dict get $path devices] $job]
        }
    }

    # runs
    lassign [::hullpath::sweep::run_largest_first $kit $sized [dict get $options jobs] pick \
        [dict size $paths]] results workers runs

    # verdicts
    set table  {}
    set errors 0
    dict for {label entry} $paths {
        lassign $entry candidate path
        set row [screen_row $kit $candidate $path $results]
        if {[dict get $row status] eq "error"} {
            incr errors
            set row [dict merge $row {pass 0 misses {} share Inf row ""}]
        } else {
            set row [dict merge $row [judge $row $maxima $margin]]
        }
        lappend table $row
    }
    set table [::hullpath::hull::order $table]

    # A table of errors alone holds no figure, so the last good tables are
    # kept.
    set where "shape ($r,$c) of $bits bits"
    if {$errors > 0 && $errors == [llength $table]} {
        error "hullpath: all $errors candidates of $where have errors, so the tables\
            in $out are kept (first: [::hullpath::sweep::first_error $table])"
    }

    set measured {}
    foreach row $table {
        if {[dict get $row status] eq "ok"} {
            lappend measured $row
        }
    }
    set hull [lmap row [::hullpath::hull::front $measured energy_pj delay_ns] {
        ::hullpath::sweep::label $row
    }]
    set picked [expr {$errors ? "" : [choose $table]}]
    set chosen [expr {$picked eq "" ? "" : [::hullpath::sweep::label $picked]}]

    # tables
    set rows {}
    foreach row $table {
        set label [::hullpath::sweep::label $row]
        dict set row verdict [expr {[dict get $row status] eq "error" ? "" :
                                    [dict get $row pass] ? "pass" : "fail"}]
        dict set row misses [join [lmap miss [dict get $row misses] {
            miss_text $miss $margin $maxima
        }] "; "]
        if {[dict get $row note] ne ""} {
            dict set row misses [string trimleft "[dict get $row misses]; [dict get $row note]" "; "]
        }
        dict set row hull [expr {[dict get $row status] ne "ok" ? "" :
                                 $label in $hull ? "yes" : "no"}]
        dict set row pick [expr {$label eq $chosen ? "yes" : "no"}]
        lappend rows $row
    }
    set meta [dict create kit [dict get $kit name] bits $bits word $word r $r c $c \
        margin_pct $margin limits [dict get $options limits] \
        {*}[::hullpath::sweep::sources $kit] runs $runs \
        workers $workers wall_s [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]]
    dict for {screen at} [conditions $kit] {
        dict set meta $screen "[dict get $at process] [dict get $at vdd] V [dict get $at temp] C"
    }
    dict for {row maximum} $maxima {
        dict set meta ${row}_max $maximum
    }
    ::hullpath::report::write_csv  [file join $out screens.csv] [columns] $rows
    ::hullpath::report::write_json [file join $out screens.json] $meta [columns] $rows
    foreach row $rows {
        puts [format "pick: %-16s %-8s %-4s %s" [::hullpath::sweep::label $row] \
            [dict get $row status] [dict get $row verdict] [dict get $row misses]]
    }

    # outcome
    if {$errors} {
        error "hullpath: $errors candidates of $where have errors, see [file join $out screens.csv]"
    }
    if {$picked eq ""} {
        error [shortfall $table $maxima $margin $where]
    }
    set design [dict create kit [dict get $kit name] bits $bits word $word r $r c $c \
        rows [dict get $shape rows] cells_per_line [dict get $shape cells_per_line] \
        n [dict get $picked n] k [dict get $picked k] structure [dict get $picked structure] \
        margin_pct $margin]
    foreach key $::hullpath::design::devices {
        dict set design $key [dict get $kit $key]
    }
    foreach figure {delay_ns rise_ps energy_pj leakage_ua} {
        dict set design $figure [dict get $picked $figure]
    }
    set file [dict get $options design]
    ::hullpath::report::write_whole $file [::hullpath::design::text [file tail $file] \
        "picked row decoder of kit [dict get $kit name]" $command $design]\n "design file"
    puts "pick: $chosen, written to $file"
    return $picked
}

# ---------------------------------------------------------------- predict

# The path of a design at one process, supply and temperature, with the
# word-line load of the drawn array. Its run folder is held by a lock, as
# the out folder of a sweep is.
proc ::hullpath::pick::predict {kit design process vdd temp folder} {
    if {$process ni [dict get $kit corners]} {
        error "hullpath: process '$process' is not one of kit [dict get $kit name]'s corners\
            ([join [dict get $kit corners] {, }])"
    }
    ::hullpath::sweep::check_setup $kit
    set candidate [dict create r [dict get $design r] c [dict get $design c] \
        rows [dict get $design rows] cells_per_line [dict get $design cells_per_line] \
        n [dict get $design n] k [dict get $design k]]
    set path [::hullpath::sweep::candidate_path $kit $candidate]
    set job  [dict create name predict folder $folder \
        init [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"] \
        required {start_away settled} \
        deck [::hullpath::netlist::access_deck $kit $path $process $vdd $temp]]
    ::hullpath::guard::make_out $folder
    set lock [::hullpath::guard::take $folder]
    try {
        set result [dict get [::hullpath::spice::run_jobs [list $job] -workers 1] predict]
    } finally {
        ::hullpath::guard::release $lock
    }
    set figures [::hullpath::sweep::access_figures $path $result $vdd]
    if {![dict get $figures settled]} {
        error "hullpath: the path has not settled by $::hullpath::netlist::stop_ns ns at\
            $process, $vdd V, $temp C, see [dict get $result deck]"
    }
    return $figures
}

package provide hullpath::pick 0.1
