# ============================================================================
# predec_logic.test  predecoder logic check: netlists, decks and judge
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::kit
package require hullpath::limits

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set logic_root   [file dirname [file dirname [file normalize [info script]]]]
set logic_bench  [file join $logic_root benches sky130 predec_logic.tcl]
set logic_cases  [file join $logic_root tests cases predec_logic]
set logic_cells  [file join $logic_root cells sky130]
set logic_kit    [::hullpath::kit::load sky130]
set logic_limits [::hullpath::limits::read [file join $logic_root signoff rowdec6_sky130.limits.toml]]
set logic_folder [file join [temporaryDirectory] predec_logic]
file delete -force $logic_folder
file mkdir $logic_folder

source $logic_bench

# ---------------------------------------------------------------- helpers

# A netlist folder of its own holding a case as the cell's netlist and
# the gates that the case includes.
proc logic_netlists {name case {cell predec3to8_n1}} {
    set folder [file join $::logic_folder $name netlists]
    file mkdir $folder
    file copy -force [file join $::logic_cases $case] [file join $folder $cell.spice]
    foreach gate {inv1 nand2 inv4} {
        file copy -force [file join $::logic_cells $gate.spice] $folder
    }
    return $folder
}

# Runs the bench with the given settings in the environment and returns
# its exit status and output, standard error last.
proc logic_run {settings args} {
    set saved [array get ::env]
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {exec tclsh $::logic_bench {*}$args 2>@1} output]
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
proc logic_error {output} {
    set lines [split [string trim $output] \n]
    list [lindex $lines end] [llength [lsearch -all $lines hullpath:*]]
}

# Figures of a cell that decodes cleanly, with the given figures set to
# other voltages.
proc logic_figures {{changes {}}} {
    set figures [dict create]
    for {set code 0} {$code < 8} {incr code} {
        for {set line 0} {$line < 8} {incr line} {
            dict set figures code${code}_p$line [expr {$line == $code ? 1.8 : 0.0}]
        }
    }
    dict merge $figures $changes
}

proc logic_worst {verdict} {
    lmap key {high high_code high_output low low_code low_output} {dict get $verdict $key}
}

# ---------------------------------------------------------------- names

test predec_logic-chain {each predecoder cell gives its n chain} -body {
    lmap cell {predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2} {
        ::hullpath::predec::chain $cell
    }
} -result {0 1 1.5 2}

test predec_logic-chain-unknown {names that are no predecoder cell are refused} -body {
    lmap name {predec3to8_n3 predec3to8_n1.5 predec3to8_n01 predec3to8_k1 predec3to8_ wldrv_k1 {}} {
        catch {::hullpath::predec::chain $name}
    }
} -result {1 1 1 1 1 1 1}

test predec_logic-arguments {the bench refuses no cell, an unknown option, a wrong cell and a repeat} -body {
    list [catch {::predecoder::arguments {}}] [catch {::predecoder::arguments {--fast predec3to8_n0}}] \
        [catch {::predecoder::arguments {wldrv_k1}}] [catch {::predecoder::arguments {--out}}] \
        [catch {::predecoder::arguments {predec3to8_n0 predec3to8_n0}}] \
        [::predecoder::arguments {--netlists x --out y predec3to8_n0 predec3to8_n2}]
} -result {1 1 1 1 1 {netlists x out y cells {predec3to8_n0 predec3to8_n2}}}

# ---------------------------------------------------------------- netlists

test predec_logic-read-schematics {the committed schematics are read, with their continued port lines} -body {
    lmap name {n0 n1 n1p5 n2} {
        set path [file join $::logic_cells predec3to8_$name.spice]
        expr {[::predecoder::read_netlist $path predec3to8_$name] eq $path}
    }
} -result {1 1 1 1}

