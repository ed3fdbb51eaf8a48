# ============================================================================
# margin.test  bitcell read margin, write trip and open loops
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::kit
package require hullpath::spice
package require hullpath::margin

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set margin_root   [file dirname [file dirname [file normalize [info script]]]]
set margin_cases  [file join $margin_root tests cases margin]
set margin_models {sky130_fd_pr__nfet_01v8 nmos sky130_fd_pr__pfet_01v8 pmos}
# Run folders left by an interrupted run would hide a folder never made.
file delete -force [file join [temporaryDirectory] margin_runs]
set margin_runs   [makeDirectory margin_runs]

# ---------------------------------------------------------------- helpers

proc margin_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc margin_table {name {names {v-sweep qb q}}} {
    ::hullpath::margin::read_table [file join $::margin_cases $name.txt] $names
}

# Forward and backward curves of a case table, both read against its sweep.
proc margin_curves {name} {
    set table [margin_table $name]
    set sweep [dict get $table v-sweep]
    list \
        [lmap input $sweep output [dict get $table qb] {list $input $output}] \
        [lmap input $sweep output [dict get $table q] {list $input $output}]
}

proc margin_rounded {lobes} {
    dict map {key value} $lobes {format %.4f $value}
}

proc margin_lobes {name {order forward}} {
    lassign [margin_curves $name] forward backward
    if {$order eq "swapped"} {
        lassign [list $backward $forward] forward backward
    }
    margin_rounded [::hullpath::margin::butterfly $forward $backward $name]
}

proc margin_trip {name} {
    set table [margin_table $name {v-sweep q qb}]
    format %.4f [::hullpath::margin::write_trip [dict get $table v-sweep] \
        [dict get $table q] [dict get $table qb] $name]
}

proc margin_open {name storage} {
    set path [file join $::margin_cases $name.spice]
    ::hullpath::margin::open_loops [margin_text $path] $path bitcell_tile $storage $::margin_models
}

proc margin_header {name library to {temp -40}} {
    set path [file join $::margin_cases $name.spice]
    set text [string map [list @LIB@ [file dirname $library] @PDK_ROOT@ $::env(PDK_ROOT)] \
        [margin_text $path]]
    ::hullpath::margin::corner_header $text $path $library tt $to $temp
}

# ---------------------------------------------------------------- butterfly

test margin-ideal-step {ideal inverters stepping at half the supply give half of it in each lobe} -body {
    margin_lobes ideal_step
} -result {zero 0.5000 one 0.5000 margin 0.5000}

test margin-unequal-lobes {the smaller lobe is the margin} -body {
    margin_lobes unequal_lobes
} -result {zero 0.4000 one 0.5000 margin 0.4000}

test margin-unequal-swapped {with the inverters swapped the smaller lobe still wins} -body {
    margin_lobes unequal_lobes swapped
} -result {zero 0.5000 one 0.4000 margin 0.4000}

test margin-downward-sweep {curves given from the top of the sweep down read the same} -body {
    lassign [margin_curves unequal_lobes] forward backward
    margin_rounded [::hullpath::margin::butterfly [lreverse $forward] [lreverse $backward]]
} -result {zero 0.4000 one 0.5000 margin 0.4000}

test margin-thin-lobe {a low level just under the other trip point opens a thin lobe} -body {
    margin_lobes thin_lobe
} -result {zero 0.5000 one 0.0100 margin 0.0100}

test margin-one-lobe {a cell that cannot hold a one has a margin of zero} -body {
    margin_lobes one_lobe
} -result {zero 0.5000 one 0.0000 margin 0.0000}

test margin-folding-curve {a curve that folds back along the diagonal fails} -body {
    margin_lobes turning_curve
} -returnCodes error -match glob -result {hullpath: turning_curve forward curve turns back at point 3 (input 3.00000000e-01, output 9.90000000e-01)}

test margin-garbled-point {a curve point that is not a number fails} -body {
    ::hullpath::margin::butterfly {{0 1} {0.5 x} {1 0}} {{0 1} {1 0}} cell
} -returnCodes error -result {hullpath: cell forward curve point 2 is '0.5 x', not an input and an output in volts}

