# ============================================================================
# bitcell_tables.tcl  bitcell bench points and spreads as Markdown tables
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hullpath::report

set usage "usage: tclsh reports/bitcell_tables.tcl points POINTS.csv | spread SUMMARY.csv"

# ---------------------------------------------------------------- points

# column         heading
set points {
    run            run
    process        process
    temp_c         {temperature (C)}
    vdda_v         {VDDA (V)}
    vwl_v          {VWL (V)}
    read_zero_mv   {read, lobe 0 (mV)}
    read_one_mv    {read, lobe 1 (mV)}
    write_zero_v   {write 0 (V)}
    write_one_v    {write 1 (V)}
    leak_one_na    {leakage, 1 held (nA)}
    leak_zero_na   {leakage, 0 held (nA)}
}

# ---------------------------------------------------------------- spread

# column         heading
set spread {
    point          point
    figure         figure
    nominal        nominal
    mean           mean
    deviation      {standard deviation}
    skew           skew
    least          {least sample}
    depth          {depth of the least (sigmas)}
    drop           {drop of the mean}
    sigmas         sigmas
    needed         needed
}

# ---------------------------------------------------------------- main

if {[llength $argv] != 2 || [lindex $argv 0] ni {points spread}} {
    puts stderr $usage
    exit 1
}
lassign $argv mode path

# The bench's own text is kept in the points table.
if {[catch {
    lassign [::hullpath::report::read_csv $path] columns rows
    if {$mode eq "points"} {
        set text [::hullpath::report::markdown $points $rows {format %s}]
    } else {
        set rows [lmap row $rows {
            dict set row figure [dict get {read {read margin (mV)} write {write trip (V)}} \
                [dict get $row figure]]
        }]
        set text [::hullpath::report::markdown $spread $rows]
    }
} message]} {
    puts stderr $message
    exit 1
}
puts $text