test predec_logic-read-extracted {a netlist in the form that extraction writes is read} -body {
    set path [file join $::logic_folder extracted.spice]
    set channel [open $path w]
    puts $channel [join [list "* predec3to8_n1, extracted by Magic" \
        ".subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS" \
        "X0 NB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 w=0.42 l=0.15" \
        "Rw0 A0 A0__label3xn0 165.8" "Cw0 A0 VSS 2.9785e-17" ".ends predec3to8_n1"] \n]
    close $channel
    expr {[::predecoder::read_netlist $path predec3to8_n1] eq $path}
} -result 1

foreach {case message} {
    no_subckt.spice    {*no_subckt.spice has no .subckt predec3to8_n1 line}
    other_cell.spice   {*other_cell.spice has no .subckt predec3to8_n1 line}
    outside.spice      {*outside.spice line 5 lies outside every subcircuit: XINPUT0 A0 NB0 VDD VSS inv1}
    port_order.spice   {*port_order.spice line 5 opens '.subckt predec3to8_n1 A2 A1 A0 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS', not '.subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS'}
    no_ends.spice      {*no_ends.spice has no .ends for subcircuit predec3to8_n1}
    twice.spice        {*twice.spice has 2 .subckt predec3to8_n1 lines, at lines 5, 10}
    unread.spice       {*unread.spice line 8 is not read by the logic check: the rest of this file was lost}
    short.spice        {*short.spice line 7 is too short for an element: XINPUT0 A0 inv1}
} {
    test predec_logic-read-[file rootname $case] "the garbled netlist $case is refused" -body {
        ::predecoder::read_netlist [file join $::logic_cases $case] predec3to8_n1
    } -returnCodes error -match glob -result "hullpath: netlist $message"
}

test predec_logic-read-missing {a netlist that is not there is refused} -body {
    ::predecoder::read_netlist [file join $::logic_folder none.spice] predec3to8_n1
} -returnCodes error -match glob -result {hullpath: cannot read the netlist */none.spice of predec3to8_n1}

test predec_logic-read-nested {a subcircuit opened inside another is refused} -body {
    set path [file join $::logic_folder nested.spice]
    set channel [open $path w]
    puts $channel [join [list ".subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS" \
        ".subckt inv1 A Y VDD VSS" ".ends inv1" ".ends predec3to8_n1"] \n]
    close $channel
    ::predecoder::read_netlist $path predec3to8_n1
} -returnCodes error -match glob -result {*nested.spice line 2 opens a subcircuit inside predec3to8_n1}

test predec_logic-read-structure {an .ends with nothing open or of another cell and a garbled .include are refused} -body {
    set header ".subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS"
    set index  0
    lmap lines [list [list ".ends inv1" $header ".ends"] [list $header ".ends inv1"] \
            [list ".include inv1.spice nand2.spice" $header ".ends"]] {
        set path [file join $::logic_folder structure[incr index].spice]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        catch {::predecoder::read_netlist $path predec3to8_n1} message
        regsub {^hullpath: netlist \S+ } $message ""
    }
} -result {{line 1 ends no subcircuit} {line 2 ends inv1 while predec3to8_n1 is open} {line 1 is not '.include PATH': .include inv1.spice nand2.spice}}

# ---------------------------------------------------------------- decks

test predec_logic-typical {the typical corner is the limits file's tt row} -body {
    set corner [::predecoder::typical $::logic_kit $::logic_limits]
    dict with corner {}
    list $name $process $vdd $temp
} -result {tt tt 1.8 27}

test predec_logic-typical-count {limits with no tt row or two are refused} -body {
    set rows [list {name ss process ss vdd 1.6 temp 125} {name tt process tt vdd 1.8 temp 27} \
        {name tt_cold process tt vdd 1.8 temp -40}]
    list [catch {::predecoder::typical $::logic_kit [dict create path made_up corners [lrange $rows 0 0]]} none] \
        $none [catch {::predecoder::typical $::logic_kit [dict create path made_up corners $rows]} two] $two
} -result {1 {hullpath: made_up has 0 corners of process tt, not one} 1 {hullpath: made_up has 2 corners of process tt, not one}}