test margin-short-curve {a curve of one point fails} -body {
    ::hullpath::margin::butterfly {{0 1}} {{0 1} {1 0}} cell
} -returnCodes error -result {hullpath: cell forward curve has 1 points, fewer than two}

test margin-other-span {curves over different inputs fail} -body {
    lassign [margin_curves ideal_step] forward backward
    ::hullpath::margin::butterfly $forward [lrange $backward 0 end-1] cell
} -returnCodes error -match glob -result {hullpath: cell curves span different inputs, *}

# ---------------------------------------------------------------- write trip

test margin-write-trip {the trip lies where the nodes cross, between two points} -body {
    margin_trip write_trip
} -result 0.3000

test margin-write-at-end {nodes that meet at the last point trip there} -body {
    margin_trip trips_at_end
} -result 0.0000

test margin-write-never {a node 0.1 mV above its complement at the last point never trips} -body {
    margin_trip never_trips
} -returnCodes error -result {hullpath: never_trips never trips, down to a bit line of 0.00000000e+00 V}

test margin-write-no-state {a cell that starts in the other state fails} -body {
    set table [margin_table write_trip {v-sweep q qb}]
    ::hullpath::margin::write_trip [dict get $table v-sweep] [dict get $table qb] \
        [dict get $table q] cell
} -returnCodes error -match glob -result {hullpath: cell does not hold its state at the start of the sweep *}

test margin-write-rising {a bit line that does not fall fails} -body {
    ::hullpath::margin::write_trip {0 0.5 1} {1 1 0} {0 0 1} cell
} -returnCodes error -result {hullpath: cell bit line does not fall at point 2}

test margin-write-lengths {node columns shorter than the bit line fail} -body {
    ::hullpath::margin::write_trip {1 0.5 0} {1 0} {0 1} cell
} -returnCodes error -match glob -result {hullpath: cell has 3 bit-line points but 2 and 2 node points}

# ---------------------------------------------------------------- mismatch

# One normal draw lies beyond one standard deviation with a chance of
# 0.1587, and 4.57 standard deviations leave 1% for 4,096 draws.
test margin-tail-one {one draw beyond one sigma has a chance of 0.1587} -body {
    format %.4f [::hullpath::margin::tail_sigmas 1 0.15865525393145707]
} -result 1.0000

test margin-tail-array {4,096 draws with a chance of 1% need 4.57 sigma} -body {
    format %.2f [::hullpath::margin::tail_sigmas 4096 0.01]
} -result 4.57

test margin-tail-more-draws {more draws need more sigma} -body {
    expr {[::hullpath::margin::tail_sigmas 4097 0.01] > [::hullpath::margin::tail_sigmas 4096 0.01]}
} -result 1

test margin-tail-bad-chance {a chance of 1 or 0 fails} -body {
    list [catch {::hullpath::margin::tail_sigmas 4096 1} one] $one \
        [catch {::hullpath::margin::tail_sigmas 4096 0} zero] $zero
} -result {1 {hullpath: a chance of 1 does not lie between 0 and 1} 1 {hullpath: a chance of 0 does not lie between 0 and 1}}

test margin-tail-bad-draws {no draws fails} -body {
    ::hullpath::margin::tail_sigmas 0 0.01
} -returnCodes error -result {hullpath: 0 draws is not a whole number of at least one}

test margin-spread-hand {mean, deviation and the needed figure of four samples} -body {
    set found [::hullpath::margin::spread {1 2 3 4} 3 2]
    lmap key {mean deviation least drop needed} {format %.4f [dict get $found $key]}
} -result {2.5000 1.2910 1.0000 0.5000 3.0820}

