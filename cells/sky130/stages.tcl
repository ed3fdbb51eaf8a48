# ============================================================================
# stages.tcl  driver and predecoder stages as SKY130 gate cells
# ============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. tcl hullpath logic.tcl]

namespace eval ::wldrv {
    # type  size  other   wordline
    variable cells {
        nand  1     nand2   -
        inv   1     inv1    inv1_wl
        inv   4     inv4    inv4_wl
        inv   16    inv16   inv16_wl
        inv   64    inv64   inv64_wl
    }
}

# ---------------------------------------------------------------- stages

# The gate cell of a type and size in the given pmos role.
proc ::wldrv::cell {type size role} {
    variable cells
    foreach {kind multiple other wordline} $cells {
        if {$kind eq $type && $multiple == $size} {
            set cell [dict get [dict create other $other wordline $wordline] $role]
            if {$cell ne "-"} {
                return $cell
            }
        }
    }
    error "wldrv: no $type of size $size is drawn for the $role role"
}

# Level and gate cell of each stage, from the NAND2 to the stage that
# drives the word line, which alone has the word-line pmos length.
proc ::wldrv::stages {name} {
    set value  [::hullpath::logic::chain_of_name $name]
    set stages [list [list nand [cell nand 1 other]]]
    foreach gate [::hullpath::logic::with_chain wl "" "" NAND $value WL wordline] {
        set role [expr {[dict get $gate drives] eq "wordline" ? "wordline" : "other"}]
        lappend stages [list [dict get $gate level] \
            [cell [dict get $gate type] [dict get $gate size] $role]]
    }
    return $stages
}

# ---------------------------------------------------------------- predecoder

namespace eval ::predec {}

# The chain value of a predecoder name, which carries n as a driver name
# carries k, such as n1p5.
proc ::predec::chain {name} {
    if {[string index $name 0] ne "n"
            || [catch {::hullpath::logic::chain_of_name k[string range $name 1 end]} value]} {
        error "predec: '$name' names no n chain (n0, n1, n1p5, n2)"
    }
    return $value
}

proc ::predec::net {net} {
    string toupper [string map {g0. "" .out_ _ . _} $net]
}

# Gates of the 3-to-8 predecoder with chain n, as group 0 of the tool's
# six-bit decoder: instance name, gate cell, input nets and output net.
# No predecoder stage drives a word line, so every cell has the other
# pmos length.
proc ::predec::gates {n} {
    set decoder [::hullpath::logic::decoder 6 $n 0]
    set result  {}
    foreach gate [dict get $decoder gates] {
        set name [dict get $gate name]
        if {![string match g0.* $name]} {
            continue
        }
        lappend result [list [net $name] \
            [::wldrv::cell [dict get $gate type] [dict get $gate size] other] \
            [lmap input [dict get $gate inputs] {net $input}] [net [dict get $gate output]]]
    }
    return $result
}
