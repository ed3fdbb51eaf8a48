# ============================================================================
# kit.tcl  kit file reader
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::kit {
    variable folder [file normalize [file join [file dirname [info script]] .. .. kits]]

    # key         kind
    variable keys {
        name                     kit
        pdk                      folder
        vdd_nominal              number
        nmos_model               model
        pmos_model               model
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
        corners                  corners
        corner_typical           corner
        corner_slow              corner
        corner_fast              corner
        corner_sections          sections
        ngspice_behavior         behavior
        run_memory_mb            number
        vdd_low                  number
        vdd_high                 number
        temp_nominal             signed
        temp_cold                signed
        temp_hot                 signed
        predecode_layer          layer
        predecode_width_um       number
        predecode_space_um       number
        predecode_r_ohm_per_um   number
        predecode_c_ff_per_um    number
        wordline_layer           layer
        wordline_width_um        number
        wordline_r_ohm_per_um    number
        wordline_c_ff_per_um     number
        array_rows               number
        array_cells_per_line     number
        pick_margin_pct          number
    }

    # kind      pattern                                     form
    variable forms {
        kit       {^[a-z][a-z0-9_]*$}                         {a kit name (a-z, 0-9 and _, first a letter)}
        folder    {^[A-Za-z][A-Za-z0-9_]*(-[A-Za-z0-9_]+)*$}  {a PDK folder name (letters, digits, _ and single -, first a letter)}
        model     {^[A-Za-z][A-Za-z0-9_]*$}                   {a model name (letters, digits and _, first a letter)}
        corner    {^[a-z][a-z0-9_]*$}                         {a corner name (a-z, 0-9 and _, first a letter)}
        behavior  {^[a-z][a-z0-9]*$}                          {an ngspice behavior (a-z and 0-9, first a letter)}
    }

    # Magic's names for the routing metals of each PDK. SG13G2's TopMetal1
    # and TopMetal2 are metal6 and metal7 in its Magic technology, which
    # knows neither the capitalised nor the TopMetal spelling.
    # pdk         metals
    variable metals {
        sky130A     {metal1 metal2 metal3 metal4 metal5}
        ihp-sg13g2  {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    }

    # A number as written in a deck. Tcl's own test also takes NaN, Inf,
    # hex, binary and values beyond the double range, and expr reads a
    # whole number with a leading zero as octal, so these are refused.
    variable decimal {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest        1.7976931348623157e308   ;# largest finite double
    variable absolute_zero  -273.15                  ;# in C
}

# ---------------------------------------------------------------- reading

# A settings file holds only lines of the form 'dict set NAME KEY VALUE',
# each with an optional ';#' label. It is parsed, never evaluated. Keys
# maps each key to its kind, and every key must be set once. The line of
# each key goes to the variable lines_name, when one is named.
proc ::hullpath::kit::settings {path name keys what {lines_name ""}} {
    if {$lines_name ne ""} {
        upvar 1 $lines_name lines
    }
    set lines [dict create]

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
        switch -- [dict get $keys $key] {
            corners  { set value [split $value ,] }
            sections { set value [split $value ,=] }
        }
        dict set result $key $value
        dict set lines $key $number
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
    variable metals
    variable absolute_zero
    set kit [settings $path kit $keys "kit file" lines]

    # corners of the three roles
    foreach key {corner_typical corner_slow corner_fast} {
        if {[dict get $kit $key] ni [dict get $kit corners]} {
            error "hullpath: $path names $key '[dict get $kit $key]', which is not among its corners"
        }
    }

    # a model section for each corner
    set where "$path line [dict get $lines corner_sections] gives corner_sections"
    foreach corner [dict get $kit corners] {
        if {![dict exists $kit corner_sections $corner]} {
            error "hullpath: $where, which has no section for corner $corner"
        }
    }
    foreach corner [dict keys [dict get $kit corner_sections]] {
        if {$corner ni [dict get $kit corners]} {
            error "hullpath: $where, which maps '$corner', not one of its corners\
                ([join [dict get $kit corners] {, }])"
        }
    }

    # ends of the supply and temperature range
    foreach key {vdd temp} {
        lassign [range $key] low high unit
        if {[dict get $kit $low] > [dict get $kit $high]} {
            error "hullpath: $path line [dict get $lines $low] gives $low [dict get $kit $low] $unit,\
                above $high [dict get $kit $high] $unit of line [dict get $lines $high]"
        }
    }
    if {[dict get $kit temp_cold] <= $absolute_zero} {
        error "hullpath: $path line [dict get $lines temp_cold] gives temp_cold\
            [dict get $kit temp_cold] C, at or below absolute zero ($absolute_zero C)"
    }

    # nominal conditions inside the range
    foreach {key nominal} {vdd vdd_nominal temp temp_nominal} {
        lassign [range $key] low high unit
        if {![inside $kit $key [dict get $kit $nominal]]} {
            error "hullpath: $path line [dict get $lines $nominal] gives $nominal\
                [dict get $kit $nominal] $unit, outside kit [dict get $kit name]'s range of\
                [dict get $kit $low] to [dict get $kit $high] $unit"
        }
    }

    # layers of the PDK
    set pdk [dict get $kit pdk]
    foreach key {predecode_layer wordline_layer} {
        set where "$path line [dict get $lines $key] gives $key '[dict get $kit $key]'"
        if {![dict exists $metals $pdk]} {
            error "hullpath: $where, but the routing metals of pdk $pdk are not known"
        }
        if {[dict get $kit $key] ni [dict get $metals $pdk]} {
            error "hullpath: $where, not a routing metal of $pdk in Magic\
                ([join [dict get $metals $pdk] {, }])"
        }
    }
    return $kit
}

# A decimal number within the range of a double.
proc ::hullpath::kit::finite {value} {
    variable decimal
    variable largest
    if {![regexp $decimal $value] || [catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    expr {$magnitude <= $largest}
}

proc ::hullpath::kit::check_value {path number key kind value} {
    set where "$path line $number gives $key '$value'"
    switch -- $kind {
        number {
            if {![string is double -strict $value]} {
                error "hullpath: $where, not a positive number"
            }
            if {![finite $value]} {
                error "hullpath: $where, not a finite decimal number"
            }
            if {$value <= 0} {
                error "hullpath: $where, not a positive number"
            }
        }
        signed {
            if {![string is double -strict $value]} {
                error "hullpath: $where, not a number"
            }
            if {![finite $value]} {
                error "hullpath: $where, not a finite decimal number"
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
        kit - model - corner - behavior {
            check_name $where $kind $value
        }
        folder {
            check_name $where $kind $value
            if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
                error "hullpath: $where, but PDK_ROOT is not set"
            }
            if {![file isdirectory [file join $::env(PDK_ROOT) $value]]} {
                error "hullpath: $where, which is not a folder under PDK_ROOT $::env(PDK_ROOT)"
            }
        }
        sections {
            if {![regexp {^[A-Za-z0-9_]+=[A-Za-z0-9_]+(,[A-Za-z0-9_]+=[A-Za-z0-9_]+)*$} $value]} {
                error "hullpath: $where, not a comma list of CORNER=SECTION"
            }
            lassign [name_form corner] pattern form
            set seen {}
            foreach pair [split $value ,] {
                lassign [split $pair =] corner section
                if {![regexp $pattern $corner]} {
                    error "hullpath: $where, whose corner '$corner' is not $form"
                }
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $section]} {
                    error "hullpath: $where, whose section '$section' is not a section name\
                        (letters, digits and _, first a letter)"
                }
                if {$corner in $seen} {
                    error "hullpath: $where, which maps corner '$corner' twice"
                }
                lappend seen $corner
            }
        }
        corners {
            if {![regexp {^[A-Za-z0-9_]+(,[A-Za-z0-9_]+)*$} $value]} {
                error "hullpath: $where, not a comma list of names"
            }
            lassign [name_form corner] pattern form
            set seen {}
            foreach corner [split $value ,] {
                if {![regexp $pattern $corner]} {
                    error "hullpath: $where, whose corner '$corner' is not $form"
                }
                if {$corner in $seen} {
                    error "hullpath: $where, which names corner '$corner' twice"
                }
                lappend seen $corner
            }
        }
    }
}

proc ::hullpath::kit::check_name {where kind value} {
    lassign [name_form $kind] pattern form
    if {![regexp $pattern $value]} {
        error "hullpath: $where, not $form"
    }
}

# Pattern and form of a kind of name.
proc ::hullpath::kit::name_form {kind} {
    variable forms
    foreach {name pattern form} $forms {
        if {$name eq $kind} {
            return [list $pattern $form]
        }
    }
    error "hullpath: unknown kind of name '$kind'"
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

# ---------------------------------------------------------------- models

# The section of the model file that holds one corner.
proc ::hullpath::kit::section {kit corner} {
    if {![dict exists $kit corner_sections $corner]} {
        error "hullpath: corner '$corner' is not one of kit [dict get $kit name]'s corners\
            ([join [dict get $kit corners] {, }])"
    }
    dict get $kit corner_sections $corner
}

# A path that a deck names. ngspice 45 ends the path of a .lib line at
# the first white space, with or without quotes, so a path that holds any
# is refused before a deck is written.
proc ::hullpath::kit::deck_path {path what} {
    if {[regexp {\s} $path]} {
        error "hullpath: $what '$path', which holds white space that ngspice cannot read in a deck"
    }
    return $path
}

# The model file as an absolute path. Each deck runs inside its own run
# folder, so a PDK_ROOT given relative to the caller's folder is made
# absolute here.
proc ::hullpath::kit::model_path {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "hullpath: PDK_ROOT is not set"
    }
    set path [file normalize [file join $::env(PDK_ROOT) [dict get $kit pdk] [dict get $kit model_lib]]]
    deck_path $path "kit [dict get $kit name] names model file"
}

# The model file, once it is known to be a readable regular file that
# holds a .lib section for every corner of the kit.
proc ::hullpath::kit::model_file {kit} {
    set path [model_path $kit]
    set what "kit [dict get $kit name] names model file $path"
    if {![file exists $path]} {
        error "hullpath: $what, which does not exist"
    }
    if {![file isfile $path]} {
        error "hullpath: $what, which is not a regular file"
    }
    if {[catch {open $path r} channel]} {
        error "hullpath: $what, which cannot be read"
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "hullpath: $what, which cannot be read"
    }

    # ngspice matches section names without regard to case
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+([A-Za-z0-9_]+)\s*$} $line -> name]} {
            lappend found [string tolower $name]
        }
    }
    foreach corner [dict get $kit corners] {
        set name [section $kit $corner]
        if {[string tolower $name] ni $found} {
            error "hullpath: $what, which has no section .lib $name for corner $corner"
        }
    }
    return $path
}

# ---------------------------------------------------------------- conditions

# A supply or temperature at which the kit's models are simulated. The
# range is the kit's own, from its low to its high supply and from its
# cold to its hot temperature.
proc ::hullpath::kit::check_condition {kit key value where} {
    lassign [range $key] low high unit name
    if {![inside $kit $key $value]} {
        error "hullpath: $where gives $name $value $unit, outside kit [dict get $kit name]'s\
            range of [dict get $kit $low] to [dict get $kit $high] $unit"
    }
    return $value
}

# Keys of the low and high end, unit and name of a condition.
proc ::hullpath::kit::range {key} {
    switch -- $key {
        vdd     { list vdd_low vdd_high V supply }
        temp    { list temp_cold temp_hot C temperature }
        default { error "hullpath: unknown condition '$key' (vdd, temp)" }
    }
}

proc ::hullpath::kit::inside {kit key value} {
    lassign [range $key] low high
    expr {[finite $value]
          && $value >= [dict get $kit $low] && $value <= [dict get $kit $high]}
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