# By hand: 0 9 10 10 11 has a mean of 8, a sample deviation of 4.528 and
# a skew of -1.409, and its least sample lies 1.767 deviations down.
test margin-spread-skew {a long low tail gives a negative skew and a deep least sample} -body {
    set low  [::hullpath::margin::spread {0 9 10 10 11} 10 1]
    set high [::hullpath::margin::spread {20 11 10 10 9} 10 1]
    list [expr {[dict get $low skew] < -1}] [expr {[dict get $high skew] > 1}] \
        [format %.3f [dict get $low depth]] [format %.3f [dict get $high depth]]
} -result {1 1 1.767 0.663}

test margin-spread-flat {equal samples give no skew and no depth} -body {
    set found [::hullpath::margin::spread {2 2 2} 2 3]
    lmap key {deviation skew depth needed} {dict get $found $key}
} -result {0.0 0.0 0.0 0.0}

test margin-spread-order {the least sample is found in either order} -body {
    list [dict get [::hullpath::margin::spread {5 1 9} 5 1] least] \
        [dict get [::hullpath::margin::spread {9 1 5} 5 1] least]
} -result {1 1}

test margin-spread-high-mean {a mean above the nominal adds nothing} -body {
    set found [::hullpath::margin::spread {4 5 6} 4 2]
    list [dict get $found drop] [dict get $found needed]
} -result {0.0 2.0}

test margin-spread-few {two samples fail} -body {
    ::hullpath::margin::spread {1 2} 1 1 read
} -returnCodes error -result {hullpath: read has 2 samples, fewer than three}

test margin-spread-garbled {a sample that is not a number fails} -body {
    ::hullpath::margin::spread {1 2 NaN} 1 1 read
} -returnCodes error -result {hullpath: read sample point 3 is 'NaN', not a finite number}

# ---------------------------------------------------------------- ngspice tables

test margin-table-columns {a table gives each named column} -body {
    set table [margin_table write_trip {v-sweep q qb}]
    list [dict keys $table] [llength [dict get $table q]] [lindex [dict get $table qb] end]
} -result {{v-sweep q qb} 6 1.00000000e+00}

test margin-table-missing {a table that ngspice never wrote fails} -body {
    margin_table absent
} -returnCodes error -match glob -result {hullpath: cannot read ngspice table *absent.txt}

test margin-table-empty {an empty table fails} -body {
    margin_table empty
} -returnCodes error -match glob -result {hullpath: ngspice table *empty.txt is empty}

test margin-table-garbled {a value that is not a number fails naming its line} -body {
    margin_table garbled_table {v-sweep q qb}
} -returnCodes error -match glob -result {hullpath: ngspice table *garbled_table.txt line 4 is not 3 finite numbers: 0.00000000e+00  nan *}

test margin-table-short-row {a row with a value missing fails} -body {
    margin_table short_row {v-sweep q qb}
} -returnCodes error -match glob -result {hullpath: ngspice table *short_row.txt line 3 is not 3 finite numbers: *}

test margin-table-names {a table of other vectors fails} -body {
    margin_table other_names {v-sweep q qb}
} -returnCodes error -match glob -result {hullpath: ngspice table *other_names.txt line 1 names 'v-sweep v(xw.q) v(xw.qb)', not 'v-sweep q qb'}

test margin-table-one-point {a table of one point fails} -body {
    margin_table one_point {v-sweep q qb}
} -returnCodes error -match glob -result {hullpath: ngspice table *one_point.txt has 1 points, fewer than two}

# ---------------------------------------------------------------- open loops

# Sizes follow the kit and are left out of the comparison.
test margin-open-bitcell {the schematic bitcell's gates move to the new inputs} -body {
    set path [file join $margin_root cells sky130 bitcell.spice]
    set text [::hullpath::margin::open_loops [margin_text $path] $path bitcell Q $margin_models]
    lmap line [split [string trim $text] \n] {
        if {[regexp {^\.subckt} $line]} {
            set line
        } elseif {[regexp {^(XMN|XMP)} $line]} {
            lrange $line 0 5
        } else {
            continue
        }
    }
} -result {{.subckt bitcell_open BL BLB WL VDD VSS q qb q_in qb_in} {XMNQ Q qb_in VSS VSS sky130_fd_pr__nfet_01v8} {XMNQB QB q_in VSS VSS sky130_fd_pr__nfet_01v8} {XMPQ Q qb_in VDD VDD sky130_fd_pr__pfet_01v8} {XMPQB QB q_in VDD VDD sky130_fd_pr__pfet_01v8}}

