# ============================================================================
# sweep.tcl  every candidate of every shape at every corner
# ============================================================================

package require Tcl 8.6
package require hullpath::kit
package require hullpath::shapes
package require hullpath::logic
package require hullpath::netlist
package require hullpath::spice
package require hullpath::energy
package require hullpath::report
package require hullpath::hull
package require hullpath::plot
package require hullpath::guard

namespace eval ::hullpath::sweep {
    variable chain_values {0 1 1.5 2}

    # file           called
    variable outputs {
        candidates.csv   "candidate table"
        candidates.json  "candidate table"
        hull.png         "hull plot"
        hull.dat         "plot data"
        hull.gp          "plot script"
    }
}

# ---------------------------------------------------------------- candidates

# Every (n, k) of every shape. With three row bits the predecode lines are
# the word lines, so n is 0 there.
proc ::hullpath::sweep::candidates {shapes} {
    variable chain_values
    set result {}
    foreach shape $shapes {
        set ns [expr {[dict get $shape r] == 3 ? {0} : $chain_values}]
        foreach n $ns {
            foreach k $chain_values {
                lappend result [dict merge $shape [dict create n $n k $k]]
            }
        }
    }
    return $result
}

proc ::hullpath::sweep::label {candidate} {
    dict with candidate {
        return "r${r}_c${c}_n${n}_k${k}"
    }
}

proc ::hullpath::sweep::structure {decoder} {
    join [dict get $decoder groups] +
}

# ---------------------------------------------------------------- columns

proc ::hullpath::sweep::columns {corners} {
    set columns {r c n k structure cells_per_line devices keys}
    foreach corner $corners {
        lappend columns delay_ns_$corner rise_ps_$corner energy_pj_$corner \
            nonswitching_pj_$corner
    }
    lappend columns leakage_ua hull status note
}

# ---------------------------------------------------------------- results

# Figures of one access run. A run that has not settled by the cap is too
# slow, which is a property of the candidate and not an error.
proc ::hullpath::sweep::access_figures {path result vdd} {
    set where [dict get $result deck]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    set figures [dict get $result figures]
    set band [expr {$::hullpath::netlist::band * $vdd}]
    set away [::hullpath::energy::figure $figures start_away $where]
    if {$away >= $band} {
        error "hullpath: $where starts [format %.3g $away] V away from the decoder's logic state"
    }
    set settled [::hullpath::energy::figure $figures settled $where]
    if {$settled == 0} {
        return [dict create settled 0]
    }
    if {$settled != 1} {
        error "hullpath: $where gives settled '$settled', not 0 or 1"
    }
    set delay [::hullpath::energy::figure $figures delay_s $where]
    set rise  [::hullpath::energy::figure $figures rise_s $where]
    if {$delay <= 0 || $rise <= 0} {
        error "hullpath: $where gives a delay of $delay s and a rise of $rise s, which are not positive"
    }
    set energy [::hullpath::energy::access [dict get $path meters] $figures $vdd $where]
    dict create settled 1 delay_ns [expr {$delay * 1e9}] rise_ps [expr {$rise * 1e12}] \
        energy_pj [dict get $energy energy_pj] \
        nonswitching_pj [dict get $energy nonswitching_pj]
}

proc ::hullpath::sweep::leak_figures {path result vdd} {
    set where [dict get $result deck]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    set figures [dict get $result figures]
    set ones  [::hullpath::energy::figure $figures line_ones $where]
    set zeros [::hullpath::energy::figure $figures line_zeros $where]
    if {$ones > $vdd / 2.0 || $zeros < $vdd / 2.0} {
        error "hullpath: $where holds word line 0 at $ones V with all ones and $zeros V with all zeros"
    }
    ::hullpath::energy::leakage [dict get $path meters] $figures $where
}

proc ::hullpath::sweep::round {value digits} {
    format %.${digits}g $value
}

