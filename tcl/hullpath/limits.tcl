# ============================================================================
# limits.tcl  reader of the locked limits files
# ============================================================================

package require Tcl 8.6
package require json
package require hullpath::kit

namespace eval ::hullpath::limits {
    variable converter [file join [file dirname [file normalize [info script]]] toml_json.py]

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
# An integer comes back in plain decimal, and a number without its
# underscores.
proc ::hullpath::limits::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "hullpath: cannot read limits file $path"
    }
    lassign [plain $path [convert $path]] kind document
    if {[lindex $kind 0] ne "table"} {
        garbled $path
    }
    set kinds [lindex $kind 1]

    # top level
    set top    [dict create]
    set tables [dict create corner {} spec {}]
    dict for {key value} $document {
        set type [lindex [dict get $kinds $key] 0]
        set held [lindex [dict get $kinds $key] 1]
        if {$key in {corner spec}} {
            if {$type ne "array" || [llength [lsearch -all -inline -not -index 0 $held table]]} {
                error "hullpath: $path: $key is not written as \[\[$key\]\] tables"
            }
            set number 0
            foreach row $value row_kind $held {
                dict lappend tables $key [dict create header $key number [incr number] \
                    values $row kinds [lindex $row_kind 1]]
            }
            continue
        }
        if {$type eq "table"} {
            error "hullpath: $path: table \[$key\] is not \[\[corner\]\] or \[\[spec\]\]"
        }
        if {$type eq "array" && [lsearch -index 0 $held table] >= 0} {
            error "hullpath: $path: table \[\[$key\]\] is not \[\[corner\]\] or \[\[spec\]\]"
        }
        check_finite $path "the top level" $key [dict get $kinds $key] $value
        dict set top $key $value
    }

    # rows
    set corners {}
    set specs   [dict create]
    set seen    [dict create corner {} spec {}]
    foreach table [concat [dict get $tables corner] [dict get $tables spec]] {
        set header [dict get $table header]
        set values [dict get $table values]
        switch -- $header {
            corner {
                check_row $path $table {name string process string vdd number temp number} {}
            }
            spec {
                check_row $path $table {name string figure string} \
                    {min number max number corners strings at table}
                if {[dict exists $values at]} {
                    dict for {key kind} [lindex [dict get $table kinds at] 1] {
                        expect $path [owner $table] "at $key" $kind numbers
                    }
                }
            }
        }
        dict for {key kind} [dict get $table kinds] {
            check_finite $path [owner $table] $key $kind [dict get $values $key]
        }
        if {$header eq "spec"} {
            check_bounds $path [owner $table] $values
        }

        set name [dict get $values name]
        if {[dict exists $seen $header $name]} {
            error "hullpath: $path: \[\[$header\]\] numbers [dict get $seen $header $name]\
                and [dict get $table number] are both named '$name'"
        }
        dict set seen $header $name [dict get $table number]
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

    dict create path $path top $top corners $corners specs $specs
}

proc ::hullpath::limits::owner {table} {
    set label "\[\[[dict get $table header]\]\]"
    if {[dict exists $table kinds name] && [dict get $table kinds name] eq "string"} {
        return "$label '[dict get $table values name]'"
    }
    return "$label number [dict get $table number]"
}

proc ::hullpath::limits::check_row {path table required optional} {
    set kinds [dict get $table kinds]
    dict for {key want} $required {
        if {![dict exists $kinds $key]} {
            error "hullpath: $path: [owner $table] has no $key"
        }
    }
    dict for {key want} [dict merge $required $optional] {
        if {[dict exists $kinds $key]} {
            expect $path [owner $table] $key [dict get $kinds $key] $want
        }
    }
}

