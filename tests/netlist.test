# ============================================================================
# netlist.test  path netlist structure, devices, wires and decks
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::netlist
package require hullpath::mag

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set netlist_root [file dirname [file dirname [file normalize [info script]]]]
set netlist_kit  [::hullpath::kit::load sky130]

proc netlist_shape {r c} {
    dict create r $r c $c rows [expr {1 << $r}] cells_per_line [expr {1 << ($c + 5)}]
}

proc netlist_path {r c n k {kit ""}} {
    if {$kit eq ""} {
        set kit $::netlist_kit
    }
    ::hullpath::netlist::path $kit [netlist_shape $r $c] [::hullpath::logic::decoder $r $n $k]
}

# The value of one R or C line of a body, by its element name.
proc netlist_element {body name} {
    foreach line $body {
        if {[lindex $line 0] eq $name} {
            set value [lindex $line 3]
            if {[string index $value end] eq "f"} {
                return [expr {[string range $value 0 end-1] * 1e-15}]
            }
            return $value
        }
    }
    error "no element $name"
}

# Gate width hung on a node: the sum of W times m over every transistor
# of one kind whose gate terminal is that node.
proc netlist_gate_width {body kind node} {
    set model [dict get $::netlist_kit [expr {$kind eq "n" ? "nmos_model" : "pmos_model"}]]
    set total 0.0
    foreach line $body {
        if {![string match X* $line] || [string match *_access* [lindex $line 0]]
                || [lindex $line 5] ne $model || [lindex $line 2] ne $node} {
            continue
        }
        regexp {W=([0-9.]+)} $line -> width
        regexp {m=([0-9]+)} $line -> multiple
        set total [expr {$total + $width * $multiple}]
    }
    return $total
}