# The figures of one access run, or an empty dict when the run is missing,
# failed or has not settled. The row's status and notes take the reason.
proc ::hullpath::sweep::access_outcome {results name path vdd where status_name notes_name} {
    upvar 1 $status_name status $notes_name notes
    if {![dict exists $results $name]} {
        set status error
        lappend notes "hullpath: no run of $where"
        return {}
    }
    if {[catch {access_figures $path [dict get $results $name] $vdd} figures]} {
        set status error
        lappend notes $figures
        return {}
    }
    if {![dict get $figures settled]} {
        if {$status eq "ok"} {
            set status too_slow
        }
        lappend notes "not settled by $::hullpath::netlist::stop_ns ns at [lindex $where end]"
        return {}
    }
    return $figures
}

# ---------------------------------------------------------------- candidate

# ngspice, the PDK and the kit's model file, before any deck is written.
proc ::hullpath::sweep::check_setup {kit} {
    ::hullpath::spice::check_ngspice
    ::hullpath::kit::model_file $kit
}

# The PDK folder and model file that the decks name, as absolute paths.
proc ::hullpath::sweep::sources {kit} {
    dict create pdk_folder [file normalize [file join $::env(PDK_ROOT) [dict get $kit pdk]]] \
        model_file [::hullpath::kit::model_path $kit]
}

# The first reason in the note of the first row, without its prefix.
proc ::hullpath::sweep::first_error {rows} {
    set note [dict get [lindex $rows 0] note]
    set end  [string first "; " $note]
    if {$end >= 0} {
        set note [string range $note 0 $end-1]
    }
    regsub {^hullpath: } $note {}
}

# The path netlist of one candidate, with the decoder structure it used.
proc ::hullpath::sweep::candidate_path {kit candidate} {
    set decoder [::hullpath::logic::decoder [dict get $candidate r] \
        [dict get $candidate n] [dict get $candidate k]]
    set path    [::hullpath::netlist::path $kit $candidate $decoder]
    if {[llength [dict get $path misloaded]]} {
        lassign [lindex [dict get $path misloaded] 0] net present real
        error "hullpath: the path netlist of [label $candidate] hangs $present readers on\
            $net, which has $real"
    }
    dict set path structure [structure $decoder]
    return $path
}

# The path netlist of one candidate, the first columns of its row, and
# its runs: one access run per corner at the nominal supply and
# temperature, and one leakage run at the fast corner, hot, high supply.
proc ::hullpath::sweep::candidate_jobs {kit candidate corners folder} {
    set label   [label $candidate]
    set path    [candidate_path $kit $candidate]
    set row [dict create r [dict get $candidate r] c [dict get $candidate c] \
        n [dict get $candidate n] k [dict get $candidate k] structure [dict get $path structure] \
        cells_per_line [dict get $candidate cells_per_line] \
        devices [dict get $path devices] keys [dict get $path keys]]

    set init [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"]
    set vdd  [dict get $kit vdd_nominal]
    set temp [dict get $kit temp_nominal]
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create name $label/$corner \
            folder [file join $folder ${label}_$corner] init $init required {start_away settled} \
            deck [::hullpath::netlist::access_deck $kit $path $corner $vdd $temp]]
    }
    lappend jobs [dict create name $label/leak \
        folder [file join $folder ${label}_leak] init $init required {line_ones line_zeros} \
        deck [::hullpath::netlist::leak_deck $kit $path [dict get $kit corner_fast] \
            [dict get $kit vdd_high] [dict get $kit temp_hot]]]
    list $path $row $jobs
}

# The rest of a candidate's row from its runs. Status is ok, too_slow or
# error, and the note says why.
proc ::hullpath::sweep::candidate_row {kit path row results label corners} {
    set vdd    [dict get $kit vdd_nominal]
    set status ok
    set notes  {}
    foreach corner $corners {
        foreach name {delay_ns rise_ps energy_pj nonswitching_pj} {
            dict set row ${name}_$corner ""
        }
        set figures [access_outcome $results $label/$corner $path $vdd "$label at $corner" \
            status notes]
        if {![dict size $figures]} {
            continue
        }
        dict set row delay_ns_$corner        [round [dict get $figures delay_ns] 5]
        dict set row rise_ps_$corner         [round [dict get $figures rise_ps] 5]
        dict set row energy_pj_$corner       [round [dict get $figures energy_pj] 5]
        dict set row nonswitching_pj_$corner [round [dict get $figures nonswitching_pj] 5]
    }
    dict set row leakage_ua ""
    if {![dict exists $results $label/leak]} {
        set status error
        lappend notes "hullpath: no leakage run of $label"
    } elseif {[catch {leak_figures $path [dict get $results $label/leak] [dict get $kit vdd_high]} leakage]} {
        set status error
        lappend notes $leakage
    } else {
        dict set row leakage_ua [round [dict get $leakage leakage_ua] 5]
    }
    dict set row status $status
    dict set row note [join $notes "; "]
    return $row
}