# Hand count: windows of 2.5 ns after a lead-in at code 7, so that A0
# moves at every edge, A1 at every second and A2 into codes 0 and 4.
test predec_logic-sources {the address inputs ramp through the lead-in and the eight codes} -body {
    join [list [::predecoder::input_source 0] [::predecoder::input_source 1] [::predecoder::input_source 2]] \n
} -result {VA0 a0 0 pwl(0 {supply} 2500p {supply} 2600p 0 5000p 0 5100p {supply} 7500p {supply} 7600p 0 10000p 0 10100p {supply} 12500p {supply} 12600p 0 15000p 0 15100p {supply} 17500p {supply} 17600p 0 20000p 0 20100p {supply})
VA1 a1 0 pwl(0 {supply} 2500p {supply} 2600p 0 7500p 0 7600p {supply} 12500p {supply} 12600p 0 17500p 0 17600p {supply})
VA2 a2 0 pwl(0 {supply} 2500p {supply} 2600p 0 12500p 0 12600p {supply})}

test predec_logic-deck {the deck includes the netlist and measures every output at each code's end} -body {
    set path  [file join $::logic_cells predec3to8_n1.spice]
    set deck  [::predecoder::deck $::logic_kit predec3to8_n1 $path \
        [::predecoder::typical $::logic_kit $::logic_limits]]
    list [regexp -line "^\\.include [file normalize $path]\$" $deck] \
        [regexp -line {^\.lib \S+sky130\.lib\.spice tt$} $deck] \
        [regexp -line {^XDUT a0 a1 a2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 predec3to8_n1$} $deck] \
        [regexp -line {^\.options klu$} $deck] \
        [regexp -line {^\.tran 20p 22500p 0 20p$} $deck] \
        [regexp -line {^meas tran code0_p3 find v\(p3\) at=5000p$} $deck] \
        [regexp -line {^meas tran code7_p7 find v\(p7\) at=22500p$} $deck] \
        [regexp -all -line {^meas tran } $deck] [llength [::predecoder::figures]]
} -result {1 1 1 1 1 1 1 64 64}

test predec_logic-deck-space {a netlist path holding a space is refused} -body {
    ::predecoder::deck $::logic_kit predec3to8_n1 {/project copy/predec3to8_n1.spice} \
        [::predecoder::typical $::logic_kit $::logic_limits]
} -returnCodes error -match glob -result {hullpath: the predec3to8_n1 deck includes netlist '/project copy/predec3to8_n1.spice', which holds white space*}

# ---------------------------------------------------------------- judge

test predec_logic-judge-clean {a clean decode passes with its worst high and low} -body {
    set verdict [::predecoder::judge predec3to8_n1 1.8 [logic_figures]]
    list [dict get $verdict failures] [logic_worst $verdict] [llength [dict get $verdict codes]] \
        [lindex [dict get $verdict codes] 3]
} -result {{} {1.8 0 P0 0.0 0 P1} 8 {code 3 address 011 output P3 high 1.8 low 0.0 low_output P0}}

test predec_logic-judge-high-inside {an asserted output at 0.9 VDD and just above passes} -body {
    lmap volts {1.62 1.6201} {
        llength [dict get [::predecoder::judge predec3to8_n1 1.8 [logic_figures [list code5_p5 $volts]]] failures]
    }
} -result {0 0}

test predec_logic-judge-high-past {an asserted output just below 0.9 VDD fails naming code, output and voltage} -body {
    dict get [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code5_p5 1.6199}]] failures
} -result {{predec3to8_n1 at code 5 (A2 A1 A0 = 101) has P5 at 1.62 V, below 1.62 V (0.9 VDD)}}

