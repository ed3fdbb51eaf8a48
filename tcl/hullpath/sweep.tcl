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

namespace eval ::hullpath::sweep {
    variable chain_values {0 1 1.5 2}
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
    lappend columns leakage_ua status note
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

# ---------------------------------------------------------------- candidate

# The path netlist of one candidate, the first columns of its row, and
# its runs: one access run per corner at the nominal supply and
# temperature, and one leakage run at the fast corner, hot, high supply.
proc ::hullpath::sweep::candidate_jobs {kit candidate corners folder} {
    set label   [label $candidate]
    set decoder [::hullpath::logic::decoder [dict get $candidate r] \
        [dict get $candidate n] [dict get $candidate k]]
    set path    [::hullpath::netlist::path $kit $candidate $decoder]
    if {[llength [dict get $path misloaded]]} {
        lassign [lindex [dict get $path misloaded] 0] net present real
        error "hullpath: the path netlist of $label hangs $present readers on $net, which has $real"
    }
    set row [dict create r [dict get $candidate r] c [dict get $candidate c] \
        n [dict get $candidate n] k [dict get $candidate k] structure [structure $decoder] \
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
        if {![dict exists $results $label/$corner]} {
            set status error
            lappend notes "hullpath: no run of $label at $corner"
            continue
        }
        if {[catch {access_figures $path [dict get $results $label/$corner] $vdd} figures]} {
            set status error
            lappend notes $figures
            continue
        }
        if {![dict get $figures settled]} {
            if {$status eq "ok"} {
                set status too_slow
            }
            lappend notes "not settled by $::hullpath::netlist::stop_ns ns at $corner"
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

# ---------------------------------------------------------------- sweep

# Runs the sweep that the options describe and writes its tables. Returns
# the number of candidates with an error.
proc ::hullpath::sweep::run {options} {
    set kit     [dict get $options kit]
    set bits    [dict get $options bits]
    set word    [dict get $options word]
    set corners [dict get $options corners]
    set out     [dict get $options out]
    foreach corner $corners {
        if {$corner ni [dict get $kit corners]} {
            error "hullpath: corner '$corner' is not one of kit [dict get $kit name]'s corners\
                ([join [dict get $kit corners] {, }])"
        }
    }
    ::hullpath::spice::check_ngspice
    if {![info exists ::env(PDK_ROOT)]} {
        error "hullpath: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) [dict get $kit pdk] [dict get $kit model_lib]]
    if {![file readable $models]} {
        error "hullpath: kit [dict get $kit name] names model file $models, which cannot be read"
    }
    set started [clock milliseconds]
    set shapes  [::hullpath::shapes::list $bits $word]
    set vdd          [dict get $kit vdd_nominal]
    set temp         [dict get $kit temp_nominal]
    set leak_process [dict get $kit corner_fast]
    set leak_vdd     [dict get $kit vdd_high]
    set leak_temp    [dict get $kit temp_hot]

    # path netlists and decks
    set jobs  {}
    set paths [dict create]
    set rows  [dict create]
    # The largest paths start first, so that no long run is left alone at
    # the end of the sweep.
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
    set jobs [lmap entry [lsort -integer -decreasing -index 0 $sized] {lindex $entry 1}]

    # runs
    set jobs_option [dict get $options jobs]
    set workers [::hullpath::spice::workers $kit {*}[expr {$jobs_option eq "" ? {} : [list $jobs_option]}]]
    puts "sweep: [llength $jobs] runs of [dict size $rows] candidates on $workers workers"
    set results [::hullpath::spice::run_jobs $jobs -workers $workers \
        -progress ::hullpath::sweep::progress]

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

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set largest 0
    foreach row $table {
        set largest [expr {max($largest, [dict get $row devices])}]
    }
    set meta [dict create kit [dict get $kit name] bits $bits word $word \
        corners [join $corners ,] vdd $vdd temp $temp leak_corner $leak_process \
        leak_vdd $leak_vdd leak_temp $leak_temp runs [llength $jobs] workers $workers \
        wall_s [format %.1f $seconds] largest_devices $largest errors $errors]
    set columns [columns $corners]
    ::hullpath::report::write_csv  [file join $out candidates.csv] $columns $table
    ::hullpath::report::write_json [file join $out candidates.json] $meta $columns $table
    puts [format "sweep: %d candidates, %d errors, %d runs in %.1f s, largest path %d devices, tables in %s" \
        [llength $table] $errors [llength $jobs] $seconds $largest $out]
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
