# ============================================================================
# pick_tables.tcl  pick screens and length settings as Markdown tables
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hullpath::report

set usage "usage: tclsh reports/pick_tables.tcl screens SCREENS.csv | lengths FOLDER"

proc table {shown rows} {
    ::hullpath::report::markdown $shown $rows
}

proc read_table {path} {
    if {[catch {::hullpath::report::read_csv $path} table]} {
        puts stderr $table
        exit 1
    }
    return $table
}

# ---------------------------------------------------------------- screens

# column                   heading
set screens {
    n                        n
    k                        k
    delay_ns_slow_cold       {delay ss -40 C (ns)}
    delay_ns_slow_hot        {delay ss 125 C (ns)}
    rise_ps                  {rise ss (ps)}
    energy_pj                {energy tt (pJ)}
    leakage_ua               {leakage ff (uA)}
    verdict                  verdict
    hull                     hull
    pick                     pick
}

# ---------------------------------------------------------------- lengths

# column                   heading
set settings {
    setting                  setting
    nmos_length_um           {nmos L (um)}
    pmos_length_wordline_um  {word-line pmos L (um)}
    pmos_length_other_um     {other pmos L (um)}
    passing                  {passing candidates}
    outcome                  pick
}

# column                   heading
set per_setting {
    n                        n
    k                        k
    delay_ns_slow_cold       {delay ss -40 C (ns)}
    delay_ns_slow_hot        {delay ss 125 C (ns)}
    leakage_ua               {leakage ff (uA)}
    verdict                  verdict
    misses_rows              {rows missed}
}

# ---------------------------------------------------------------- main

if {[llength $argv] != 2} {
    puts stderr $usage
    exit 1
}
lassign $argv mode path
switch -- $mode {
    screens {
        lassign [read_table $path] columns rows
        puts [table $screens $rows]
    }
    lengths {
        lassign [read_table [file join $path settings.csv]] columns rows
        set shown {}
        set parts {}
        foreach row $rows {
            set name [dict get $row setting]
            lassign [read_table [file join $path $name screens.csv]] columns screened
            set passing 0
            foreach candidate $screened {
                if {[dict get $candidate verdict] eq "pass"} {
                    incr passing
                }
            }
            dict set row passing $passing
            if {![regexp {^r[0-9]+_c[0-9]+_} [dict get $row outcome]]} {
                dict set row outcome none
            }
            lappend shown $row
            set screened [lmap candidate $screened {
                set missed [lmap miss [split [dict get $candidate misses] ";"] {
                    lindex [string trim $miss] 0
                }]
                dict set candidate misses_rows [join $missed {, }]
            }]
            lappend parts "Setting $name:" "" [table $per_setting $screened] ""
        }
        puts [table $settings $shown]
        puts ""
        puts [join $parts \n]
    }
    default {
        puts stderr $usage
        exit 1
    }
}
