# ============================================================================
# rowdec6_logic.test  row decoder logic check: netlist, deck, levels
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::kit
package require hullpath::limits

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set rowdec_root   [file dirname [file dirname [file normalize [info script]]]]
set rowdec_bench  [file join $rowdec_root benches sky130 rowdec6_logic.tcl]
set rowdec_cases  [file join $rowdec_root tests cases rowdec6_logic]
set rowdec_cells  [file join $rowdec_root cells sky130]
set rowdec_kit    [::hullpath::kit::load sky130]
set rowdec_limits [::hullpath::limits::read [file join $rowdec_root signoff rowdec6_sky130.limits.toml]]
set rowdec_folder [file join [temporaryDirectory] rowdec6_logic]
file delete -force $rowdec_folder
file mkdir $rowdec_folder

source $rowdec_bench
set rowdec_corner [::hullpath::truth::typical $rowdec_kit $rowdec_limits]

# ---------------------------------------------------------------- helpers

# Levels of a decoder that decodes cleanly, with the given figures set
# to other voltages.
proc rowdec_figures {{changes {}}} {
    set figures [dict create]
    for {set code 0} {$code < 64} {incr code} {
        for {set line 0} {$line < 64} {incr line} {
            dict set figures code${code}_wl$line [expr {$line == $code ? 1.8 : 0.0}]
        }
    }
    dict merge $figures $changes
}

proc rowdec_judge {{changes {}}} {
    ::rowdecoder::judge 1.8 [rowdec_figures $changes]
}

proc rowdec_worst {verdict} {
    lmap key {high high_code high_output low low_code low_output} {dict get $verdict $key}
}

proc rowdec_row {verdict code} {
    set row [lindex [dict get $verdict codes] $code]
    lmap key {high low low_output} {dict get $row $key}
}

# A result section as ngspice prints it, from the given figures.
proc rowdec_log {figures {before {}} {inside {}}} {
    set lines [list "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" {*}$before \
        $::rowdecoder::begin]
    dict for {name volts} $figures {
        lappend lines "$name = $volts"
    }
    lappend lines {*}$inside $::rowdecoder::end "Note: Simulation executed from .control section"
    join $lines \n
}

# A folder of its own holding the schematic and every netlist that it
# includes, directly or through another.
proc rowdec_copy {name} {
    set folder  [file join $::rowdec_folder $name netlists]
    file mkdir $folder
    set pending [list rowdec6.spice]
    while {[llength $pending]} {
        set pending [lassign $pending file]
        if {[file exists [file join $folder $file]]} {
            continue
        }
        file copy [file join $::rowdec_cells $file] $folder
        set channel [open [file join $folder $file] r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\.include\s+(\S+)\s*$} $line -> included]} {
                lappend pending $included
            }
        }
        close $channel
    }
    return $folder
}

# Runs the bench with the given settings in the environment and returns
# its exit status and output, standard error last.
proc rowdec_run {settings args} {
    set saved [array get ::env]
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] $::rowdec_bench {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
    list $status $output
}

# The last line of an output and the count of its lines that start with
# hullpath, which must be one for a failed run.
proc rowdec_error {output} {
    set lines [split [string trim $output] \n]
    list [lindex $lines end] [llength [lsearch -all $lines hullpath:*]]
}

# The count of table rows of addresses and the last line of an output.
proc rowdec_summary {output} {
    set lines [split [string trim $output] \n]
    list [llength [lsearch -all -regexp $lines {^\| [0-9]+ \|}]] \
        [llength [lsearch -all $lines {| worst |*}]] [lindex $lines end]
}

# ---------------------------------------------------------------- arguments

test rowdec6_logic-arguments {the bench takes one netlist and an output folder} -body {
    list [catch {::rowdecoder::arguments {}}] [catch {::rowdecoder::arguments {a.spice b.spice}}] \
        [catch {::rowdecoder::arguments {--fast a.spice}}] [catch {::rowdecoder::arguments {a.spice --out}}] \
        [::rowdecoder::arguments {a.spice}] [::rowdecoder::arguments {--out y a.spice}]
} -result {1 1 1 1 {out build/sky130/bench/rowdec6_logic netlist a.spice} {out y netlist a.spice}}

# ---------------------------------------------------------------- netlists

test rowdec6_logic-read-schematic {the committed schematic is read, with its continued port lines} -body {
    set path [file join $::rowdec_cells rowdec6.spice]
    expr {[::hullpath::truth::read_netlist $path rowdec6 $::rowdecoder::ports] eq $path}
} -result 1