test margin-open-tile {every cell of the tile opens, and the capacitors stay} -body {
    set text [margin_open tile {xr0c0_q xr0c1_q xr1c0_q xr1c1_q}]
    list [lrange [lindex [split $text \n] 0] 0 1] [llength [lindex [split $text \n] 0]] \
        [regexp -all -line {^X\S+ \S+ \S+_q_in } $text] \
        [regexp -all -line {^X\S+ \S+ \S+_qb_in } $text] \
        [regexp -all -line {^Cw} $text] [regexp -all -line {^X\S+ \S+ xr\d+c\d+_qb? } $text]
} -result {{.subckt bitcell_tile_open} 26 8 8 4 0}

test margin-missing-device {a cell without its pullup fails} -body {
    margin_open missing_device {xr0c0_q}
} -returnCodes error -match glob -result {hullpath: *missing_device.spice subckt bitcell_tile net xr0c0_q drives the gates of X21, not one pulldown and one pullup of xr0c0_qb}

test margin-extra-device {a second pulldown on a storage node fails} -body {
    margin_open extra_device {xr1c1_q xr0c0_q}
} -returnCodes error -match glob -result {hullpath: *extra_device.spice subckt bitcell_tile net xr0c0_q joins the diffusion of X6, X17, X19, X24, not one access device, one pulldown and one pullup}

test margin-hierarchical {a netlist of subcells fails} -body {
    set path [file join $margin_root cells sky130 bitcell_tile.spice]
    ::hullpath::margin::open_loops [margin_text $path] $path bitcell_tile xr0c0_q $margin_models
} -returnCodes error -match glob -result {hullpath: *bitcell_tile.spice line * is not a transistor of the kit (Xr0c0 of bitcell); the netlist must be flat}

test margin-no-net {a cell that the tile lacks fails} -body {
    margin_open tile {xr2c0_q}
} -returnCodes error -match glob -result {hullpath: *tile.spice subckt bitcell_tile has no net xr2c0_q}

test margin-no-subckt {a netlist without the subckt fails} -body {
    set path [file join $margin_cases tile.spice]
    ::hullpath::margin::open_loops [margin_text $path] $path bitcell_array xr0c0_q $margin_models
} -returnCodes error -match glob -result {hullpath: *tile.spice has no subckt bitcell_array}

# ---------------------------------------------------------------- model sections

test margin-header-section {a header of one section turns to another, includes only} -body {
    set library [file join $margin_cases models.lib.spice]
    set text [margin_header header_tt $library sf]
    lmap line [split $text \n] {
        if {![regexp {^\.(include|temp|param|option)} $line]} continue
        string map [list $margin_cases CASES] $line
    }
} -result {{.param MC_MM_SWITCH=0} {.include CASES/continuous/parameters_fet_sf.spice} {.include CASES/continuous/models_fet.spice} {.include CASES/corners/sf.spice} {.option seed=1} {.temp -40} {.param vdd=1.8}}

test margin-header-pdk {the SKY130 sign-off header turns to section fs and keeps nothing of tt} -body {
    set kit [::hullpath::kit::load sky130]
    set library [file join $::env(PDK_ROOT) [dict get $kit pdk] [dict get $kit model_lib]]
    set text [margin_header header_pdk $library fs 125]
    list [regexp -all -line {^\.include .*(_tt\.|/tt[./])} $text] \
        [regexp -all -line {^\.include .*(_fs\.spice|/fs\.spice|/fs/specialized_cells\.spice)$} $text] \
        [regexp -all -line {^\.include } $text] [regexp -all -line {^\.temp 125$} $text]
} -result {0 3 13 1}

test margin-header-parameter {sections that differ in a parameter fail} -body {
    margin_header header_tt [file join $margin_cases models.lib.spice] tt_mm
} -returnCodes error -match glob -result {hullpath: model library *models.lib.spice sections tt and tt_mm differ in '.param MC_MM_SWITCH=0', which is not an include}