test predec_logic-judge-low-inside {another output at 0.1 VDD and just below passes} -body {
    lmap volts {0.18 0.1799} {
        llength [dict get [::predecoder::judge predec3to8_n1 1.8 [logic_figures [list code2_p6 $volts]]] failures]
    }
} -result {0 0}

test predec_logic-judge-low-past {another output just above 0.1 VDD fails naming code, output and voltage} -body {
    dict get [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code2_p6 0.1801}]] failures
} -result {{predec3to8_n1 at code 2 (A2 A1 A0 = 010) has P6 at 0.1801 V, above 0.18 V (0.1 VDD)}}

test predec_logic-judge-other-supply {the limits follow the supply, 0.9 of 1.6 V being 1.44 V} -body {
    set figures [logic_figures {code1_p1 1.44 code4_p0 0.16}]
    dict for {name volts} $figures {
        if {$volts == 1.8} {
            dict set figures $name 1.6
        }
    }
    list [llength [dict get [::predecoder::judge predec3to8_n1 1.6 $figures] failures]] \
        [llength [dict get [::predecoder::judge predec3to8_n1 1.6 [dict replace $figures code1_p1 1.4399]] failures]]
} -result {0 1}

test predec_logic-judge-worst-order {the worst high and low are found whichever code comes first} -body {
    list \
        [logic_worst [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code2_p2 1.70 code5_p5 1.65}]]] \
        [logic_worst [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code2_p2 1.65 code5_p5 1.70}]]] \
        [logic_worst [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code1_p4 0.05 code6_p0 0.07}]]] \
        [logic_worst [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code1_p4 0.07 code6_p0 0.05}]]]
} -result {{1.65 5 P5 0.0 0 P1} {1.65 2 P2 0.0 0 P1} {1.8 0 P0 0.07 6 P0} {1.8 0 P0 0.07 1 P4}}

test predec_logic-judge-worst-low-in-code {the highest other output of a code is found whichever line comes first} -body {
    list \
        [lrange [lindex [dict get [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code3_p1 0.02 code3_p6 0.03}]] codes] 3] end-3 end] \
        [lrange [lindex [dict get [::predecoder::judge predec3to8_n1 1.8 [logic_figures {code3_p1 0.03 code3_p6 0.02}]] codes] 3] end-3 end]
} -result {{low 0.03 low_output P6} {low 0.03 low_output P1}}

test predec_logic-judge-missing {a figure that was not printed fails} -body {
    ::predecoder::judge predec3to8_n1 1.8 [dict remove [logic_figures] code4_p7]
} -returnCodes error -result {hullpath: predec3to8_n1 printed no code4_p7}

test predec_logic-judge-garbled {a figure that is no finite number fails} -body {
    ::predecoder::judge predec3to8_n1 1.8 [logic_figures {code4_p7 nan}]
} -returnCodes error -result {hullpath: predec3to8_n1 printed code4_p7 as 'nan', not a finite number}

# ---------------------------------------------------------------- bench

test predec_logic-bench-missing {a missing netlist fails the bench in one line} -body {
    set folder [file join $::logic_folder missing]
    file mkdir [file join $folder netlists]
    lassign [logic_run {} --netlists [file join $folder netlists] --out [file join $folder out] \
        predec3to8_n0] status output
    list $status {*}[logic_error $output] [file exists [file join $folder out]]
} -match glob -result {1 {hullpath: cannot read the netlist */missing/netlists/predec3to8_n0.spice of predec3to8_n0} 1 0}

test predec_logic-bench-garbled {a netlist with its ports out of order fails the bench before any run} -body {
    set folder [logic_netlists garbled port_order.spice]
    set out    [file join $::logic_folder garbled out]
    lassign [logic_run {} --netlists $folder --out $out predec3to8_n1] status output
    list $status {*}[logic_error $output] [file exists $out]
} -match glob -result {1 {hullpath: netlist */predec3to8_n1.spice line 5 opens '.subckt predec3to8_n1 A2 A1 A0 *', not *} 1 0}