test rowdec6_logic-read-extracted {a flat netlist in the form that extraction writes is read} -body {
    set path [file join $::rowdec_folder extracted.spice]
    set channel [open $path w]
    puts $channel [join [list "* rowdec6, extracted by Magic" \
        ".subckt rowdec6 a0 a1 a2 a3 a4 a5" \
        "+ [join [lmap line [lsearch -all -inline $::rowdecoder::ports wl*] {set line}]] VDD VSS" \
        "X0 wl5 XD5.CHAIN2 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=4.8 w=3.36 l=0.25" \
        "Rw0 wl5 wl5__label3xn0 165.8" "Cw0 wl5 VSS 2.9785e-17" ".ends rowdec6"] \n]
    close $channel
    expr {[::hullpath::truth::read_netlist $path rowdec6 $::rowdecoder::ports] eq $path}
} -result 1

foreach {case message} {
    truncated.spice   {*truncated.spice has no .ends for subcircuit rowdec6}
    port_order.spice  {*port_order.spice line 8 opens '.subckt rowdec6 a0 a1 a2 a3 a4 a5 wl0 wl1 wl2 wl3 wl4 wl6 wl5 *', not '.subckt rowdec6 a0 a1 a2 a3 a4 a5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 *'}
    unread.spice      {*unread.spice line 53 is not read by the logic check: the rest of this page was lost in transfer}
} {
    test rowdec6_logic-read-[file rootname $case] "the garbled netlist $case is refused" -body {
        ::hullpath::truth::read_netlist [file join $::rowdec_cases $case] rowdec6 $::rowdecoder::ports
    } -returnCodes error -match glob -result "hullpath: netlist $message"
}

test rowdec6_logic-bench-missing {a netlist that is not there fails the bench before any run} -body {
    lassign [rowdec_run {} --out [file join $::rowdec_folder missing out] \
        [file join $::rowdec_folder none.spice]] status output
    list $status {*}[rowdec_error $output] [file exists [file join $::rowdec_folder missing]]
} -match glob -result {1 {hullpath: cannot read the netlist */none.spice of rowdec6} 1 0}

test rowdec6_logic-bench-garbled {a garbled netlist fails the bench before any run} -body {
    lassign [rowdec_run {} --out [file join $::rowdec_folder garbled out] \
        [file join $::rowdec_cases truncated.spice]] status output
    list $status {*}[rowdec_error $output] [file exists [file join $::rowdec_folder garbled]]
} -match glob -result {1 {hullpath: netlist */truncated.spice has no .ends for subcircuit rowdec6} 1 0}

# ---------------------------------------------------------------- deck

# Hand count of one word line: 32 cells of 3.13 um make 100.16 um, so
# 54.39 ohm at 0.543 ohm/um and 8.724 fF at 0.0871 fF/um, half of it at
# each end beside 32 access gates.
test rowdec6_logic-deck-loads {every word line carries its pi section and 64 access gates} -body {
    set deck [::rowdecoder::deck $::rowdec_kit [file join $::rowdec_cells rowdec6.spice] $::rowdec_corner]
    list [regexp -line {^Rwl5 wl5 wl5_far 54.39$} $deck] \
        [regexp -line {^Cwl5_near wl5 0 4.362f$} $deck] \
        [regexp -line {^Cwl5_far wl5_far 0 4.362f$} $deck] \
        [regexp -line {^Xwl5_access 0 wl5 0 0 sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=32$} $deck] \
        [regexp -line {^Xwl5_far_access 0 wl5_far 0 0 sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=32$} $deck] \
        [regexp -all -line {^Rwl[0-9]+ } $deck] [regexp -all -line {^Cwl[0-9]+_(near|far) } $deck] \
        [regexp -all -line {^Xwl[0-9]+(_far)?_access .* m=32$} $deck]
} -result {1 1 1 1 1 64 128 128}

