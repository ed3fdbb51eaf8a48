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

if {[catch {::hullpath::report::markdown $shown $rows} text]} {
    puts stderr $text
    exit 1
}
puts $text
