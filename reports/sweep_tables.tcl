# ============================================================================
# sweep_tables.tcl  candidate table as a Markdown table
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hullpath::report

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh reports/sweep_tables.tcl CANDIDATES.csv"
    exit 1
}
if {[catch {::hullpath::report::read_csv [lindex $argv 0]} table]} {
    puts stderr $table
    exit 1
}
lassign $table columns rows

# column             heading
set shown {
    r                  r
    c                  c
    n                  n
    k                  k
    devices            devices
    delay_ns_tt        {delay tt (ns)}
    delay_ns_ss        {delay ss (ns)}
    delay_ns_ff        {delay ff (ns)}
    rise_ps_ss         {rise ss (ps)}
    energy_pj_tt       {energy tt (pJ)}
    nonswitching_pj_tt {non-switching tt (pJ)}
    leakage_ua         {leakage (uA)}
    status             status
}

proc cell {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [format [expr {abs($value) >= 100 ? "%.0f" : "%.3g"}] $value]
    }
    return $value
}

puts "| [join [dict values $shown] { | }] |"
puts "|[string repeat ---| [dict size $shown]]"
foreach row $rows {
    puts "| [join [lmap column [dict keys $shown] {cell [dict get $row $column]}] { | }] |"
}