test rowdec6_logic-deck-addresses {the deck holds the netlist on DC sources and sets each address before its op} -body {
    set path [file join $::rowdec_cells rowdec6.spice]
    set deck [::rowdecoder::deck $::rowdec_kit $path $::rowdec_corner]
    set nodes [join [concat $::rowdecoder::inputs $::rowdecoder::outputs]]
    set at37  [string first "let code36_wl63 = v(wl63)" $deck]
    list [regexp -line "^\\.include [file normalize $path]\$" $deck] \
        [regexp -line {^\.lib \S+sky130\.lib\.spice tt$} $deck] \
        [regexp -line {^\.temp 27$} $deck] \
        [regexp -line "^XDUT $nodes vdd 0 rowdec6\$" $deck] \
        [regexp -all -line {^VA[0-5] a[0-5] 0 dc 0$} $deck] \
        [regexp -all -line {^op$} $deck] [regexp -all -line {^let code[0-9]+_wl[0-9]+ = v\(wl[0-9]+\)$} $deck] \
        [regexp -inline -start $at37 {(?:alter va[0-5] dc = \S+\n)+op} $deck] \
        [regexp -all -line {^setplot op[0-9]+$} $deck] [regexp -all -line {^print } $deck] \
        [regexp -line {^setplot op38\nprint code37_wl0 } $deck]
} -result {1 1 1 1 6 64 4096 {{alter va0 dc = 1.8
alter va1 dc = 0
alter va2 dc = 1.8
alter va3 dc = 0
alter va4 dc = 0
alter va5 dc = 1.8
op}} 64 512 1}

# ---------------------------------------------------------------- results

test rowdec6_logic-results-clean {every level between the marks is read and the lines around them are not} -body {
    set figures [::rowdecoder::results [rowdec_log [rowdec_figures] {"No. of Data Rows : 1"}] run.log]
    list [dict size $figures] [dict get $figures code9_wl9] [dict get $figures code9_wl10]
} -result {4096 1.8 0.0}

test rowdec6_logic-results-stray {a line in the result section that is no level fails} -body {
    ::rowdecoder::results [rowdec_log [rowdec_figures] {} {"Warning: singular matrix"}] run.log
} -returnCodes error -result {hullpath: run.log line 4099 is no word-line level: Warning: singular matrix}

test rowdec6_logic-results-refused {an unknown name, a repeat and a value that is no number fail} -body {
    lmap inside {{"code64_wl0 = 0.0"} {"code3_wl3 = 1.8"} {"code3_wl3 = 1.8V"}} {
        set figures [rowdec_figures]
        if {[string match *V* $inside]} {
            dict unset figures code3_wl3
        }
        catch {::rowdecoder::results [rowdec_log $figures {} $inside] run.log} message
        set message
    }
} -result {{hullpath: run.log line 4099 is no word-line level: code64_wl0 = 0.0} {hullpath: run.log line 4099 prints code3_wl3 a second time} {hullpath: run.log line 4098 prints code3_wl3 as '1.8V', not a finite number}}

test rowdec6_logic-results-marks {a log without its marks, or with them twice, fails} -body {
    set text [rowdec_log [rowdec_figures]]
    lmap log [list [string map [list $::rowdecoder::begin ""] $text] "$text\n$text" \
            [string map [list $::rowdecoder::begin $::rowdecoder::end $::rowdecoder::end $::rowdecoder::begin] $text]] {
        catch {::rowdecoder::results $log run.log} message
        set message
    }
} -result {{hullpath: run.log has 0 lines 'rowdec6 results begin' and 1 lines 'rowdec6 results end', not one of each in that order} {hullpath: run.log has 2 lines 'rowdec6 results begin' and 2 lines 'rowdec6 results end', not one of each in that order} {hullpath: run.log has 1 lines 'rowdec6 results begin' and 1 lines 'rowdec6 results end', not one of each in that order}}

# ---------------------------------------------------------------- judge

test rowdec6_logic-judge-clean {a clean decode passes with a row per address and its worst high and low} -body {
    set verdict [rowdec_judge]
    list [dict get $verdict failures] [dict get $verdict failed_codes] [rowdec_worst $verdict] \
        [llength [dict get $verdict codes]] [lindex [dict get $verdict codes] 37]
} -result {{} {} {1.8 0 wl0 0.0 0 wl1} 64 {code 37 address 100101 output wl37 high 1.8 low 0.0 low_output wl0}}

test rowdec6_logic-judge-high-inside {an addressed line at 0.9 VDD and just above passes} -body {
    lmap volts {1.62 1.6201} {
        llength [dict get [rowdec_judge [list code45_wl45 $volts]] failures]
    }
} -result {0 0}

test rowdec6_logic-judge-high-past {an addressed line just below 0.9 VDD fails naming address, line and voltage} -body {
    set verdict [rowdec_judge {code45_wl45 1.6199}]
    list [dict get $verdict failures] [dict get $verdict failed_codes]
} -result {{{rowdec6 at code 45 (a5 a4 a3 a2 a1 a0 = 101101) has wl45 at 1.62 V, below 1.62 V (0.9 VDD)}} 45}