test predec_logic-bench-ngspice-fails {a gate that ngspice cannot find fails the bench} -body {
    set folder [logic_netlists unknown unknown_gate.spice]
    lassign [logic_run {} --netlists $folder --out [file join $::logic_folder unknown out] \
        predec3to8_n1] status output
    list $status {*}[logic_error $output]
} -match glob -result {1 {hullpath: ngspice failed on */unknown/out/predec3to8_n1/deck.sp: *unknown subckt*} 1}

test predec_logic-bench-prints-nothing {a run that prints no measure fails the bench} -body {
    set folder [logic_netlists silent swapped.spice]
    lassign [logic_run [list PATH [file join $::logic_cases bin]:$::env(PATH)] \
        --netlists $folder --out [file join $::logic_folder silent out] predec3to8_n1] status output
    list $status {*}[logic_error $output]
} -match glob -result {1 {hullpath: */silent/out/predec3to8_n1/deck.sp printed no code0_p0} 1}

test predec_logic-bench-one-missing {a run that leaves out one measure fails the bench} -body {
    set folder [logic_netlists skip swapped.spice]
    lassign [logic_run [list PATH [file join $::logic_cases bin]:$::env(PATH) \
        PREDEC_FAKE_VALUE 0 PREDEC_FAKE_SKIP code6_p3] \
        --netlists $folder --out [file join $::logic_folder skip out] predec3to8_n1] status output
    list $status {*}[logic_error $output]
} -match glob -result {1 {hullpath: */skip/out/predec3to8_n1/deck.sp printed no code6_p3} 1}

test predec_logic-bench-unparsed {a measure printed as no number fails the bench} -body {
    set folder [logic_netlists unparsed swapped.spice]
    lassign [logic_run [list PATH [file join $::logic_cases bin]:$::env(PATH) PREDEC_FAKE_VALUE 1.8V] \
        --netlists $folder --out [file join $::logic_folder unparsed out] predec3to8_n1] status output
    list $status {*}[logic_error $output]
} -match glob -result {1 {hullpath: */unparsed/out/predec3to8_n1/deck.sp printed code0_p0 as '1.8V', not a finite number} 1}

test predec_logic-bench-swapped {two swapped outputs fail the bench at the first code they meet} -body {
    set folder [logic_netlists swapped swapped.spice]
    lassign [logic_run {} --netlists $folder --out [file join $::logic_folder swapped out] \
        predec3to8_n1] status output
    list $status {*}[logic_error $output]
} -match glob -result {1 {hullpath: predec3to8_n1 at code 2 (A2 A1 A0 = 010) has P2 at * V, below 1.62 V (0.9 VDD), and 3 more outputs fail} 1}

test predec_logic-bench-stuck {an output stuck low fails the bench at its own code alone} -body {
    set folder [logic_netlists stuck stuck.spice]
    lassign [logic_run {} --netlists $folder --out [file join $::logic_folder stuck out] \
        predec3to8_n1] status output
    list $status {*}[logic_error $output]
} -match glob -result {1 {hullpath: predec3to8_n1 at code 5 (A2 A1 A0 = 101) has P5 at * V, below 1.62 V (0.9 VDD)} 1}

# One run of the four schematics, as the bench runs the extracted cells.
test predec_logic-bench-schematics {every committed predecoder schematic passes} -body {
    lassign [logic_run {} --netlists $::logic_cells --out [file join $::logic_folder schematics] \
        predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2] status output
    set lines [split [string trim $output] \n]
    list $status [lindex $lines end] [llength [lsearch -all $lines {| [0-7] |*}]] \
        [llength [lsearch -all $lines {| worst |*}]]
} -result {0 {predec3to8_n0, predec3to8_n1, predec3to8_n1p5, predec3to8_n2 pass at tt, 1.8 V, 27 C} 8 1}

file delete -force $logic_folder
cleanupTests
