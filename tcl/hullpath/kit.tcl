# ============================================================================
# kit.tcl  kit file reader
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::kit {
    variable folder [file normalize [file join [file dirname [info script]] .. .. kits]]

    # key         kind
    variable keys {
        name                     word
        pdk                      word
        vdd_nominal              number
        nmos_model               word
        pmos_model               word
        width_min_um             number
        width_max_um             number
        nmos_width_um            number
        pmos_width_um            number
        nmos_length_um           number
        pmos_length_wordline_um  number
        pmos_length_other_um     number
        finger_max_um            number
        bitcell_height_um        number
        bitcell_width_um         number
        access_width_um          number
        access_length_um         number
        pulldown_width_um        number
        pulldown_length_um       number
        pullup_width_um          number
        pullup_length_um         number
    }
}

# ---------------------------------------------------------------- reading

# A kit file holds only lines of the form 'dict set kit KEY VALUE', each
# with an optional ';#' label. It is parsed, never evaluated.
proc ::hullpath::kit::parse {path} {
    variable keys
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read kit file $path"
    }
    set text [read $channel]
    close $channel

    set kit    [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "#"} {
            continue
        }
        if {![regexp {^dict\s+set\s+kit\s+([a-z0-9_]+)\s+(\S+)\s*(;#.*)?$} \
                $bare -> key value]} {
            error "hullpath: $path line $number is not 'dict set kit KEY VALUE': $bare"
        }
        if {![dict exists $keys $key]} {
            error "hullpath: $path line $number has unknown key $key"
        }
        if {[dict exists $kit $key]} {
            error "hullpath: $path line $number sets $key a second time"
        }
        if {[dict get $keys $key] eq "number"
                && (![string is double -strict $value] || $value <= 0)} {
            error "hullpath: $path line $number gives $key '$value', not a positive number"
        }
        dict set kit $key $value
    }

    foreach key [dict keys $keys] {
        if {![dict exists $kit $key]} {
            error "hullpath: $path lacks key $key"
        }
    }
    return $kit
}

# ---------------------------------------------------------------- lookup

proc ::hullpath::kit::names {{from ""}} {
    variable folder
    if {$from eq ""} {
        set from $folder
    }
    lmap path [lsort [glob -nocomplain -directory $from *.kit]] {
        file rootname [file tail $path]
    }
}

proc ::hullpath::kit::load {name {from ""}} {
    variable folder
    if {$from eq ""} {
        set from $folder
    }
    set path [file join $from $name.kit]
    if {![file exists $path]} {
        error "hullpath: unknown kit '$name' (known: [join [names $from] {, }])"
    }
    set kit [parse $path]
    if {[dict get $kit name] ne $name} {
        error "hullpath: $path names kit '[dict get $kit name]', not '$name'"
    }
    return $kit
}

# Channel length of a pmos by its role in the decoder.
proc ::hullpath::kit::pmos_length {kit role} {
    switch -- $role {
        wordline { dict get $kit pmos_length_wordline_um }
        other    { dict get $kit pmos_length_other_um }
        default  { error "hullpath: unknown pmos role '$role' (wordline, other)" }
    }
}

package provide hullpath::kit 0.1