test rowdec6_logic-judge-low-inside {another line at 0.1 VDD and just below passes} -body {
    lmap volts {0.18 0.1799} {
        llength [dict get [rowdec_judge [list code12_wl60 $volts]] failures]
    }
} -result {0 0}

test rowdec6_logic-judge-low-past {another line just above 0.1 VDD fails naming address, line and voltage} -body {
    set verdict [rowdec_judge {code12_wl60 0.1801}]
    list [dict get $verdict failures] [dict get $verdict failed_codes]
} -result {{{rowdec6 at code 12 (a5 a4 a3 a2 a1 a0 = 001100) has wl60 at 0.1801 V, above 0.18 V (0.1 VDD)}} 12}

test rowdec6_logic-judge-both-inside {levels just inside both limits at one address pass} -body {
    set verdict [rowdec_judge {code20_wl20 1.6201 code20_wl21 0.1799 code20_wl63 0.18}]
    list [dict get $verdict failures] [rowdec_row $verdict 20]
} -result {{} {1.6201 0.18 wl63}}

test rowdec6_logic-judge-highest-other {the highest other line of an address is found whichever line comes first} -body {
    list [rowdec_row [rowdec_judge {code7_wl2 0.02 code7_wl50 0.03}] 7] \
        [rowdec_row [rowdec_judge {code7_wl2 0.03 code7_wl50 0.02}] 7]
} -result {{1.8 0.03 wl50} {1.8 0.03 wl2}}

test rowdec6_logic-judge-worst-order {the worst high and low are found whichever address comes first} -body {
    list \
        [rowdec_worst [rowdec_judge {code3_wl3 1.70 code40_wl40 1.65}]] \
        [rowdec_worst [rowdec_judge {code3_wl3 1.65 code40_wl40 1.70}]] \
        [rowdec_worst [rowdec_judge {code8_wl9 0.05 code58_wl1 0.07}]] \
        [rowdec_worst [rowdec_judge {code8_wl9 0.07 code58_wl1 0.05}]]
} -result {{1.65 40 wl40 0.0 0 wl1} {1.65 3 wl3 0.0 0 wl1} {1.8 0 wl0 0.07 58 wl1} {1.8 0 wl0 0.07 8 wl9}}

test rowdec6_logic-judge-63-addresses {a run that reports 63 of the 64 addresses fails} -body {
    set figures [rowdec_figures]
    for {set line 0} {$line < 64} {incr line} {
        dict unset figures code63_wl$line
    }
    ::rowdecoder::judge 1.8 $figures
} -returnCodes error -result {hullpath: rowdec6 printed 63 of 64 address codes, none of code 63}

test rowdec6_logic-judge-one-missing {an address that lacks one line fails} -body {
    ::rowdecoder::judge 1.8 [dict remove [rowdec_figures] code22_wl5]
} -returnCodes error -result {hullpath: rowdec6 printed no code22_wl5}

# ---------------------------------------------------------------- runs

# PATH without each folder that holds an ngspice, so that python3 and
# setpriv are still found wherever this machine keeps them.
test rowdec6_logic-bench-no-ngspice {a PATH without ngspice fails the bench} -body {
    set folders [lmap folder [split $::env(PATH) :] {
        if {[file executable [file join $folder ngspice]]} continue
        set folder
    }]
    lassign [rowdec_run [list PATH [join $folders :]] --out [file join $::rowdec_folder tools out] \
        [file join $::rowdec_cells rowdec6.spice]] status output
    list $status {*}[rowdec_error $output]
} -result {1 {hullpath: ngspice is not on PATH} 1}

test rowdec6_logic-bench-fake-clean {a run that prints every level of a sound decoder passes} -body {
    lassign [rowdec_run [list PATH [file join $::rowdec_cases bin]:$::env(PATH)] \
        --out [file join $::rowdec_folder clean out] [file join $::rowdec_cells rowdec6.spice]] status output
    list $status {*}[rowdec_summary $output]
} -result {0 64 1 {rowdec6 passes at all 64 addresses at tt, 1.8 V, 27 C}}

test rowdec6_logic-bench-fake-short {a run that reports 63 addresses fails} -body {
    lassign [rowdec_run [list PATH [file join $::rowdec_cases bin]:$::env(PATH) ROWDEC_FAKE short] \
        --out [file join $::rowdec_folder short out] [file join $::rowdec_cells rowdec6.spice]] status output
    list $status {*}[rowdec_error $output]
} -result {1 {hullpath: rowdec6 printed 63 of 64 address codes, none of code 63} 1}