# ---------------------------------------------------------------- hull

# The hull is taken over the ok rows of all shapes at once. A sweep that
# lacks the typical or the slow corner has no hull, and its hull column
# is empty in every row.
proc ::hullpath::sweep::mark_hull {kit corners table} {
    set x_key   energy_pj_[dict get $kit corner_typical]
    set y_key   delay_ns_[dict get $kit corner_slow]
    set missing {}
    foreach corner [list [dict get $kit corner_typical] [dict get $kit corner_slow]] {
        if {$corner ni $corners && $corner ni $missing} {
            lappend missing $corner
        }
    }

    set ok      [lmap row $table {
        if {[dict get $row status] ne "ok"} continue
        set row
    }]
    set members {}
    if {![llength $missing]} {
        set members [::hullpath::hull::front $ok $x_key $y_key]
    }
    set on_hull [dict create]
    foreach row $members {
        dict set on_hull [label $row] 1
    }

    set marked [lmap row $table {
        if {[llength $missing] || [dict get $row status] ne "ok"} {
            dict set row hull ""
        } elseif {[dict exists $on_hull [label $row]]} {
            dict set row hull yes
        } else {
            dict set row hull no
        }
    }]
    dict create table $marked ok $ok hull $members missing $missing \
        x_key $x_key y_key $y_key
}

# ---------------------------------------------------------------- runs

# Runs the jobs of {devices job} pairs, the largest paths first, so that
# no long run is left alone at the end. Returns the results, the worker
# count and the run count.
proc ::hullpath::sweep::run_largest_first {kit sized jobs_option what candidates} {
    set jobs [lmap entry [lsort -integer -decreasing -index 0 $sized] {lindex $entry 1}]
    set workers [::hullpath::spice::workers $kit \
        {*}[expr {$jobs_option eq "" ? {} : [list $jobs_option]}]]
    puts "$what: [llength $jobs] runs of $candidates candidates on $workers workers"
    set results [::hullpath::spice::run_jobs $jobs -workers $workers \
        -progress ::hullpath::sweep::progress]
    list $results $workers [llength $jobs]
}

# ---------------------------------------------------------------- sweep

# Runs the sweep that the options describe and writes its tables. Returns
# the number of candidates with an error. Every program and path is
# checked before the first deck is written, and the out folder is held
# by its lock until the sweep ends.
proc ::hullpath::sweep::run {options} {
    variable outputs
    set kit     [dict get $options kit]
    set corners [dict get $options corners]
    set out     [dict get $options out]
    foreach corner $corners {
        if {$corner ni [dict get $kit corners]} {
            error "hullpath: corner '$corner' is not one of kit [dict get $kit name]'s corners\
                ([join [dict get $kit corners] {, }])"
        }
    }
    check_setup $kit

    # gnuplot, when the sweep can draw a hull
    if {[dict get $kit corner_typical] in $corners && [dict get $kit corner_slow] in $corners} {
        ::hullpath::plot::check_gnuplot
    }
    ::hullpath::guard::make_out $out

    set lock [::hullpath::guard::take $out]
    try {
        ::hullpath::guard::check_outputs $out $outputs
        return [simulate $options]
    } finally {
        ::hullpath::guard::release $lock
    }
}

