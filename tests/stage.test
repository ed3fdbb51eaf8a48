# ============================================================================
# stage.test  word-line driver bench: names, netlists, decks and checks
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::kit
package require hullpath::limits
package require hullpath::stage
package require hullpath::report
package require hullpath::spice

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set stage_root   [file dirname [file dirname [file normalize [info script]]]]
set stage_bench  [file join $stage_root benches sky130 wldrv.tcl]
set stage_fake   [file join $stage_root tests cases guard bin]
set stage_kit    [::hullpath::kit::load sky130]
set stage_limits [::hullpath::limits::read [file join $stage_root signoff rowdec6_sky130.limits.toml]]
set stage_folder [file join [temporaryDirectory] stage]
file delete -force $stage_folder
file mkdir $stage_folder

source $stage_bench

# ---------------------------------------------------------------- helpers

proc stage_netlist {{header ".subckt wldrv_k1p5 A B WL VDD VSS"} {body ""} {ends ".ends wldrv_k1p5"}} {
    if {$body eq ""} {
        set body [list "X0 WL n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15" \
            "Rw0 WL WL__1 100" "Cw0 WL VSS 1e-15"]
    }
    join [list "* wldrv_k1p5, extracted by Magic" $header {*}$body $ends] \n
}

proc stage_condition {{resistance 1} {capacitance 1}} {
    ::hullpath::stage::condition tt tt 1.8 27 $resistance $capacitance
}

# Runs the bench with the given settings in the environment and returns
# its exit status and standard error.
proc stage_run {settings args} {
    set saved [array get ::env]
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {
        exec tclsh $::stage_bench {*}$args 2>@1
    } output]
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
    list $status $output
}

# ---------------------------------------------------------------- names

test stage-cell-names {each chain value has its cell, and back} -body {
    lmap k {0 1 1.5 2} {
        set cell [::hullpath::stage::cell $k]
        list $cell [::hullpath::stage::chain $cell]
    }
} -result {{wldrv_k0 0} {wldrv_k1 1} {wldrv_k1p5 1.5} {wldrv_k2 2}}

test stage-cell-unknown-value {a chain value outside the four is refused} -body {
    ::hullpath::stage::cell 3
} -returnCodes error -match glob -result {*chain value '3' is not one of*}