test rowdec6_logic-bench-fake-stray {a run with a stray line among its levels fails} -body {
    lassign [rowdec_run [list PATH [file join $::rowdec_cases bin]:$::env(PATH) ROWDEC_FAKE stray] \
        --out [file join $::rowdec_folder stray out] [file join $::rowdec_cells rowdec6.spice]] status output
    list $status {*}[rowdec_error $output]
} -match glob -result {1 {hullpath: */stray/out/ngspice.log line * is no word-line level: Warning: op point not converged, values may be off} 1}

test rowdec6_logic-bench-fake-error {a run in which ngspice reports an error fails} -body {
    lassign [rowdec_run [list PATH [file join $::rowdec_cases bin]:$::env(PATH) ROWDEC_FAKE error] \
        --out [file join $::rowdec_folder error out] [file join $::rowdec_cells rowdec6.spice]] status output
    list $status {*}[rowdec_error $output]
} -match glob -result {1 {hullpath: ngspice failed on */error/out/deck.sp: Error: unknown subckt: *} 1}

# One ngspice run of the committed schematic, and one of a copy whose
# drivers 5 and 6 trade word lines.
test rowdec6_logic-bench-schematic {the committed schematic passes at every address} -body {
    lassign [rowdec_run {} --out [file join $::rowdec_folder schematic out] \
        [file join $::rowdec_cells rowdec6.spice]] status output
    list $status {*}[rowdec_summary $output]
} -result {0 64 1 {rowdec6 passes at all 64 addresses at tt, 1.8 V, 27 C}}

test rowdec6_logic-bench-swap {word lines 5 and 6 traded on their drivers fail the bench at both addresses} -body {
    set folder [rowdec_copy swap]
    exec patch -p1 -s --no-backup-if-mismatch -d $folder \
        < [file join $::rowdec_cases wordline_swap.patch]
    lassign [rowdec_run {} --out [file join $::rowdec_folder swap out] \
        [file join $folder rowdec6.spice]] status output
    set lines [split [string trim $output] \n]
    list $status {*}[rowdec_error $output] \
        [llength [lsearch -all $lines {rowdec6 at code [56] *}]] \
        [lsearch -inline $lines {| 5 |*}] [lsearch -inline $lines {| 6 |*}]
} -match glob -result {1 {hullpath: rowdec6 fails at 2 of 64 addresses at tt, 1.8 V, 27 C} 1 4 {| 5 | 0 0 0 1 0 1 | wl5 | * | 1.8 | wl6 |} {| 6 | 0 0 0 1 1 0 | wl6 | * | 1.8 | wl5 |}}

test rowdec6-logic-figure-names {figure names run code by code, outputs in order, in lower case} -body {
    ::hullpath::truth::figures 2 {P1 P0}
} -result {code0_p1 code0_p0 code1_p1 code1_p0}

# ---------------------------------------------------------------- wires

proc rowdec_shorted {case} {
    set out [file join $::rowdec_folder shorted.spice]
    ::rowdecoder::shorted [file join $::rowdec_cases wires $case] pair {a y VDD VSS} $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    file delete $out
    lrange [split [string trim $text] \n] 1 end
}

test rowdec6-logic-wires-chain {a wire of three resistors becomes one node, its capacitor goes} -body {
    set lines [rowdec_shorted chain.spice]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lsearch -all -inline -glob $lines {[RC]w*}]
} -result {{X1 a mid_1 VDD VSS inverter} {X2 mid_1 y VDD VSS inverter w=1} {.ends pair} {}}

test rowdec6-logic-wires-include {a relative include is made absolute} -body {
    lindex [rowdec_shorted chain.spice] 0
} -result [list .include [file join $rowdec_cases wires .. inverter.spice]]

test rowdec6-logic-wires-other {another subcircuit keeps its resistors} -body {
    lrange [rowdec_shorted chain.spice] end-2 end
} -result {{.subckt other p q} {R1 p q 100} {.ends other}}

test rowdec6-logic-wires-joined {a wire from a port to another port fails} -body {
    rowdec_shorted joined.spice
} -returnCodes error -match glob -result {*joins ports y and VDD through its wires}

test rowdec6-logic-wires-short-line {a wire resistor with one node fails} -body {
    rowdec_shorted short_line.spice
} -returnCodes error -match glob -result {*line 7 is not a two-node element: Rw0 y 3.0}

test rowdec6-logic-wires-missing {a missing netlist fails} -body {
    rowdec_shorted absent.spice
} -returnCodes error -match glob -result {couldn't open*}

file delete -force $rowdec_folder
cleanupTests