# The runs and tables of the sweep, once its folder is held.
proc ::hullpath::sweep::simulate {options} {
    set kit     [dict get $options kit]
    set bits    [dict get $options bits]
    set word    [dict get $options word]
    set corners [dict get $options corners]
    set out     [dict get $options out]
    set started [clock milliseconds]
    set shapes  [::hullpath::shapes::list $bits $word]
    set vdd          [dict get $kit vdd_nominal]
    set temp         [dict get $kit temp_nominal]
    set leak_process [dict get $kit corner_fast]
    set leak_vdd     [dict get $kit vdd_high]
    set leak_temp    [dict get $kit temp_hot]

    # path netlists and decks
    set paths [dict create]
    set rows  [dict create]
    set sized {}
    foreach candidate [candidates $shapes] {
        set label [label $candidate]
        lassign [candidate_jobs $kit $candidate $corners [file join $out runs]] path row more
        dict set paths $label $path
        dict set rows  $label $row
        foreach job $more {
            lappend sized [list [dict get $path devices] $job]
        }
    }

    # runs
    lassign [run_largest_first $kit $sized [dict get $options jobs] sweep [dict size $rows]] \
        results workers runs

    # table
    set errors 0
    set table  {}
    dict for {label row} $rows {
        set row [candidate_row $kit [dict get $paths $label] $row $results $label $corners]
        if {[dict get $row status] eq "error"} {
            incr errors
        }
        lappend table $row
    }

    # A table of errors alone holds no figure, so the last good tables and
    # their plot are kept.
    if {$errors > 0 && $errors == [llength $table]} {
        error "hullpath: all $errors candidates of the sweep have errors, so the tables\
            in $out are kept (first: [first_error $table])"
    }
    set hull  [mark_hull $kit $corners $table]
    set table [dict get $hull table]

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set largest 0
    foreach row $table {
        set largest [expr {max($largest, [dict get $row devices])}]
    }
    set meta [dict create kit [dict get $kit name] bits $bits word $word \
        corners [join $corners ,] vdd $vdd temp $temp leak_corner $leak_process \
        leak_vdd $leak_vdd leak_temp $leak_temp runs $runs workers $workers \
        wall_s [format %.1f $seconds] largest_devices $largest errors $errors \
        {*}[sources $kit]]
    set columns [columns $corners]
    ::hullpath::report::write_csv  [file join $out candidates.csv] $columns $table
    ::hullpath::report::write_json [file join $out candidates.json] $meta $columns $table
    puts [format "sweep: %d candidates, %d errors, %d runs in %.1f s, largest path %d devices, tables in %s" \
        [llength $table] $errors $runs $seconds $largest $out]

    # hull plot
    # A plot left by an earlier sweep would not match the new tables, so
    # it is removed when this sweep has no hull.
    set missing [dict get $hull missing]
    if {[llength $missing] || ![llength [dict get $hull hull]]} {
        file delete -force {*}[lmap name {hull.png hull.dat hull.gp} {file join $out $name}]
    }
    if {[llength $missing] == 1} {
        puts "sweep: no hull, since corner $missing was not run"
    } elseif {[llength $missing]} {
        puts "sweep: no hull, since corners [join $missing { and }] were not run"
    } elseif {![llength [dict get $hull hull]]} {
        puts "sweep: no hull, since no candidate is ok"
    } else {
        set title [format "%s, %d bits of %d-bit words, energy at %s and delay at %s" \
            [dict get $kit name] $bits $word [dict get $kit corner_typical] \
            [dict get $kit corner_slow]]
        set png [::hullpath::plot::hull $out [dict get $hull ok] [dict get $hull x_key] \
            [dict get $hull y_key] [dict get $hull hull] $title]
        puts [format "sweep: %d of %d ok candidates on the hull, plot in %s" \
            [llength [dict get $hull hull]] [llength [dict get $hull ok]] $png]
    }
    return $errors
}

proc ::hullpath::sweep::progress {name result done total} {
    set figures [dict get $result figures]
    set line [format "sweep: %*d/%d %-24s %s" [string length $total] $done $total $name \
        [dict get $result status]]
    if {[dict get $result status] ne "ok"} {
        append line " [dict get $result message]"
    } elseif {[dict exists $figures delay_s] && [string is double -strict [dict get $figures delay_s]]} {
        append line [format " delay %.3f ns" [expr {[dict get $figures delay_s] * 1e9}]]
    } elseif {[dict exists $figures settled] && [dict get $figures settled] == 0} {
        append line " not settled"
    }
    puts $line
    flush stdout
}

package provide hullpath::sweep 0.1
