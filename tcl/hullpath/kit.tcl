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
        model_lib                path
        corners                  list
        corner_typical           word
        corner_slow              word
        corner_fast              word
        ngspice_behavior         word
        run_memory_mb            number
        vdd_low                  number
        vdd_high                 number
        temp_nominal             signed
        temp_cold                signed
        temp_hot                 signed
        predecode_layer          word
        predecode_width_um       number
        predecode_space_um       number
        predecode_r_ohm_per_um   number
        predecode_c_ff_per_um    number
        wordline_layer           word
        wordline_width_um        number
        wordline_r_ohm_per_um    number
        wordline_c_ff_per_um     number
        array_rows               number
        array_cells_per_line     number
        pick_margin_pct          number
    }
}

# ---------------------------------------------------------------- reading

# A settings file holds only lines of the form 'dict set NAME KEY VALUE',
# each with an optional ';#' label. It is parsed, never evaluated. Keys
# maps each key to its kind, and every key must be set once.
proc ::hullpath::kit::settings {path name keys what} {
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read $what $path"
    }
    set text [read $channel]
    close $channel

    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "#"} {
            continue
        }
        if {![regexp "^dict\\s+set\\s+$name\\s+(\[a-z0-9_\]+)\\s+(\\S+)\\s*(;#.*)?\$" \
                $bare -> key value]} {
            error "hullpath: $path line $number is not 'dict set $name KEY VALUE': $bare"
        }
        if {![dict exists $keys $key]} {
            error "hullpath: $path line $number has unknown key $key"
        }
        if {[dict exists $result $key]} {
            error "hullpath: $path line $number sets $key a second time"
        }
        check_value $path $number $key [dict get $keys $key] $value
        if {[dict get $keys $key] eq "list"} {
            set value [split $value ,]
        }
        dict set result $key $value
    }

    foreach key [dict keys $keys] {
        if {![dict exists $result $key]} {
            error "hullpath: $path lacks key $key"
        }
    }
    return $result
}

proc ::hullpath::kit::parse {path} {
    variable keys
    set kit [settings $path kit $keys "kit file"]
    foreach key {corner_typical corner_slow corner_fast} {
        if {[dict get $kit $key] ni [dict get $kit corners]} {
            error "hullpath: $path names $key '[dict get $kit $key]', which is not among its corners"
        }
    }
    return $kit
}

proc ::hullpath::kit::check_value {path number key kind value} {
    set where "$path line $number gives $key '$value'"
    switch -- $kind {
        number {
            if {![string is double -strict $value] || $value <= 0} {
                error "hullpath: $where, not a positive number"
            }
        }
        signed {
            if {![string is double -strict $value]} {
                error "hullpath: $where, not a number"
            }
        }
        count {
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                error "hullpath: $where, not a whole number"
            }
        }
        path {
            if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_./-]*$} $value]
                    || [string match */../* /$value/]} {
                error "hullpath: $where, not a relative path inside the PDK"
            }
        }
        list {
            if {![regexp {^[a-z0-9_]+(,[a-z0-9_]+)*$} $value]} {
                error "hullpath: $where, not a comma list of names"
            }
        }
    }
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

# ---------------------------------------------------------------- islands

namespace eval ::hullpath::kit {
    variable grid_um 0.005   ;# Magic's drawing grid
}

proc ::hullpath::kit::on_grid {um} {
    variable grid_um
    expr {round($um / $grid_um) * $grid_um}
}

# The longest island: a poly run between contacts, and no wider than the
# widest model bin.
proc ::hullpath::kit::longest_island {kit} {
    expr {min([dict get $kit finger_max_um], [dict get $kit width_max_um])}
}

# A wide device is drawn as equal islands, each no longer than the
# longest island: their count and width on the grid.
proc ::hullpath::kit::islands {kit width} {
    set count [expr {max(1, int(ceil($width / [longest_island $kit] - 1e-9)))}]
    list $count [on_grid [expr {$width / $count}]]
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