test margin-header-lib {a header that loads its section with .lib fails} -body {
    margin_header header_lib [file join $margin_cases models.lib.spice] sf
} -returnCodes error -match glob -result {hullpath: *header_lib.spice holds '.include *parameters_fet_tt.spice' 0 times, not once; it is not a header of section tt}

test margin-header-no-section {a section the library lacks fails} -body {
    margin_header header_tt [file join $margin_cases models.lib.spice] xx
} -returnCodes error -match glob -result {hullpath: model library *models.lib.spice has no section xx}

test margin-header-open-section {a section without its end fails} -body {
    margin_header header_tt [file join $margin_cases models.lib.spice] open
} -returnCodes error -match glob -result {hullpath: model library *models.lib.spice section open has no .endl}

test margin-header-two-temps {a header with two temperatures fails} -body {
    margin_header header_two_temps [file join $margin_cases models.lib.spice] sf
} -returnCodes error -match glob -result {hullpath: *header_two_temps.spice has 2 .temp lines, not one}

test margin-header-no-library {a model library that cannot be read fails} -body {
    margin_header header_tt [file join $margin_cases absent.lib.spice] sf
} -returnCodes error -match glob -result {hullpath: cannot read model library *absent.lib.spice}

# ---------------------------------------------------------------- simulations

# Three ngspice runs on the schematic bitcell. The read runs stand at the
# bench's worst read point, the write run at its worst write point.
set margin_kit     [::hullpath::kit::load sky130]
set margin_library [file join $::env(PDK_ROOT) [dict get $margin_kit pdk] \
    [dict get $margin_kit model_lib]]
set margin_path    [file join $margin_root cells sky130 bitcell.spice]
set margin_bitcell [::hullpath::margin::open_loops [margin_text $margin_path] $margin_path \
    bitcell Q $margin_models]

proc margin_head {title process temp array wordline} {
    list \
        "* $title" \
        ".lib $::margin_library $process" \
        ".temp $temp" \
        ".include $::margin_path" \
        $::margin_bitcell \
        "VDDA vdda 0 $array" \
        "VWL  wl   0 $wordline"
}

proc margin_butterfly_deck {} {
    set lines [margin_head "butterfly of the open bitcell" sf 125 1.6 1.95]
    lappend lines \
        "VSWEEP sweep 0 1.6" \
        "XOPEN vdda vdda wl vdda 0 q qb sweep sweep bitcell_open" \
        ".dc VSWEEP 1.6 0 -0.001" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "let out_q = v(q)" \
        "let out_qb = v(qb)" \
        "wrdata table.txt out_q out_qb" \
        "let sweep_points = length(v(sweep))" \
        "print sweep_points" \
        ".endc" \
        ".end"
    join $lines \n
}

