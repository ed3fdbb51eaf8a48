# ============================================================================
# limits.tcl  reader of the locked limits files
# ============================================================================

package require Tcl 8.6

namespace eval ::hullpath::limits {
    # want       wording
    variable wording {
        string   "a string"
        number   "a number"
        strings  "a non-empty list of strings"
        numbers  "a number or a non-empty list of numbers"
        table    "an inline table"
    }
}

# ---------------------------------------------------------------- reading

# The limits file as a dict of path, top, corners and specs. Each value
# is kept as written, an array as a list and an inline table as a dict.
# The proc is named read, so the channel is read with ::read.
proc ::hullpath::limits::read {path} {
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read limits file $path"
    }
    fconfigure $channel -encoding utf-8
    set failed [catch {::read $channel} text]
    close $channel
    if {$failed} {
        error "hullpath: cannot read limits file $path"
    }

    set tables [list [dict create header top line 0 values {} kinds {} lines {}]]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set rest  [string trimleft $line " \t"]
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            continue
        }

        if {[string index $rest 0] eq "\["} {
            if {![regexp {^\[\[[ \t]*(corner|spec)[ \t]*\]\][ \t]*(#.*)?$} $rest -> header]} {
                set shown [string trimright [lindex [split $rest #] 0] " \t"]
                error "hullpath: $where: header $shown is not \[\[corner\]\] or \[\[spec\]\]"
            }
            lappend tables [dict create header $header line $number values {} kinds {} lines {}]
            continue
        }

        set key [take_key $where rest]
        skip rest
        if {[string index $rest 0] ne "="} {
            error "hullpath: $where: expected '=' after key '$key'"
        }
        set rest [string range $rest 1 end]
        lassign [take_value $where rest top] kind value
        skip rest
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "hullpath: $where: unexpected '$rest' after the value of $key"
        }

        set table [lindex $tables end]
        if {[dict exists $table values $key]} {
            error "hullpath: $where: key '$key' repeated in [owner $table]"
        }
        dict set table values $key $value
        dict set table kinds  $key $kind
        dict set table lines  $key $number
        lset tables end $table
    }

    set corners {}
    set specs   [dict create]
    set seen    [dict create corner {} spec {}]
    foreach table [lrange $tables 1 end] {
        set header [dict get $table header]
        set values [dict get $table values]
        set where  "$path line [dict get $table line]"
        switch -- $header {
            corner {
                check_row $path $table {name string process string vdd number temp number} {}
            }
            spec {
                check_row $path $table {name string figure string} \
                    {min number max number corners strings at table}
                if {[dict exists $values at]} {
                    set at_where "$path line [dict get $table lines at]"
                    dict for {key kind} [lindex [dict get $table kinds at] 1] {
                        expect $at_where [owner $table] "at $key" $kind numbers
                    }
                }
            }
        }

        set name [dict get $values name]
        if {[dict exists $seen $header $name]} {
            error "hullpath: $where: a second \[\[$header\]\] named '$name',\
                first at line [dict get $seen $header $name]"
        }
        dict set seen $header $name [dict get $table line]
        if {$header eq "corner"} {
            lappend corners $values
        } else {
            dict set specs $name $values
        }
    }
    if {![dict size $specs]} {
        error "hullpath: $path has no \[\[spec\]\] row"
    }
    if {![llength $corners]} {
        error "hullpath: $path has no \[\[corner\]\] row"
    }

    dict create path $path top [dict get [lindex $tables 0] values] \
        corners $corners specs $specs
}

proc ::hullpath::limits::owner {table} {
    set values [dict get $table values]
    switch -- [dict get $table header] {
        top     { return "the top level" }
        corner  { set label "\[\[corner\]\]" }
        spec    { set label "\[\[spec\]\]" }
    }
    if {[dict exists $values name]} {
        append label " '[dict get $values name]'"
    }
    return $label
}

# A missing key is reported at the row's header, a wrong kind at its key.
proc ::hullpath::limits::check_row {path table required optional} {
    set kinds [dict get $table kinds]
    dict for {key want} $required {
        if {![dict exists $kinds $key]} {
            error "hullpath: $path line [dict get $table line]: [owner $table] has no $key"
        }
    }
    dict for {key want} [dict merge $required $optional] {
        if {[dict exists $kinds $key]} {
            expect "$path line [dict get $table lines $key]" [owner $table] $key \
                [dict get $kinds $key] $want
        }
    }
}

# A kind is string, number or boolean, {array KINDS} or {table KINDS}.
proc ::hullpath::limits::expect {where owner key kind want} {
    variable wording
    lassign $kind type inner
    switch -- $want {
        string  { set fits [expr {$type eq "string"}] }
        number  { set fits [expr {$type eq "number"}] }
        table   { set fits [expr {$type eq "table"}] }
        strings { set fits [expr {$type eq "array" && [all $inner string]}] }
        numbers {
            set fits [expr {$type eq "number" || ($type eq "array" && [all $inner number])}]
        }
    }
    if {!$fits} {
        error "hullpath: $where: $owner gives $key that is not [dict get $wording $want]"
    }
}

# An empty list fits no want, since a row checked nowhere would pass.
proc ::hullpath::limits::all {kinds type} {
    if {![llength $kinds]} {
        return 0
    }
    foreach kind $kinds {
        if {$kind ne $type} {
            return 0
        }
    }
    return 1
}

# ---------------------------------------------------------------- values

proc ::hullpath::limits::skip {rest_name} {
    upvar 1 $rest_name rest
    set rest [string trimleft $rest " \t"]
}

proc ::hullpath::limits::take_key {where rest_name} {
    upvar 1 $rest_name rest
    if {![regexp {^[A-Za-z0-9_-]+} $rest key]} {
        error "hullpath: $where: expected a bare key, found '[string range $rest 0 19]'"
    }
    set rest [string range $rest [string length $key] end]
    return $key
}

# Leading zeros are refused, since Tcl 8.6 reads 010 as octal 8.
proc ::hullpath::limits::is_number {word} {
    regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $word
}

# One value from the front of rest as {kind value}. The context is top,
# array or table, and limits what may nest.
proc ::hullpath::limits::take_value {where rest_name context} {
    upvar 1 $rest_name rest
    skip rest
    switch -- [string index $rest 0] {
        "\"" {
            set rest [string range $rest 1 end]
            return [list string [take_string $where rest]]
        }
        "\[" {
            if {$context eq "array"} {
                error "hullpath: $where: an array inside an array is not read"
            }
            return [take_array $where rest]
        }
        "\{" {
            if {$context ne "top"} {
                error "hullpath: $where: an inline table inside an $context is not read"
            }
            return [take_table $where rest]
        }
    }

    if {![regexp {^[^ \t,\]\}#]+} $rest word]} {
        error "hullpath: $where: missing value"
    }
    set rest [string range $rest [string length $word] end]
    if {$word in {true false}} {
        return [list boolean $word]
    }
    if {![is_number $word]} {
        error "hullpath: $where: '$word' is not a number, string or boolean"
    }
    list number $word
}

proc ::hullpath::limits::take_string {where rest_name} {
    upvar 1 $rest_name rest
    set escapes [dict create b \b t \t n \n f \f r \r \" \" \\ \\]
    set value   ""
    set length  [string length $rest]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $rest $index]
        if {$char eq "\""} {
            set rest [string range $rest [expr {$index + 1}] end]
            return $value
        }
        if {$char eq "\\"} {
            incr index
            set next [string index $rest $index]
            if {![dict exists $escapes $next]} {
                error "hullpath: $where: escape \\$next is not read"
            }
            append value [dict get $escapes $next]
            continue
        }
        if {[regexp {[\x00-\x08\x0a-\x1f\x7f]} $char]} {
            error "hullpath: $where: control character in a string"
        }
        append value $char
    }
    error "hullpath: $where: unterminated string"
}

# After an element: 1 when a comma follows and takes it, 0 when the
# closing bracket follows and leaves it.
proc ::hullpath::limits::separator {where rest_name close what} {
    upvar 1 $rest_name rest
    skip rest
    set next [string index $rest 0]
    if {$next eq ","} {
        set rest [string range $rest 1 end]
        return 1
    }
    if {$next eq $close} {
        return 0
    }
    if {$next eq "" || $next eq "#"} {
        error "hullpath: $where: unterminated $what"
    }
    error "hullpath: $where: expected ',' or '$close' in an $what, found '$next'"
}

proc ::hullpath::limits::take_array {where rest_name} {
    upvar 1 $rest_name rest
    set rest   [string range $rest 1 end]
    set values {}
    set kinds  {}
    while 1 {
        skip rest
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            error "hullpath: $where: unterminated array"
        }
        if {[string index $rest 0] eq "\]"} {
            break
        }
        lassign [take_value $where rest array] kind value
        lappend kinds  $kind
        lappend values $value

        if {![separator $where rest "\]" array]} {
            break
        }
    }
    set rest [string range $rest 1 end]
    list [list array $kinds] $values
}

# An inline table takes no trailing comma.
proc ::hullpath::limits::take_table {where rest_name} {
    upvar 1 $rest_name rest
    set rest   [string range $rest 1 end]
    set values [dict create]
    set kinds  [dict create]
    skip rest
    if {[string index $rest 0] eq "\}"} {
        set rest [string range $rest 1 end]
        return [list [list table $kinds] $values]
    }
    while 1 {
        skip rest
        set key [take_key $where rest]
        skip rest
        if {[string index $rest 0] ne "="} {
            error "hullpath: $where: expected '=' after key '$key' in an inline table"
        }
        set rest [string range $rest 1 end]
        if {[dict exists $values $key]} {
            error "hullpath: $where: key '$key' repeated in an inline table"
        }
        lassign [take_value $where rest table] kind value
        dict set kinds  $key $kind
        dict set values $key $value

        if {![separator $where rest "\}" "inline table"]} {
            break
        }
    }
    set rest [string range $rest 1 end]
    list [list table $kinds] $values
}

# ---------------------------------------------------------------- queries

proc ::hullpath::limits::row {limits name} {
    set specs [dict get $limits specs]
    if {![dict exists $specs $name]} {
        error "hullpath: [dict get $limits path] has no \[\[spec\]\] row '$name'"
    }
    dict get $specs $name
}

proc ::hullpath::limits::bound {limits name side} {
    if {$side ni {max min}} {
        error "hullpath: unknown bound side '$side' (max, min)"
    }
    set row [row $limits $name]
    if {![dict exists $row $side] || ![is_number [dict get $row $side]]} {
        error "hullpath: [dict get $limits path] row $name has no $side"
    }
    dict get $row $side
}

# Process corners of a row, each named once in first order. A row's own
# corners list names [[corner]] rows, and each gives its process.
proc ::hullpath::limits::processes {limits name} {
    set row     [row $limits $name]
    set process [dict create]
    foreach corner [dict get $limits corners] {
        dict set process [dict get $corner name] [dict get $corner process]
    }

    set names [dict keys $process]
    if {[dict exists $row corners]} {
        set names [dict get $row corners]
    }
    set result [dict create]
    foreach corner $names {
        if {![dict exists $process $corner]} {
            error "hullpath: [dict get $limits path] row $name names corner '$corner',\
                which is not a \[\[corner\]\]"
        }
        dict set result [dict get $process $corner] {}
    }
    dict keys $result
}

# A scalar number is already a one-element list.
proc ::hullpath::limits::points {limits name key} {
    if {$key ni {vdd temp}} {
        error "hullpath: unknown condition '$key' (vdd, temp)"
    }
    set row [row $limits $name]
    if {![dict exists $row at]} {
        error "hullpath: [dict get $limits path] row $name has no at conditions"
    }
    set at [dict get $row at]
    if {![dict exists $at $key]} {
        error "hullpath: [dict get $limits path] row $name has no at $key"
    }
    dict get $at $key
}

package provide hullpath::limits 0.1
