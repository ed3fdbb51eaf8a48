# ============================================================================
# predec.test  predecoder bench: names, loads, decks, checks and one run
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::kit
package require hullpath::limits
package require hullpath::stage
package require hullpath::predec
package require hullpath::spice
package require hullpath::report

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set predec_root   [file dirname [file dirname [file normalize [info script]]]]
set predec_bench  [file join $predec_root benches sky130 predec.tcl]
set predec_cases  [file join $predec_root tests cases predec]
set predec_fake   [file join $predec_root tests cases guard bin]
set predec_kit    [::hullpath::kit::load sky130]
set predec_limits [::hullpath::limits::read [file join $predec_root signoff rowdec6_sky130.limits.toml]]
set predec_folder [file join [temporaryDirectory] predec]
file delete -force $predec_folder
file mkdir $predec_folder

source $predec_bench

# ---------------------------------------------------------------- helpers

proc predec_case {name} {
    set channel [open [file join $::predec_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc predec_condition {{resistance 1} {capacitance 1}} {
    ::hullpath::stage::condition tt tt 1.8 27 $resistance $capacitance
}

# Shares of a clean run: P0 rises, P7 falls, the rest stay low.
proc predec_shares {args} {
    set shares [dict create p0_start_share 0 p7_start_share 1 p0_end_share 1]
    for {set line 1} {$line < 8} {incr line} {
        dict set shares p${line}_end_share 0
    }
    dict merge $shares $args
}

# A folder laid out as the project's root for the bench, with the limits
# file and whichever extracted netlist and schematic are given.
proc predec_layout {name {netlist ""} {schematic 1}} {
    set folder [file join $::predec_folder $name]
    file mkdir [file join $folder signoff]
    file copy -force [file join $::predec_root signoff rowdec6_sky130.limits.toml] \
        [file join $folder signoff]
    if {$netlist ne ""} {
        file mkdir [file join $folder build extracted]
        file copy -force [file join $::predec_cases $netlist] \
            [file join $folder build extracted predec3to8_n1.spice]
    }
    if {$schematic} {
        file mkdir [file join $folder cells sky130]
        file copy -force [file join $::predec_root cells sky130 predec3to8_n1.spice] \
            [file join $folder cells sky130]
    }
    return $folder
}

# Runs the bench in a folder with the given settings in the environment
# and returns its exit status and output.
proc predec_run {folder settings args} {
    set saved [array get ::env]
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    set status [catch {
        exec tclsh $::predec_bench {*}$args 2>@1
    } output]
    cd $here
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
    list $status $output
}

# ---------------------------------------------------------------- names

test predec-cell-names {each chain value has its cell, and back} -body {
    lmap n {0 1 1.5 2} {
        set cell [::hullpath::predec::cell $n]
        list $cell [::hullpath::predec::chain $cell]
    }
} -result {{predec3to8_n0 0} {predec3to8_n1 1} {predec3to8_n1p5 1.5} {predec3to8_n2 2}}

test predec-chain-unknown {names that are no predecoder cell are refused} -body {
    lmap name {predec3to8_n3 predec3to8_n1.5 predec3to8_k1 predec3to8_n predec2to4_n1 wldrv_k1 {}} {
        catch {::hullpath::predec::chain $name}
    }
} -result {1 1 1 1 1 1 1}

test predec-row-bits {the drawn rows give the row bits, and a row count off a power of two is refused} -body {
    list [::hullpath::predec::row_bits $::predec_kit] \
        [catch {::hullpath::predec::row_bits [dict replace $::predec_kit array_rows 63]} message] $message \
        [catch {::hullpath::predec::row_bits [dict replace $::predec_kit array_rows 64x]}]
} -result {6 1 {hullpath: array_rows is '63', not a power of two} 1}

# ---------------------------------------------------------------- load

test predec-readers {every output feeds eight word-line NAND2s on input A} -body {
    ::hullpath::predec::readers $::predec_kit
} -result {8 8 8 8 8 8 8 8}

# Hand calculation: 64 rows of 2.72 um are 174.08 um of predecode wire,
# which at 0.157 ohm/um and 0.0857 fF/um is 27.33 ohm and 14.92 fF.
test predec-load-hand {each output has the wire's pi and four NAND2s at each end} -body {
    set lines [::hullpath::predec::load $::predec_kit [predec_condition]]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [lmap line [lrange $lines 3 10] {join [lrange $line 0 3]}] \
        [llength $lines]
} -result {{Rp0 p0 p0_far 27.33} {Cp0_near p0 0 7.459f} {Cp0_far p0_far 0 7.459f} {{Xload_p0_near_n1 load_p0_near_s1 p0 0} {Xload_p0_near_p1 load_p0_near_y p0 vdd} {Xload_p0_near_n2 load_p0_near_y vdd load_p0_near_s1} {Xload_p0_near_p2 load_p0_near_y vdd vdd} {Xload_p0_far_n1 load_p0_far_s1 p0_far 0} {Xload_p0_far_p1 load_p0_far_y p0_far vdd} {Xload_p0_far_n2 load_p0_far_y vdd load_p0_far_s1} {Xload_p0_far_p2 load_p0_far_y vdd vdd}} 88}

test predec-load-multiples {the NAND2s are merged four to an end} -body {
    lsort -unique [lmap line [::hullpath::predec::load $::predec_kit [predec_condition]] {
        if {![string match X* $line]} continue
        regexp -inline {m=\d+$} $line
    }]
} -result {m=4}

test predec-load-wire-corner {the wire corner scales the wire, not the NAND2s} -body {
    set lines [::hullpath::predec::load $::predec_kit [predec_condition 1.153 1.19]]
    list [lindex $lines 0 3] [lindex $lines 1 3] \
        [lindex [regexp -inline {W=\S+ L=\S+ m=\d+} [lindex $lines 3]] 0]
} -result {31.51 8.877f {W=0.840 L=0.150 m=4}}

# ---------------------------------------------------------------- model

test predec-model-counts {the model holds each n chain's gates as kit devices} -body {
    lmap n {0 1 1.5 2} {
        llength [::hullpath::predec::model $::predec_kit $n]
    }
} -result {78 110 110 142}

test predec-model-outputs {each output is driven by the last stage of the n chain} -body {
    lmap n {0 1 1.5 2} {
        set drivers [lsearch -all -inline -regexp [::hullpath::predec::model $::predec_kit $n] {^X\S+_p p0 }]
        regexp -inline {W=\S+ L=\S+ m=\d+$} [lindex $drivers 0]
    }
} -result {{{W=0.840 L=0.180 m=1}} {{W=3.360 L=0.180 m=1}} {{W=3.360 L=0.180 m=4}} {{W=3.840 L=0.180 m=14}}}

test predec-model-schematic-devices {the model's kit devices equal the schematic's, width by width} -body {
    set results {}
    foreach n {0 1 1.5 2} {
        set model [dict create]
        foreach line [::hullpath::predec::model $::predec_kit $n] {
            regexp {(\S+__\S+) W=(\S+) L=(\S+) m=(\d+)$} $line -> kind w l m
            dict incr model [format "%s %.3f %.3f" $kind $w $l] $m
        }
        set schematic [dict create]
        set cell [::hullpath::predec::cell $n]
        set channel [open [file join $::predec_root cells sky130 $cell.spice] r]
        set lines [split [read $channel] \n]
        close $channel
        foreach line $lines {
            if {![regexp {^X\S+\s.*\s(\S+)$} $line -> leaf] || $leaf eq $cell} {
                continue
            }
            set channel [open [file join $::predec_root cells sky130 $leaf.spice] r]
            foreach device [split [read $channel] \n] {
                if {[regexp {(\S+__\S+) W=(\S+) L=(\S+)$} $device -> kind w l]} {
                    dict incr schematic [format "%s %.3f %.3f" $kind $w $l]
                }
            }
            close $channel
        }
        lappend results [expr {[lsort -stride 2 [dict get $model]] eq [lsort -stride 2 [dict get $schematic]]}]
    }
    return $results
} -result {1 1 1 1}

# ---------------------------------------------------------------- netlists

test predec-scaled-ports {the extracted predecoder is read with its own ports} -body {
    set text [::hullpath::stage::scaled [predec_case extracted_n1.spice] predec3to8_n1 \
        1.153 1.19 $::hullpath::predec::ports]
    lsearch -all -inline -regexp [split $text \n] {^[RC]w}
} -result {{Rw0 A0 A0__1 14.4125} {Cw0 A0 VSS 1.785e-16} {Cw1 NB0 VSS 2.975e-16}}

test predec-scaled-driver-ports {the driver's ports, the default, refuse a predecoder} -body {
    ::hullpath::stage::scaled [predec_case extracted_n1.spice] predec3to8_n1 1 1
} -returnCodes error -match glob -result {hullpath: extracted predec3to8_n1 opens '.subckt predec3to8_n1 A0 A1 A2 *', not '.subckt predec3to8_n1 A B WL VDD VSS'}

test predec-scaled-swapped {a predecoder with two outputs swapped is refused} -body {
    ::hullpath::stage::scaled [predec_case swapped_ports.spice] predec3to8_n1 1 1 \
        $::hullpath::predec::ports
} -returnCodes error -match glob -result {*P5 P7 P6 VDD VSS', not '.subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS'}

test predec-scaled-garbled {a resistor with a unit is refused} -body {
    ::hullpath::stage::scaled [predec_case garbled_value.spice] predec3to8_n1 1 1 \
        $::hullpath::predec::ports
} -returnCodes error -result {hullpath: extracted predec3to8_n1, line 7 is not 'NAME NODE NODE VALUE': Rw0 A0 A0__1 12.5k}

test predec-scaled-cut {a netlist that stops before .ends is refused} -body {
    ::hullpath::stage::scaled [predec_case cut.spice] predec3to8_n1 1 1 \
        $::hullpath::predec::ports
} -returnCodes error -result {hullpath: extracted predec3to8_n1 has no .ends line}

test predec-scaled-empty {an empty netlist is refused} -body {
    ::hullpath::stage::scaled "" predec3to8_n1 1 1 $::hullpath::predec::ports
} -returnCodes error -result {hullpath: extracted predec3to8_n1 has no .subckt line}

# ---------------------------------------------------------------- decks

# The deck's devices on the predecoder's outputs: for each output, the
# NAND2 count on input A at either end of its wire.
proc predec_loads {deck} {
    set count [dict create]
    foreach line [split $deck \n] {
        if {[regexp {^Xload_p(\d)_(near|far)_n1 \S+ (\S+) 0 0 \S+ W=0.840 L=0.150 m=(\d+)$} \
                $line -> output end gate multiple]
                && $gate eq [expr {$end eq "near" ? "p$output" : "p${output}_far"}]} {
            dict incr count $output $multiple
        }
    }
    lmap output {0 1 2 3 4 5 6 7} {
        expr {[dict exists $count $output] ? [dict get $count $output] : 0}
    }
}

test predec-deck-extracted {the extracted deck drives the cell and loads every output} -body {
    set deck [::hullpath::predec::deck $::predec_kit predec3to8_n1 [predec_condition] extracted \
        [::hullpath::stage::scaled [predec_case extracted_n1.spice] predec3to8_n1 1 1 \
            $::hullpath::predec::ports]]
    list [regexp -line {^XDUT a0 a1 a2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 predec3to8_n1$} $deck] \
        [regexp -line {^\.subckt predec3to8_n1 } $deck] \
        [regexp -line {^\.lib \S+sky130\.lib\.spice tt$} $deck] \
        [regexp -line {^VADDR addr_in 0 pwl\(0 0 200p 0 300p \{supply\}\)$} $deck] \
        [regexp -all -line {^Xdrive_a[0-2]_n a[0-2] addr_in 0 0 \S+ W=1.680 L=0.150 m=1$} $deck] \
        [regexp -all -line {^Xdrive_a[0-2]_p a[0-2] addr_in vdd vdd \S+ W=3.360 L=0.180 m=1$} $deck] \
        [regexp -all -line {^Rp([0-7]) p\1 p\1_far 27.33$} $deck] \
        [predec_loads $deck] \
        [regexp -all -line {^Xload_p[0-7]_(near|far)_[np]2 \S+ vdd } $deck] \
        [regexp {Xg0_} $deck]
} -result {1 1 1 1 3 3 8 {8 8 8 8 8 8 8 8} 32 0}

test predec-deck-measures {the measures run from A0 to the far ends of P0 and P7} -body {
    set deck [::hullpath::predec::deck $::predec_kit predec3to8_n1 [predec_condition] model]
    list [regexp -line {^\.tran 2p 4000p 0 2p$} $deck] [regexp -line {^\.options klu$} $deck] \
        [regexp -line {^meas tran input_down when v\(a0\)=0.9 fall=1$} $deck] \
        [regexp -line {^meas tran line_up when v\(p0_far\)=0.9 rise=1$} $deck] \
        [regexp -line {^meas tran line_down when v\(p7_far\)=0.9 fall=1$} $deck] \
        [regexp -line {^meas tran rise_s trig v\(p0_far\) val=0.18 rise=1 targ v\(p0_far\) val=1.62 rise=1$} $deck] \
        [regexp -line {^meas tran fall_s trig v\(p7_far\) val=1.62 fall=1 targ v\(p7_far\) val=0.18 fall=1$} $deck] \
        [regexp -all -line {^meas tran p[07]_start_v find v\(p[07]_far\) at=190p$} $deck] \
        [regexp -all -line {^meas tran p([0-7])_end_v find v\(p\1_far\) at=4000p$} $deck] \
        [regexp -line {^let fall_delay_ps = \(line_down - input_down\) \* 1e12$} $deck]
} -result {1 1 1 1 1 1 1 2 8 1}

test predec-deck-model {the model deck holds the model's devices and no cell} -body {
    set deck [::hullpath::predec::deck $::predec_kit predec3to8_n2 [predec_condition] model]
    list [regexp {XDUT} $deck] [regexp -all -line {^Xg0_} $deck] \
        [regexp -line {^Xg0_line7_out_chain4_p p7 g0_line7_out_chain3 vdd vdd \S+ W=3.840 L=0.180 m=14$} $deck] \
        [predec_loads $deck]
} -result {0 142 1 {8 8 8 8 8 8 8 8}}

test predec-deck-schematic {the schematic deck includes the committed schematic} -body {
    set deck [::hullpath::predec::deck $::predec_kit predec3to8_n0 [predec_condition] schematic \
        /project/cells/sky130/predec3to8_n0.spice]
    list [regexp -line {^\.include /project/cells/sky130/predec3to8_n0\.spice$} $deck] \
        [regexp -line {^XDUT a0 a1 a2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 predec3to8_n0$} $deck] \
        [regexp {Xg0_} $deck] [predec_loads $deck]
} -result {1 1 0 {8 8 8 8 8 8 8 8}}

test predec-deck-schematic-space {a schematic path holding a space is refused} -body {
    ::hullpath::predec::deck $::predec_kit predec3to8_n0 [predec_condition] schematic \
        {/project copy/cells/sky130/predec3to8_n0.spice}
} -returnCodes error -match glob -result {hullpath: the predec3to8_n0 deck includes schematic '/project copy/*', which holds white space*}

test predec-deck-unknown {a deck of another form is refused} -body {
    ::hullpath::predec::deck $::predec_kit predec3to8_n0 [predec_condition] wiring
} -returnCodes error -result {hullpath: a predecoder deck is extracted, capacitance, devices, bare, schematic or model, not 'wiring'}

test predec-deck-bare {the bare part keeps the devices without junctions or wiring} -body {
    set text [::hullpath::stage::stripped [predec_case extracted_n1.spice] predec3to8_n1 bare \
        $::hullpath::predec::ports]
    set deck [::hullpath::predec::deck $::predec_kit predec3to8_n1 [predec_condition] bare $text]
    list [regexp -line {^XDUT a0 a1 a2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 predec3to8_n1$} $deck] \
        [lsearch -all -inline -regexp [split $text \n] {^[XRC]}]
} -result {1 {{X0 NB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {X1 NB0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18}}}

test predec-stripped-capacitance {the capacitance part joins the pin's resistor to the pin} -body {
    set text [::hullpath::stage::stripped [predec_case extracted_n1.spice] predec3to8_n1 capacitance \
        $::hullpath::predec::ports]
    lsearch -all -inline -regexp [split $text \n] {^[XRC]}
} -result {{X0 NB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15} {X1 NB0 A0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.18} {Cw0 A0 VSS 1.5e-16} {Cw1 NB0 VSS 2.5e-16}}

test predec-stripped-driver-ports {stripping a predecoder with the driver's ports is refused} -body {
    ::hullpath::stage::stripped [predec_case extracted_n1.spice] predec3to8_n1 devices
} -returnCodes error -match glob -result {hullpath: extracted predec3to8_n1 opens *, not '.subckt predec3to8_n1 A B WL VDD VSS'}

# ---------------------------------------------------------------- sense

test predec-sense-good {a clean step passes} -body {
    ::hullpath::predec::check_sense run [predec_shares]
} -result {}

test predec-sense-limits {each share just past its limit fails, just inside passes} -body {
    set results {}
    foreach {name inside outside} {
        p0_start_share 0.099 0.1    p7_start_share 0.901 0.9
        p0_end_share   0.901 0.9    p7_end_share   0.099 0.1
        p1_end_share   0.099 0.1    p2_end_share   0.099 0.1
        p3_end_share   0.099 0.1    p4_end_share   0.099 0.1
        p5_end_share   0.099 0.1    p6_end_share   0.099 0.1
    } {
        foreach value [list $inside $outside] {
            lappend results [catch {::hullpath::predec::check_sense run [predec_shares $name $value]}]
        }
    }
    return $results
} -result {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}

test predec-sense-worst {the output farthest from its level is named, in either order} -body {
    lmap shares [list \
        [predec_shares p3_end_share 0.5 p5_end_share 0.3] \
        [predec_shares p3_end_share 0.3 p5_end_share 0.5] \
        [predec_shares p0_end_share 0.6 p7_start_share 0.2] \
        [predec_shares p0_end_share 0.2 p7_start_share 0.6]] {
        catch {::hullpath::predec::check_sense run $shares} message
        set message
    }
} -result {{hullpath: run has P3 at 0.5 of VDD at the end where it should be low} {hullpath: run has P5 at 0.5 of VDD at the end where it should be low} {hullpath: run has P7 at 0.2 of VDD before the step where it should be high} {hullpath: run has P0 at 0.2 of VDD at the end where it should be high}}

test predec-sense-swapped {outputs that move the wrong way fail} -body {
    ::hullpath::predec::check_sense run [predec_shares p0_start_share 1 p0_end_share 0 \
        p7_start_share 0 p7_end_share 1]
} -returnCodes error -result {hullpath: run has P0 at 1 of VDD before the step where it should be low}

test predec-sense-missing {a share that was not printed fails} -body {
    ::hullpath::predec::check_sense run [dict remove [predec_shares] p4_end_share]
} -returnCodes error -result {hullpath: run printed no p4_end_share}

test predec-sense-garbled {a share that is no number fails} -body {
    ::hullpath::predec::check_sense run [predec_shares p6_end_share nan]
} -returnCodes error -result {hullpath: run printed no p6_end_share}

# ---------------------------------------------------------------- rows

# Figures of the three forms, the schematic's and the extracted cell's
# given as shares of the model's.
proc predec_forms {schematic extracted} {
    set model [dict create delay_ps 400.0 rise_ps 100.0 fall_delay_ps 300.0 fall_ps 50.0]
    set figures [dict create model $model]
    foreach form {schematic extracted} shares [list $schematic $extracted] {
        dict for {name value} $model {
            set share [expr {[dict exists $shares $name] ? [dict get $shares $name] : 1}]
            dict set figures $form $name [expr {$value * $share}]
        }
    }
    return $figures
}

test predec-row-match-worst {the row gives the schematic's largest deviation, in either order} -body {
    lmap shares {{delay_ps 1.005 rise_ps 0.992} {delay_ps 0.992 rise_ps 1.005}} {
        dict get [lindex [::hullpath::stage::row predec3to8_n1 [predec_condition] \
            [predec_forms $shares {}]] 0] schematic_match_pct
    }
} -result {0.800 0.800}

test predec-row-match-limit {a schematic just past one percent of the model stops the row} -body {
    list [catch {::hullpath::stage::row predec3to8_n1 [predec_condition] [predec_forms {fall_ps 1.0099} {}]}] \
        [catch {::hullpath::stage::row predec3to8_n1 [predec_condition] [predec_forms {fall_ps 1.0101} {}]} message] \
        $message
} -result {0 1 {hullpath: predec3to8_n1 at tt, 1.8 V, 27 C has fall_ps 50.51 in the schematic against 50 modelled, +1.01%, more than 1.0%}}

test predec-row-band {an extracted figure outside the band gives a note, inside none} -body {
    lassign [::hullpath::stage::row predec3to8_n1 [predec_condition] \
        [predec_forms {} {delay_ps 1.499 rise_ps 1.501 fall_delay_ps 0.668 fall_ps 0.666}]] row notes
    list [dict get $row delay_ps] [dict get $row delay_ps_error_pct] [dict get $row model_rise_ps] $notes
} -result {599.6 49.9 100.0 {{note: predec3to8_n1 at tt, 1.8 V, 27 C has rise_ps 150.1 extracted against 100 modelled, a ratio of 1.501 outside 0.667 to 1.5} {note: predec3to8_n1 at tt, 1.8 V, 27 C has fall_ps 33.3 extracted against 50 modelled, a ratio of 0.666 outside 0.667 to 1.5}}}

test predec-row-garbled {a model figure of zero stops the row} -body {
    set figures [predec_forms {} {}]
    dict set figures model delay_ps 0
    ::hullpath::stage::row predec3to8_n1 [predec_condition] $figures
} -returnCodes error -match glob -result {hullpath: * has delay_ps '0', not a positive number}

# ---------------------------------------------------------------- bench

test predec-bench-arguments {the bench refuses no cell, an unknown option and a wrong cell} -body {
    list [catch {::predecoder_timing::arguments {}}] [catch {::predecoder_timing::arguments {--wire predec3to8_n1}}] \
        [catch {::predecoder_timing::arguments {wldrv_k1}}] [catch {::predecoder_timing::arguments {--out}}] \
        [catch {::predecoder_timing::arguments {predec3to8_n1 --only}}] \
        [::predecoder_timing::arguments {--crossings --only ff_wire_high --out x predec3to8_n0 predec3to8_n2}] \
        [dict get [::predecoder_timing::arguments {--parts predec3to8_n1}] parts]
} -result {1 1 1 1 1 {crossings 1 parts 0 only ff_wire_high out x cells {predec3to8_n0 predec3to8_n2}} 1}

test predec-bench-usage {the usage line names the predecoder bench} -body {
    ::predecoder_timing::arguments {}
} -returnCodes error -result {usage: tclsh benches/sky130/predec.tcl [--crossings] [--parts] [--only CONDITION] [--out FOLDER] CELL...}

test predec-bench-out-default {the bench writes to its own folder unless told} -body {
    dict get [::predecoder_timing::arguments {predec3to8_n1}] out
} -result build/sky130/bench/predec

test predec-bench-no-netlist {a cell that was not extracted stops the bench} -body {
    lassign [predec_run [predec_layout none] {} --out runs predec3to8_n1] status output
    list $status [string match {hullpath: cannot read extracted netlist build/extracted/predec3to8_n1.spice; run signoff extract first*} $output]
} -result {1 1}

test predec-bench-garbled {a garbled extracted netlist stops the bench before any run} -body {
    set folder [predec_layout garbled garbled_value.spice]
    lassign [predec_run $folder {} --out runs predec3to8_n1] status output
    list $status [string match {hullpath: extracted predec3to8_n1, line 7 is not*} $output] \
        [file exists [file join $folder runs]]
} -result {1 1 0}

test predec-bench-no-schematic {a cell without its committed schematic stops the bench} -body {
    lassign [predec_run [predec_layout bare extracted_n1.spice 0] {} --out runs predec3to8_n1] status output
    list $status [string match {hullpath: no schematic */cells/sky130/predec3to8_n1.spice*} $output]
} -result {1 1}

test predec-bench-sense-fails {a run whose outputs never move stops the bench} -body {
    set folder [predec_layout fake extracted_n1.spice]
    lassign [predec_run $folder [list PATH $::predec_fake:$::env(PATH)] \
        --only tt --out runs predec3to8_n1] status output
    list $status [string match {*predec3to8_n1 at tt, 1.8 V, 27 C, extracted has P7 at 1e-10 of VDD before the step where it should be high*} $output] \
        [file exists [file join $folder runs corners.csv]]
} -result {1 1 0}

# ---------------------------------------------------------------- run

# The schematic and the model hold the same devices, so one run of each
# at tt must give the same figures: the second simulation of the bench.
test predec-run-schematic-model {the schematic and the model of n = 1 agree at tt} -body {
    set condition [lindex [::hullpath::stage::corners $::predec_limits] 0]
    set jobs {}
    foreach form {schematic model} \
            predecoder [list [file join $::predec_root cells sky130 predec3to8_n1.spice] ""] {
        lappend jobs [dict create name $form folder [file join $::predec_folder run $form] \
            deck [::hullpath::predec::deck $::predec_kit predec3to8_n1 $condition $form $predecoder] \
            init [list "set ngbehavior=[dict get $::predec_kit ngspice_behavior]" "set num_threads=1"] \
            required $::hullpath::predec::figures]
    }
    set results [::hullpath::spice::run_jobs $jobs -workers 2]
    set checked {}
    foreach form {schematic model} {
        if {[dict get $results $form status] ne "ok"} {
            error [dict get $results $form message]
        }
        ::hullpath::predec::check_sense $form [dict get $results $form figures]
    }
    foreach name {delay_ps rise_ps fall_delay_ps fall_ps} {
        ::hullpath::stage::check_match predec3to8_n1 $name \
            [dict get $results schematic figures $name] [dict get $results model figures $name]
        lappend checked $name
    }
    return $checked
} -result {delay_ps rise_ps fall_delay_ps fall_ps}

# ---------------------------------------------------------------- hand

# A0 falls and the near ends of P0 and P7 move in the same 100 ps ramp,
# each through 5 kohm into 100 fF (tau = 500 ps). A far end crosses half
# the supply tau * ln(2 (tau/T) (exp(T/tau) - 1)) = 397.4 ps after the
# ramp starts, 347.4 ps after A0's half way, and takes tau * ln 9 =
# 1098.6 ps from 10 to 90 percent, since it is still under 10 percent
# when the ramp ends.
test predec-measures-hand {the bench's measures give the RC lines' delays and edges} -body {
    set folder [file join $::predec_folder hand]
    file mkdir $folder
    set lines [list "* RC lines for the predecoder bench's measures" \
        "VA a0 0 pwl(0 1.8 200p 1.8 300p 0)" \
        "VP0 p0 0 pwl(0 0 200p 0 300p 1.8)" \
        "VP7 p7 0 pwl(0 1.8 200p 1.8 300p 0)" \
        "R0 p0 p0_far 5k" "C0 p0_far 0 100f" \
        "R7 p7 p7_far 5k" "C7 p7_far 0 100f"]
    for {set line 1} {$line < 7} {incr line} {
        lappend lines "R$line p${line}_far 0 1k"
    }
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [concat $lines [::hullpath::predec::measures 1.8]] \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    set figures [::hullpath::spice::parse_log $log deck.sp $::hullpath::predec::figures]
    ::hullpath::predec::check_sense rc $figures
    lmap {name hand} {delay_ps 347.4 rise_ps 1098.6 fall_delay_ps 347.4 fall_ps 1098.6} {
        expr {abs([dict get $figures $name] / $hand - 1) < 0.002}
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------- band

# Runs the bench once on the four extracted predecoders at tt, then
# holds each figure of one cell to the ratio band around the tool's
# model. Returns the figures outside the band. make test extracts the
# cells before the suites run.
proc predec_band {cell} {
    if {![info exists ::predec_band_rows]} {
        set out   [file join $::predec_folder band]
        set here  [pwd]
        set cells {predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2}
        cd $::predec_root
        try {
            exec tclsh $::predec_bench --only tt --out $out {*}$cells 2>@1
            lassign [::hullpath::report::read_csv [file join $out corners.csv]] columns rows
        } finally {
            cd $here
        }
        set ::predec_band_rows $rows
    }
    set found {}
    foreach row $::predec_band_rows {
        if {[dict get $row cell] eq $cell} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "the bench of $cell gave [llength $found] rows at tt"
    }
    set row [lindex $found 0]
    set outside {}
    foreach name {delay_ps rise_ps fall_delay_ps fall_ps} {
        if {[catch {::hullpath::stage::check_ratio $cell $name \
                [dict get $row $name] [dict get $row model_$name]}]} {
            lappend outside $name
        }
    }
    return $outside
}

# The model has no wiring and no junctions, so these cases show how far
# each drawn predecoder lies from it at tt.
foreach cell {predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2} {
    test predec-band-$cell "extracted $cell lies within the band of the model at tt" -body {
        predec_band $cell
    } -result {}
}

file delete -force $predec_folder
cleanupTests