# A kind is string, number, boolean or datetime, {array KINDS} or
# {table KINDS}.
proc ::hullpath::limits::expect {path owner key kind want} {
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
        error "hullpath: $path: $owner gives $key that is not [dict get $wording $want]"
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

# Every number at any depth of a value, checked or not, since tomllib
# reads inf, nan and 1e999 as numbers.
proc ::hullpath::limits::check_finite {path owner key kind value} {
    lassign $kind type inner
    switch -- $type {
        number {
            if {![finite $value]} {
                error "hullpath: $path: $owner gives $key $value, which is not a finite number"
            }
        }
        array {
            foreach item_kind $inner item $value {
                check_finite $path $owner $key $item_kind $item
            }
        }
        table {
            dict for {name item_kind} $inner {
                check_finite $path $owner "$key $name" $item_kind [dict get $value $name]
            }
        }
    }
}

# A row with a negative min holds a figure that may go below zero, such
# as the delay error. Any other row holds a delay, a time, an energy or a
# current, and a max of zero or less would pass no design.
proc ::hullpath::limits::check_bounds {path owner row} {
    foreach side {min max} {
        if {[dict exists $row $side] && ![finite [dict get $row $side]]} {
            error "hullpath: $path: $owner gives $side [dict get $row $side],\
                which is not a finite number"
        }
    }
    if {![dict exists $row max]} {
        return
    }

    set max [dict get $row max]
    if {[dict exists $row min]} {
        set min [dict get $row min]
        if {$max < $min} {
            error "hullpath: $path: $owner gives max $max below its min $min"
        }
        if {$min < 0} {
            return
        }
    }
    if {$max <= 0} {
        error "hullpath: $path: $owner gives max $max, but a row without a negative\
            min needs a max above zero"
    }
}

# ---------------------------------------------------------------- values

# Leading zeros are refused, since Tcl 8.6 reads 010 as octal 8.
proc ::hullpath::limits::is_number {word} {
    regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $word
}

# Tcl reads 1e999 and an integer past the double range as Inf. The kit
# reader's test of a finite decimal takes no leading plus sign, which
# TOML allows.
proc ::hullpath::limits::finite {word} {
    expr {[is_number $word] && [::hullpath::kit::finite [string trimleft $word +]]}
}

# ---------------------------------------------------------------- converter

# The file as toml_json.py reads it with tomllib, a record {kind value}.
# The path goes to exec normalized, since exec takes a word that starts
# with <, > or | as a redirection. Python runs isolated, so that neither
# HOME, PYTHONPATH nor the current folder can change what it imports.
proc ::hullpath::limits::convert {path} {
    variable converter
    set command [list python3 -I $converter [file normalize $path]]
    if {[catch {exec {*}$command} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            error "hullpath: cannot run python3 to read limits file $path ([lindex $code end])"
        }
        set lines [lsearch -all -inline -not -exact [split $output \n] ""]
        error "hullpath: the TOML converter failed on limits file $path: [lindex $lines end]"
    }

    # one JSON object of one key
    if {[catch {
        set valid   [json::validate $output]
        set replies [json::many-json2dict $output]
    }] || !$valid || [llength $replies] != 1} {
        garbled $path
    }
    set reply [lindex $replies 0]
    if {[catch {dict size $reply} size] || $size != 1} {
        garbled $path
    }

    lassign $reply tag body
    switch -- $tag {
        document {
            return $body
        }
        invalid {
            if {[regexp {^(.*) \(at line ([0-9]+), column ([0-9]+)\)$} $body -> message line column]} {
                error "hullpath: $path line $line, column $column: $message"
            }
            if {[regexp {^(.*) \(at end of document\)$} $body -> message]} {
                error "hullpath: $path at end of document: $message"
            }
            error "hullpath: $path is not TOML: $body"
        }
    }
    garbled $path
}

proc ::hullpath::limits::garbled {path} {
    error "hullpath: the TOML converter's output for limits file $path is not its typed JSON"
}

# A record as {kind value} of the reader. An array's kind is {array
# KINDS} and a table's {table KINDS}, and their values are plain.
proc ::hullpath::limits::plain {path record} {
    if {[catch {llength $record} size] || $size != 2} {
        garbled $path
    }
    lassign $record kind value
    switch -- $kind {
        string - number - boolean - datetime {
            return $record
        }
        array {
            if {[catch {llength $value}]} {
                garbled $path
            }
            set kinds  {}
            set values {}
            foreach item $value {
                lassign [plain $path $item] item_kind item_value
                lappend kinds  $item_kind
                lappend values $item_value
            }
            return [list [list array $kinds] $values]
        }
        table {
            if {[catch {dict size $value}]} {
                garbled $path
            }
            set kinds  [dict create]
            set values [dict create]
            dict for {key item} $value {
                lassign [plain $path $item] item_kind item_value
                dict set kinds  $key $item_kind
                dict set values $key $item_value
            }
            return [list [list table $kinds] $values]
        }
    }
    garbled $path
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
    check_bounds [dict get $limits path] "\[\[spec\]\] '$name'" $row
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