test stage-chain-unknown {names that are no driver cell are refused} -body {
    lmap name {wldrv_k3 wldrv_k1.5 wldrv_k1p50 wldrv_k01 wldrv_k wldrv nand2 {}} {
        catch {::hullpath::stage::chain $name}
    }
} -result {1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- conditions

test stage-corners-locked {the corners are the limits file's, at its supply and temperature} -body {
    lmap condition [::hullpath::stage::corners $::stage_limits] {
        dict with condition {}
        list $name $process $vdd $temp $resistance $capacitance
    }
} -result {{tt tt 1.8 27 1 1} {ss ss 1.6 125 1 1} {ff ff 1.95 -40 1 1}}

test stage-condition-garbled {a supply that is no number is refused} -body {
    ::hullpath::stage::condition tt tt 1.8V 27
} -returnCodes error -result {hullpath: condition tt has supply '1.8V', not a finite number}

test stage-condition-zero-factor {a wire factor of zero is refused} -body {
    ::hullpath::stage::condition tt tt 1.8 27 1 0
} -returnCodes error -result {hullpath: condition tt has capacitance factor 0, not above zero}

test stage-crossings {the crossings are the low-supply corners and the wire corners} -body {
    lmap condition [::driver::crossings $::stage_kit [::hullpath::stage::corners $::stage_limits]] {
        dict with condition {}
        list $name $process $vdd $temp $resistance $capacitance
    }
} -result {{ss_cold_low ss 1.6 -40 1 1} {ff_hot_low ff 1.6 125 1 1} {ss_wire_low ss 1.6 125 0.847 0.81} {ss_wire_high ss 1.6 125 1.153 1.19} {ff_wire_low ff 1.95 -40 0.847 0.81} {ff_wire_high ff 1.95 -40 1.153 1.19}}

# ---------------------------------------------------------------- netlists

test stage-scaled-values {every resistor and capacitor is scaled, devices are not} -body {
    set text [::hullpath::stage::scaled [stage_netlist] wldrv_k1p5 1.153 1.19]
    lrange [split $text \n] 2 4
} -result {{X0 WL n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15} {Rw0 WL WL__1 115.3} {Cw0 WL VSS 1.19e-15}}

test stage-scaled-ports {a netlist with other ports is refused} -body {
    ::hullpath::stage::scaled [stage_netlist ".subckt wldrv_k1p5 B A WL VDD VSS"] wldrv_k1p5 1 1
} -returnCodes error -match glob -result {*opens '.subckt wldrv_k1p5 B A WL VDD VSS', not*}

test stage-scaled-other-cell {a netlist of another cell is refused} -body {
    ::hullpath::stage::scaled [stage_netlist ".subckt wldrv_k2 A B WL VDD VSS"] wldrv_k1p5 1 1
} -returnCodes error -match glob -result {*opens '.subckt wldrv_k2*}

test stage-scaled-no-subckt {a netlist without its subcircuit is refused} -body {
    ::hullpath::stage::scaled "* empty" wldrv_k1p5 1 1
} -returnCodes error -result {hullpath: extracted wldrv_k1p5 has no .subckt line}

test stage-scaled-no-ends {a cut netlist is refused} -body {
    ::hullpath::stage::scaled [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" "" ""] wldrv_k1p5 1 1
} -returnCodes error -result {hullpath: extracted wldrv_k1p5 has no .ends line}

test stage-scaled-garbled-value {a resistor whose value is no number is refused} -body {
    ::hullpath::stage::scaled [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" \
        [list "Rw0 WL WL__1 1k"]] wldrv_k1p5 1 1
} -returnCodes error -match glob -result {*line 3 is not 'NAME NODE NODE VALUE': Rw0 WL WL__1 1k}

test stage-scaled-short-line {a capacitor with a missing node is refused} -body {
    ::hullpath::stage::scaled [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" \
        [list "Cw0 WL 1e-15"]] wldrv_k1p5 1 1
} -returnCodes error -match glob -result {*line 3 is not*}

test stage-stripped-capacitance {resistors join their nodes, led by the port, and capacitors stay} -body {
    set text [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" [list \
        "X0 WL__2 n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 w=1.68 l=0.15" \
        "Rw0 WL__1 WL__2 100" "Rw1 WL__1 WL 5" "Cw0 WL__2 VSS 1e-15" "Cw1 n1 WL__1 2e-16"]]
    lrange [split [::hullpath::stage::stripped $text wldrv_k1p5 capacitance] \n] 2 end-1
} -result {{X0 WL n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 w=1.68 l=0.15} {Cw0 WL VSS 1e-15} {Cw1 n1 WL 2e-16}}

test stage-stripped-devices {devices keeps the transistors with their junctions} -body {
    set text [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" [list \
        "X0 WL__2 n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 w=1.68 l=0.15" \
        "Rw0 WL WL__2 100" "Cw0 WL__2 VSS 1e-15"]]
    lrange [split [::hullpath::stage::stripped $text wldrv_k1p5 devices] \n] 2 end-1
} -result {{X0 WL n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 w=1.68 l=0.15}}

test stage-stripped-bare {bare also drops the junction areas and perimeters} -body {
    set text [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" [list \
        "X0 WL n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 AS=0.1 ps=1 w=1.68 l=0.15"]]
    lrange [split [::hullpath::stage::stripped $text wldrv_k1p5 bare] \n] 2 end-1
} -result {{X0 WL n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15}}

test stage-stripped-ports-joined {two ports joined by a resistor are refused} -body {
    set text [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" [list "Rw0 WL n1 5" "Rw1 n1 VSS 5"]]
    ::hullpath::stage::stripped $text wldrv_k1p5 devices
} -returnCodes error -result {hullpath: extracted wldrv_k1p5 joins ports WL and VSS through a resistor}

test stage-stripped-unknown {an unknown part is refused} -body {
    ::hullpath::stage::stripped [stage_netlist] wldrv_k1p5 wiring
} -returnCodes error -result {hullpath: a stripped netlist keeps capacitance, devices or bare, not 'wiring'}

test stage-stripped-garbled {a garbled resistor is refused before any join} -body {
    ::hullpath::stage::stripped [stage_netlist ".subckt wldrv_k1p5 A B WL VDD VSS" \
        [list "Rw0 WL n1"]] wldrv_k1p5 devices
} -returnCodes error -match glob -result {*line 3 is not 'NAME NODE NODE VALUE'*}

test stage-model-k1p5 {the model of k = 1.5 is the NAND2, inv1, inv4 and inv16} -body {
    lmap line [::hullpath::stage::model $::stage_kit 1.5] {
        regexp {^X(\S+) .* W=(\S+) L=(\S+) m=(\d+)$} $line -> name w l m
        list $name $w $l $m
    }
} -result {{nand_n1 0.840 0.150 1} {nand_p1 0.840 0.180 1} {nand_n2 0.840 0.150 1} {nand_p2 0.840 0.180 1} {wl_wl_chain1_n 0.420 0.150 1} {wl_wl_chain1_p 0.840 0.180 1} {wl_wl_chain2_n 1.680 0.150 1} {wl_wl_chain2_p 3.360 0.180 1} {wl_wl_chain3_n 1.680 0.150 4} {wl_wl_chain3_p 3.360 0.250 4}}

test stage-model-k0 {at k = 0 the NAND's inverter drives the line at the word-line length} -body {
    lmap line [lrange [::hullpath::stage::model $::stage_kit 0] 4 end] {
        regexp {^X(\S+) (\S+) (\S+) .* L=(\S+) m=(\d+)$} $line -> name drain gate l m
        list $name $drain $gate $l $m
    }
} -result {{wl_wl_inv_n wl nand 0.150 1} {wl_wl_inv_p wl nand 0.250 1}}

# Hand calculation: 32 cells of 3.13 um are 100.16 um of strap, which at
# 0.543 ohm/um and 0.0871 fF/um is 54.39 ohm and 8.724 fF.
test stage-load-hand {the word-line load is the strap's pi and 64 access gates} -body {
    set lines [::hullpath::stage::load $::stage_kit [stage_condition]]
    list [lrange [lindex $lines 0] 3 end] [lindex $lines 1 3] [lindex $lines 2 3] \
        [regexp -inline {m=\d+} [lindex $lines 3]] [regexp -inline {m=\d+} [lindex $lines 4]] \
        [llength $lines]
} -result {54.39 4.362f 4.362f m=32 m=32 5}

test stage-load-wire-corner {the wire corner scales the strap, not the access gates} -body {
    set lines [::hullpath::stage::load $::stage_kit [stage_condition 1.153 1.19]]
    list [lindex $lines 0 3] [lindex $lines 1 3] [lindex [regexp -inline {W=\S+ L=\S+ m=\d+} [lindex $lines 3]] 0]
} -result {62.71 5.191f {W=0.420 L=0.150 m=32}}

# ---------------------------------------------------------------- decks

test stage-deck-extracted {the extracted deck instantiates the cell on the load} -body {
    set deck [::hullpath::stage::deck $::stage_kit wldrv_k1p5 [stage_condition] extracted \
        [::hullpath::stage::scaled [stage_netlist] wldrv_k1p5 1 1]]
    list [regexp -line {^XDUT a b wl vdd 0 wldrv_k1p5$} $deck] \
        [regexp -line {^\.lib \S+sky130\.lib\.spice tt$} $deck] \
        [regexp -line {^Xwl_far_access 0 wl_far 0 0 } $deck] \
        [regexp -line {rise_s trig v\(wl_far\) val=0.18 rise=1 targ v\(wl_far\) val=1.62 rise=1$} $deck] \
        [regexp {Xnand_n1} $deck]
} -result {1 1 1 1 0}

test stage-deck-model {the model deck holds the model's devices and no cell} -body {
    set deck [::hullpath::stage::deck $::stage_kit wldrv_k2 [stage_condition] model]
    list [regexp {XDUT} $deck] [regexp -all -line {^Xwl_wl_} $deck] \
        [regexp -line {^Xwl_wl_chain4_p wl \S+ vdd vdd \S+ W=3.840 L=0.250 m=14$} $deck]
} -result {0 10 1}

test stage-deck-schematic {the schematic deck includes the committed schematic} -body {
    set deck [::hullpath::stage::deck $::stage_kit wldrv_k0 [stage_condition] schematic \
        /project/cells/sky130/wldrv_k0.spice]
    list [regexp -line {^\.include /project/cells/sky130/wldrv_k0\.spice$} $deck] \
        [regexp -line {^XDUT a b wl vdd 0 wldrv_k0$} $deck] [regexp {Xnand_n1} $deck]
} -result {1 1 0}

test stage-deck-schematic-space {a schematic path holding a space is refused} -body {
    ::hullpath::stage::deck $::stage_kit wldrv_k0 [stage_condition] schematic \
        {/project copy/cells/sky130/wldrv_k0.spice}
} -returnCodes error -result {hullpath: the wldrv_k0 deck includes schematic '/project copy/cells/sky130/wldrv_k0.spice', which holds white space that ngspice cannot read in a deck}

test stage-deck-unknown {a deck of another form is refused} -body {
    ::hullpath::stage::deck $::stage_kit wldrv_k0 [stage_condition] layout
} -returnCodes error -result {hullpath: a driver deck is extracted, capacitance, devices, bare, schematic or model, not 'layout'}

# Hand calculation: a 100 ps ramp through 10 kohm into 100 fF, tau = 1 ns.
# The output crosses half the supply tau * ln(2 (tau/T) (exp(T/tau) - 1))
# = 743.6 ps after the ramp starts, 693.6 ps after the input's half way,
# and takes tau * ln 9 = 2197.2 ps from 10 to 90 percent. The fall starts
# 5 tau later from 1 - 1.0517 exp(-5) of the supply, so its half way comes
# at tau * ln(2 * 1.0517 (1 - exp(-5))) = 736.8 ps, a delay of 686.8 ps.
test stage-measures-hand {the bench's measures give the RC line's delay and rise} -body {
    set folder [file join $::stage_folder hand]
    file mkdir $folder
    set deck [join [list "* RC line for the bench's measures" ".param supply = 1.8" \
        [::hullpath::stage::step] "R1 a wl_far 10k" "C1 wl_far 0 100f" \
        {*}[::hullpath::stage::measures 1.8]] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    set figures [::hullpath::spice::parse_log $log deck.sp $::hullpath::stage::figures]
    ::hullpath::stage::check_sense rc $figures
    lmap {name hand} {delay_ps 693.6 rise_ps 2197.2 fall_delay_ps 686.8 fall_ps 2197.2} {
        expr {abs([dict get $figures $name] / $hand - 1) < 0.002}
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------- checks

test stage-sense-good {a line that rises and falls again passes} -body {
    ::hullpath::stage::check_sense run {start_share 0.001 high_share 0.999 end_share 0.002}
} -result {}

test stage-sense-limits {each share just past its limit fails, just inside passes} -body {
    set results {}
    foreach {name inside outside} {start_share 0.099 0.1 high_share 0.901 0.9 end_share 0.099 0.1} {
        set good [dict create start_share 0 high_share 1 end_share 0]
        foreach value [list $inside $outside] {
            dict set good $name $value
            lappend results [catch {::hullpath::stage::check_sense run $good}]
        }
    }
    return $results
} -result {0 1 0 1 0 1}

test stage-sense-swapped {a line that falls where it should rise fails} -body {
    ::hullpath::stage::check_sense run {start_share 1 high_share 0 end_share 1}
} -returnCodes error -result {hullpath: run has the word line at 1 of VDD where it should be low}

test stage-sense-missing {a share that was not printed fails} -body {
    ::hullpath::stage::check_sense run {start_share 0 end_share 0}
} -returnCodes error -result {hullpath: run printed no high_share}

test stage-sense-garbled {a share that is no number fails} -body {
    ::hullpath::stage::check_sense run {start_share 0 high_share nan end_share 0}
} -returnCodes error -result {hullpath: run printed no high_share}

test stage-ratio-inside {ratios just inside the band pass} -body {
    list [::hullpath::stage::check_ratio run delay_ps 668 1000] \
        [::hullpath::stage::check_ratio run delay_ps 1499 1000]
} -result {0.668 1.499}

test stage-ratio-outside {ratios just past the band fail in both orders} -body {
    list [catch {::hullpath::stage::check_ratio run delay_ps 666 1000}] \
        [catch {::hullpath::stage::check_ratio run delay_ps 1501 1000}] \
        [catch {::hullpath::stage::check_ratio run delay_ps 2 1}] \
        [catch {::hullpath::stage::check_ratio run delay_ps 1 2}]
} -result {1 1 1 1}

test stage-ratio-message {a factor of two names both figures} -body {
    ::hullpath::stage::check_ratio wldrv_k0 rise_ps 2000 1000
} -returnCodes error -result {hullpath: wldrv_k0 has rise_ps 2000 extracted against 1000 modelled, a ratio of 2.000 outside 0.667 to 1.5}

test stage-outside-band {the band's reason is empty inside it and names the figures outside} -body {
    list [::hullpath::stage::outside run delay_ps 1499 1000] \
        [::hullpath::stage::outside run delay_ps 1000 1501]
} -result {{} {run has delay_ps 1000 extracted against 1501 modelled, a ratio of 0.666 outside 0.667 to 1.5}}

test stage-outside-garbled {a figure that is not positive fails instead of giving a note} -body {
    list [catch {::hullpath::stage::outside run delay_ps -3 100} message] $message
} -result {1 {hullpath: run has delay_ps '-3', not a positive number}}

test stage-match-inside {a schematic figure just inside one percent of the model passes} -body {
    list [format %.2f [::hullpath::stage::check_match run delay_ps 100.99 100]] \
        [format %.2f [::hullpath::stage::check_match run delay_ps 99.01 100]]
} -result {0.99 -0.99}

test stage-match-outside {a schematic figure just past one percent fails in both orders} -body {
    list [catch {::hullpath::stage::check_match run delay_ps 101.01 100}] \
        [catch {::hullpath::stage::check_match run delay_ps 98.99 100}] \
        [catch {::hullpath::stage::check_match run delay_ps 100 98.99}]
} -result {1 1 1}

test stage-match-message {a deviation names both figures and its sign} -body {
    ::hullpath::stage::check_match wldrv_k1 fall_ps 47.9 47.4
} -returnCodes error -result {hullpath: wldrv_k1 has fall_ps 47.9 in the schematic against 47.4 modelled, +1.05%, more than 1.0%}

test stage-match-garbled {a schematic figure of no number fails} -body {
    list [catch {::hullpath::stage::check_match run delay_ps {} 100}] \
        [catch {::hullpath::stage::check_match run delay_ps 100 0}]
} -result {1 1}

test stage-ratio-garbled {a model figure of zero or no number fails} -body {
    list [catch {::hullpath::stage::check_ratio run delay_ps 100 0}] \
        [catch {::hullpath::stage::check_ratio run delay_ps abc 100}] \
        [catch {::hullpath::stage::check_ratio run delay_ps 100 -5}]
} -result {1 1 1}

# ---------------------------------------------------------------- bench

test stage-bench-arguments {the bench refuses no cell, an unknown option and a wrong cell} -body {
    list [catch {::driver::arguments {}}] [catch {::driver::arguments {--fast wldrv_k0}}] \
        [catch {::driver::arguments {inv16}}] [catch {::driver::arguments {--out}}] \
        [catch {::driver::arguments {wldrv_k0 --only}}] \
        [::driver::arguments {--crossings --parts --only ss_wire_low --out x wldrv_k0 wldrv_k2}]
} -result {1 1 1 1 1 {crossings 1 parts 1 only ss_wire_low out x cells {wldrv_k0 wldrv_k2}}}

test stage-bench-only {--only keeps the named condition and refuses an unknown one} -body {
    set corners [::hullpath::stage::corners $::stage_limits]
    list [lmap condition [::driver::chosen $corners ss] {dict get $condition name}] \
        [llength [::driver::chosen $corners ""]] [catch {::driver::chosen $corners hot} message] $message
} -result {ss 3 1 {hullpath: no condition 'hot' (known: tt, ss, ff)}}

test stage-bench-no-netlist {a cell that was not extracted stops the bench} -body {
    set folder [file join $::stage_folder none]
    lassign [stage_run {} --out $folder wldrv_k0] status output
    list $status [string match {*cannot read extracted netlist*wldrv_k0.spice; run signoff extract first*} $output]
} -setup {
    set here [pwd]
    cd $::stage_folder
    file mkdir signoff
    file copy -force [file join $::stage_root signoff rowdec6_sky130.limits.toml] signoff
} -cleanup {
    cd $here
} -result {1 1}

test stage-bench-sense-fails {a run whose line never rises stops the bench} -body {
    set folder [file join $::stage_folder fake]
    file mkdir [file join $folder build extracted]
    set channel [open [file join $folder build extracted wldrv_k1p5.spice] w]
    puts $channel [stage_netlist]
    close $channel
    file mkdir [file join $folder signoff] [file join $folder cells sky130]
    file copy -force [file join $::stage_root signoff rowdec6_sky130.limits.toml] \
        [file join $folder signoff]
    file copy -force [file join $::stage_root cells sky130 wldrv_k1p5.spice] \
        [file join $folder cells sky130]
    cd $folder
    lassign [stage_run [list PATH $::stage_fake:$::env(PATH)] --out runs wldrv_k1p5] status output
    list $status [string match {*wldrv_k1p5 at tt, 1.8 V, 27 C, extracted has the word line at 1e-10 of VDD where it should be high*} $output] \
        [file exists [file join $folder runs corners.csv]]
} -setup {
    set here [pwd]
} -cleanup {
    cd $here
} -result {1 1 0}

test stage-bench-no-schematic {a cell without its committed schematic stops the bench} -body {
    set folder [file join $::stage_folder bare]
    file mkdir [file join $folder build extracted] [file join $folder signoff]
    set channel [open [file join $folder build extracted wldrv_k1p5.spice] w]
    puts $channel [stage_netlist]
    close $channel
    file copy -force [file join $::stage_root signoff rowdec6_sky130.limits.toml] \
        [file join $folder signoff]
    cd $folder
    lassign [stage_run {} --out runs wldrv_k1p5] status output
    list $status [string match {hullpath: no schematic */cells/sky130/wldrv_k1p5.spice*} $output]
} -setup {
    set here [pwd]
} -cleanup {
    cd $here
} -result {1 1}

# ---------------------------------------------------------------- tables

# Results of the three forms of one cell at tt, each form's figures
# scaled from a clean run by the given factor.
proc stage_results {factors {status ok}} {
    set results {}
    foreach form {extracted schematic model} factor $factors {
        set figures [dict create start_share 0 high_share 1 end_share 0]
        foreach {name value} {delay_ps 300 rise_ps 100 fall_delay_ps 250 fall_ps 50} {
            dict set figures $name [expr {$value * $factor}]
        }
        dict set results wldrv_k1 tt $form [dict create status $status \
            message "ngspice failed in $form" figures $figures]
    }
    set named {}
    dict for {form result} [dict get $results wldrv_k1 tt] {
        dict set named wldrv_k1/tt/$form $result
    }
    return $named
}

test stage-collect-rows {each cell and condition gives a row and its notes} -body {
    lassign [::hullpath::stage::collect [stage_results {1.6 1 1}] wldrv_k1 \
        [list [stage_condition]] {extracted schematic model} {} ::hullpath::stage::check_sense] \
        rows part_rows notes
    list [llength $rows] [dict get [lindex $rows 0] delay_ps_error_pct] $part_rows [llength $notes]
} -result {1 60.0 {} 4}

test stage-collect-failed {a failed run stops the tables} -body {
    ::hullpath::stage::collect [stage_results {1 1 1} error] wldrv_k1 \
        [list [stage_condition]] {extracted schematic model} {} ::hullpath::stage::check_sense
} -returnCodes error -result {ngspice failed in extracted}

test stage-collect-sense {a run whose levels are wrong stops the tables} -body {
    set results [stage_results {1 1 1}]
    dict set results wldrv_k1/tt/model figures end_share 0.5
    ::hullpath::stage::collect $results wldrv_k1 [list [stage_condition]] \
        {extracted schematic model} {} ::hullpath::stage::check_sense
} -returnCodes error -match glob -result {hullpath: wldrv_k1 at tt, 1.8 V, 27 C, model *}

test stage-collect-missing {a form that did not run stops the tables} -body {
    ::hullpath::stage::collect [stage_results {1 1 1}] wldrv_k1 [list [stage_condition]] \
        {extracted schematic model bare} {} ::hullpath::stage::check_sense
} -returnCodes error -match glob -result {*wldrv_k1/tt/bare*}

# ---------------------------------------------------------------- band

# Runs the bench of one extracted driver at tt, then holds each figure of
# the extracted cell to the ratio band around the tool's model. Returns
# the figures outside the band. make test extracts the drivers before
# the suites run, once for every target that reads them, since two
# extractions of one cell at once would write the same netlist.
proc stage_band {cell} {
    set here [pwd]
    cd $::stage_root
    try {
        set out [file join $::stage_folder band $cell]
        exec tclsh $::stage_bench --only tt --out $out $cell 2>@1
        lassign [::hullpath::report::read_csv [file join $out corners.csv]] columns rows
    } finally {
        cd $here
    }
    if {[llength $rows] != 1} {
        error "the bench of $cell gave [llength $rows] rows at tt"
    }
    set row [lindex $rows 0]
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
# each drawn driver lies from it at tt.
foreach cell {wldrv_k0 wldrv_k1 wldrv_k1p5 wldrv_k2} {
    test stage-band-$cell "extracted $cell lies within the band of the model at tt" -body {
        stage_band $cell
    } -result {}
}

file delete -force $stage_folder
cleanupTests