# Seevinck's noise sources: each inverter's input is its driving node
# moved by the trial voltage towards the other state. The bisection runs
# in ngspice, where each op starts again from the nodesets.
proc margin_noise_deck {} {
    set lines [margin_head "noise sources on the open bitcell" sf 125 1.6 1.95]
    lappend lines \
        "XZERO vdda vdda wl vdda 0 zq zqb zq_in zqb_in bitcell_open" \
        "VZQ   zq_in  zq     0" \
        "VZQB  zqb    zqb_in 0" \
        "XONE  vdda vdda wl vdda 0 oq oqb oq_in oqb_in bitcell_open" \
        "VOQ   oq     oq_in  0" \
        "VOQB  oqb_in oqb    0" \
        ".nodeset v(zq)=0 v(zqb)=1.6 v(oq)=1.6 v(oqb)=0" \
        ".control"
    foreach {state holding other} {zero zqb zq one oq oqb} {
        set prefix [string index $holding 0]
        lappend lines \
            "set low = 0" \
            "set high = 0.8" \
            "repeat 16" \
            "  let trial = (\$low + \$high) / 2" \
            "  set trial = \"\$&trial\"" \
            "  alter V${prefix}Q dc = \$trial" \
            "  alter V${prefix}QB dc = \$trial" \
            "  op" \
            "  let held = v($holding) - v($other)" \
            "  if held > 0" \
            "    set low = \"\$trial\"" \
            "  else" \
            "    set high = \"\$trial\"" \
            "  end" \
            "end" \
            "echo noise_$state = \$low" \
            "echo flips_$state = \$high" \
            "alter V${prefix}Q dc = 0" \
            "alter V${prefix}QB dc = 0"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# A write of a zero at the worst write point, swept in DC and ramped over
# 2 us in a transient, about 1 mV per ns.
proc margin_write_deck {} {
    set lines [margin_head "write of a zero, swept and ramped" fs 125 1.95 1.6]
    lappend lines \
        "VBL bl 0 dc 1.95 pwl(0 1.95 10n 1.95 2010n 0)" \
        "XCELL bl vdda wl vdda 0 bitcell" \
        ".nodeset v(xcell.q)=1.95 v(xcell.qb)=0" \
        ".ic v(xcell.q)=1.95 v(xcell.qb)=0" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc VBL 1.95 0 -0.001" \
        "let write_q = v(xcell.q)" \
        "let write_qb = v(xcell.qb)" \
        "wrdata table.txt write_q write_qb" \
        "tran 0.1n 2010n 0 1n" \
        "meas tran ramp_trip find v(bl) when v(xcell.q)=v(xcell.qb)" \
        ".endc" \
        ".end"
    join $lines \n
}

set margin_init [list "set ngbehavior=[dict get $margin_kit ngspice_behavior]" "set num_threads=1"]
set margin_jobs {}
foreach {name deck required} [list \
        butterfly [margin_butterfly_deck] {sweep_points} \
        noise     [margin_noise_deck]     {noise_zero flips_zero noise_one flips_one} \
        write     [margin_write_deck]     {ramp_trip}] {
    lappend margin_jobs [dict create name $name folder [file join $margin_runs $name] \
        deck $deck init $margin_init required $required]
}
set margin_failure ""
if {[catch {::hullpath::spice::run_jobs $margin_jobs \
        -workers [expr {min(3, [::hullpath::spice::cores])}]} margin_results]} {
    set margin_failure $margin_results
}

# The figures of one run, or its failure.
proc margin_run {name} {
    if {$::margin_failure ne ""} {
        error $::margin_failure
    }
    set result [dict get $::margin_results $name]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    return $result
}

proc margin_near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

test margin-noise-sources {Seevinck's noise sources agree with the butterfly within 5% in each lobe} -body {
    set run   [margin_run butterfly]
    set table [::hullpath::margin::read_table \
        [file join [file dirname [dict get $run deck]] table.txt] {v-sweep out_q out_qb}]
    set sweep [dict get $table v-sweep]
    set lobes [::hullpath::margin::butterfly \
        [lmap input $sweep output [dict get $table out_qb] {list $input $output}] \
        [lmap input $sweep output [dict get $table out_q] {list $input $output}] bitcell]
    set noise [dict get [margin_run noise] figures]
    list \
        [margin_near [dict get $noise noise_zero] [dict get $lobes zero] 0.05] \
        [margin_near [dict get $noise noise_one] [dict get $lobes one] 0.05] \
        [expr {[dict get $noise flips_zero] - [dict get $noise noise_zero] < 1e-4}] \
        [expr {[dict get $lobes margin] > 0.05}]
} -result {1 1 1 1}

test margin-write-ramp {the swept write trip agrees with a slow ramp within 5%} -body {
    set run   [margin_run write]
    set table [::hullpath::margin::read_table \
        [file join [file dirname [dict get $run deck]] table.txt] {v-sweep write_q write_qb}]
    set trip  [::hullpath::margin::write_trip [dict get $table v-sweep] \
        [dict get $table write_q] [dict get $table write_qb] write]
    list [margin_near $trip [dict get $run figures ramp_trip] 0.05] [expr {$trip > 0.05}]
} -result {1 1}

removeDirectory margin_runs