proc netlist_close {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# ---------------------------------------------------------------- islands

test netlist-islands-inv16 {a 16x pmos is four islands of 3.36 um} -body {
    ::hullpath::kit::islands $netlist_kit 13.44
} -result {4 3.36}

test netlist-islands-inv64 {a 64x pmos is fourteen islands of 3.84 um} -body {
    ::hullpath::kit::islands $netlist_kit 53.76
} -result {14 3.84}

test netlist-islands-limit {a finger at the limit is one island, just past it two} -body {
    list [::hullpath::kit::islands $netlist_kit 4.0] \
        [::hullpath::kit::islands $netlist_kit 4.01]
} -result {{1 4.0} {2 2.005}}

test netlist-islands-widest-bin {a device above the widest bin is split below it} -body {
    set kit [dict replace $netlist_kit width_max_um 2.0]
    ::hullpath::kit::islands $kit 13.44
} -result {7 1.92}

test netlist-islands-drawn {the netlist's islands are the drawn inverters' islands} -body {
    set built [file join $netlist_root build sky130 mag]
    set result {}
    foreach {cell size} {inv1 1 inv4 4 inv16 16} {
        set width [expr {$size * [dict get $netlist_kit pmos_width_um]}]
        lassign [::hullpath::kit::islands $netlist_kit $width] count
        lappend result [expr {$count == [llength [::hullpath::mag::rects [file join $built $cell.mag] pmos]]}]
    }
    set result
} -result {1 1 1}

# ---------------------------------------------------------------- devices

test netlist-inverter-devices {a 16x inverter is two kit instances with m=4} -body {
    ::hullpath::netlist::gate_devices $netlist_kit inv16 inv 16 {a} y vdd1 "" 1
} -result {{Xinv16_n y a 0 0 sky130_fd_pr__nfet_01v8 W=1.680 L=0.150 m=4} {Xinv16_p y a vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=3.360 L=0.180 m=4}}

test netlist-wordline-length {the gate that drives a word line has the word-line pmos length} -body {
    lindex [::hullpath::netlist::gate_devices $netlist_kit drv inv 4 {a} y vdd1 wordline 1] 1
} -result {Xdrv_p y a vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=3.360 L=0.250 m=1}

test netlist-merged-multiple {merged loads multiply the island count} -body {
    lindex [::hullpath::netlist::gate_devices $netlist_kit load inv 16 {a} y vdd1 "" 3] 0
} -result {Xload_n y a 0 0 sky130_fd_pr__nfet_01v8 W=1.680 L=0.150 m=12}

test netlist-nand3 {a NAND3 is a stack of three nmos of three times the width} -body {
    ::hullpath::netlist::gate_devices $netlist_kit g nand 1 {a b c} y v "" 1
} -result {{Xg_n1 g_s1 a 0 0 sky130_fd_pr__nfet_01v8 W=1.260 L=0.150 m=1} {Xg_p1 y a v v sky130_fd_pr__pfet_01v8 W=0.840 L=0.180 m=1} {Xg_n2 g_s2 b g_s1 0 sky130_fd_pr__nfet_01v8 W=1.260 L=0.150 m=1} {Xg_p2 y b v v sky130_fd_pr__pfet_01v8 W=0.840 L=0.180 m=1} {Xg_n3 y c g_s2 0 sky130_fd_pr__nfet_01v8 W=1.260 L=0.150 m=1} {Xg_p3 y c v v sky130_fd_pr__pfet_01v8 W=0.840 L=0.180 m=1}}

test netlist-unknown-gate {a gate type without transistors fails} -body {
    ::hullpath::netlist::gate_devices $netlist_kit g xor 1 {a b} y v "" 1
} -returnCodes error -result {hullpath: the path netlist has no transistors for gate type 'xor'}

# ---------------------------------------------------------------- wires

# Hand calculation from the kit's nominal sheet resistance and its area
# and fringe capacitance: 0.125 ohm/sq, metal2 17.5 aF/um2 and 37.76
# aF/um at 0.14 um, metal1 25.78 aF/um2 and 40.57 aF/um at 0.23 um.
proc netlist_hand {layer length} {
    switch -- $layer {
        predecode { set sheet 0.047; set width 0.30; set area 12.37e-18; set fringe 40.99e-18 }
        wordline  { set sheet 0.125; set width 0.23; set area 25.78e-18; set fringe 40.57e-18 }
    }
    list [expr {$length * $sheet / $width}] [expr {$length * ($area * $width + 2 * $fringe)}]
}

test netlist-pi-predecode {the predecode pi matches a hand calculation} -body {
    set body [dict get [netlist_path 6 0 1 1.5] body]
    lassign [netlist_hand predecode [expr {64 * 2.72}]] r c
    list [netlist_close [netlist_element $body Rg0_p0] $r 0.01] \
        [netlist_close [netlist_element $body Cg0_p0_near] [expr {$c / 2}] 0.01] \
        [netlist_close [netlist_element $body Cg0_p0_far] [expr {$c / 2}] 0.01]
} -result {1 1 1}

test netlist-pi-wordline {the word-line pi matches a hand calculation at 32 and 256 cells} -body {
    set result {}
    foreach {c cells} {0 32 3 256} {
        set body [dict get [netlist_path 6 $c 1 1.5] body]
        lassign [netlist_hand wordline [expr {$cells * 3.13}]] r cap
        lappend result [netlist_close [netlist_element $body Rwl0] $r 0.01] \
            [netlist_close [netlist_element $body Cwl0_far] [expr {$cap / 2}] 0.01]
    }
    set result
} -result {1 1 1 1}

test netlist-access-loads {each word-line end carries half the access gates} -body {
    set body [dict get [netlist_path 6 3 1 1.5] body]
    lsearch -all -inline -glob $body Xwl0*access*
} -result {{Xwl0_access 0 wl0 0 0 sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=256} {Xwl0_far_access 0 wl0_far 0 0 sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=256}}

test netlist-wire-unknown {an unknown wire fails} -body {
    ::hullpath::netlist::wire $netlist_kit bitline [netlist_shape 6 0]
} -returnCodes error -result {hullpath: unknown wire 'bitline'}

# ---------------------------------------------------------------- loads

# Every node of the path carries the gate width of its real readers in
# the whole decoder, counted from the logic and from the netlist apart.
proc netlist_loads_match {r n k} {
    set decoder [::hullpath::logic::decoder $r $n $k]
    set path    [netlist_path $r 0 $n $k]
    set body    [dict get $path body]
    set fanout  [::hullpath::logic::fanout [dict get $decoder gates]]
    set gates   [dict create]
    foreach gate [dict get $decoder gates] {
        dict set gates [dict get $gate name] $gate
    }
    set nets [dict get $decoder pins]
    foreach gate [dict get $decoder gates] {
        lappend nets [dict get $gate output]
    }
    set wrong {}
    foreach net $nets {
        set node [string map {. _} $net]
        set present [expr {[netlist_gate_width $body n $node] + [netlist_gate_width $body n ${node}_far]}]
        if {$present == 0} {
            continue
        }
        set wanted 0.0
        if {[dict exists $fanout $net]} {
            foreach reader [dict get $fanout $net] {
                set gate  [dict get $gates [lindex $reader 0]]
                set width [expr {[dict get $gate size] * [dict get $::netlist_kit nmos_width_um]}]
                if {[dict get $gate type] eq "nand"} {
                    set width [expr {$width * [llength [dict get $gate inputs]]}]
                }
                set wanted [expr {$wanted + $width}]
            }
        }
        if {![netlist_close $present $wanted 0.002]} {
            lappend wrong [list $net $present $wanted]
        }
    }
    return $wrong
}

test netlist-loads-r6 {every node of r = 6 carries its real readers} -body {
    netlist_loads_match 6 1 1.5
} -result {}

test netlist-loads-r3 {every node of r = 3 carries its real readers} -body {
    netlist_loads_match 3 0 1.5
} -result {}

test netlist-loads-r7 {every node of r = 7, with its 1-bit group, carries its real readers} -body {
    netlist_loads_match 7 2 0
} -result {}

test netlist-loads-r9 {every node of r = 9 with NAND3 drivers carries its real readers} -body {
    netlist_loads_match 9 0 2
} -result {}

test netlist-no-misload {every candidate of r = 3 to 9 loads each net with its real readers} -body {
    set result {}
    foreach r {3 4 5 6 7 8 9} {
        foreach n [expr {$r == 3 ? {0} : {0 1 1.5 2}}] {
            foreach k {0 1 1.5 2} {
                set path [netlist_path $r 0 $n $k]
                if {[llength [dict get $path misloaded]] || [dict get $path devices] >= 2000} {
                    lappend result [list $r $n $k [dict get $path devices] [dict get $path misloaded]]
                }
            }
        }
    }
    set result
} -result {}

# ---------------------------------------------------------------- meters

test netlist-meter-counts {the meters stand for every gate of the decoder once} -body {
    set result {}
    foreach {r n k} {3 0 2 6 1 1.5 7 1.5 1 9 2 0} {
        set path  [netlist_path $r 0 $n $k]
        set total 0
        foreach meter [dict get $path meters] {
            incr total [dict get $meter count]
        }
        lappend result [expr {$total == [dict get $path gates]}]
    }
    set result
} -result {1 1 1 1}

test netlist-meter-classes {every class of every stage has a metered representative} -body {
    set decoder [::hullpath::logic::decoder 6 1.5 1]
    set classes [::hullpath::logic::step $decoder]
    set path    [netlist_path 6 0 1.5 1]
    set metered [dict create]
    foreach meter [dict get $path meters] {
        dict set metered [dict get $meter stage]/[dict get $meter class] 1
    }
    set missing {}
    foreach gate [dict get $decoder gates] {
        set place [dict get $gate stage]/[dict get $classes [dict get $gate name] class]
        if {![dict exists $metered $place]} {
            lappend missing $place
        }
    }
    lsort -unique $missing
} -result {}

# Per group three input inverters, the upper NAND2 and inverter, the
# output NAND2 and inverter and two chain inverters (9), twice, then the
# word-line NAND2, inverter and two chain inverters (4): 22 gates.
test netlist-cone {word line 0's whole input cone is in the netlist} -body {
    set decoder [::hullpath::logic::decoder 6 1 1]
    set body    [join [dict get [netlist_path 6 0 1 1] body] \n]
    set missing {}
    foreach name [dict keys [::hullpath::netlist::cone [dict get $decoder gates] wl0]] {
        if {![regexp -line "^X[string map {. _} $name]_" $body]} {
            lappend missing $name
        }
    }
    list [llength [dict keys [::hullpath::netlist::cone [dict get $decoder gates] wl0]]] $missing
} -result {22 {}}

test netlist-m-on-kit-only {m= stands only on kit transistors, and no subcircuit is defined} -body {
    set models [list [dict get $netlist_kit nmos_model] [dict get $netlist_kit pmos_model]]
    set wrong {}
    foreach line [dict get [netlist_path 7 0 1.5 2] body] {
        if {[string match -nocase *.subckt* $line]
                || ([string match *m=* $line] && !([string match X* $line] && [lindex $line 5] in $models))} {
            lappend wrong $line
        }
    }
    set wrong
} -result {}

# ---------------------------------------------------------------- decks

test netlist-access-deck {the access deck names the models, corner, supply and meters} -body {
    set path [netlist_path 6 0 1 1.5]
    set deck [split [::hullpath::netlist::access_deck $netlist_kit $path ss 1.6 -40] \n]
    list [lindex $deck 1] [lindex $deck 2] [lindex $deck 3] \
        [llength [lsearch -all -regexp $deck {^VM[0-9]+ vdd_m[0-9]+ 0 \{supply\}$}]] \
        [llength [dict get $path meters]] [llength [lsearch -all $deck {*integ i(vm*}]]
} -match glob -result [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" \
    {.temp -40} {.param supply = 1.6} * * *]

test netlist-access-deck-meters {every meter has its source and its charge measure} -body {
    set path [netlist_path 6 0 1 1.5]
    set deck [split [::hullpath::netlist::access_deck $netlist_kit $path tt 1.8 27] \n]
    set count [llength [dict get $path meters]]
    list [expr {[llength [lsearch -all -regexp $deck {^VM[0-9]+ vdd_m[0-9]+ 0 \{supply\}$}]] == $count}] \
        [expr {[llength [lsearch -all $deck {*integ i(vm*}]] == $count}]
} -result {1 1}

test netlist-leak-deck {the leakage deck holds both address states} -body {
    set path [netlist_path 6 0 1 1.5]
    set deck [split [::hullpath::netlist::leak_deck $netlist_kit $path ff 1.95 125] \n]
    list [lsearch -inline $deck {alter vaddr dc = 0}] [lsearch -inline $deck {alter vaddr dc = 1.95}] \
        [lindex $deck 2]
} -result {{alter vaddr dc = 0} {alter vaddr dc = 1.95} {.temp 125}}

cleanupTests
