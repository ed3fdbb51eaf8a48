# ============================================================================
# report.tcl  result tables written as CSV, JSON and Markdown
# ============================================================================

package require Tcl 8.6
package require csv
package require json::write

namespace eval ::hullpath::report {}

# ---------------------------------------------------------------- checks

proc ::hullpath::report::check_table {path columns rows} {
    if {![llength $columns]} {
        error "hullpath: table $path has no columns"
    }
    set seen [dict create]
    foreach column $columns {
        if {$column eq ""} {
            error "hullpath: table $path has a column without a name"
        }
        if {[dict exists $seen $column]} {
            error "hullpath: table $path lists column $column twice"
        }
        dict set seen $column 1
    }

    set number 0
    foreach row $rows {
        incr number
        if {[catch {dict size $row}]} {
            error "hullpath: row $number of table $path is not a dict"
        }
        foreach column $columns {
            if {![dict exists $row $column]} {
                error "hullpath: row $number of table $path lacks column $column"
            }
        }
    }
}

# ---------------------------------------------------------------- writing

# A file that is renamed into place must be a regular file or absent. A
# rename onto a folder would move the file into it, and one onto a
# device or pipe would put the file in its place.
proc ::hullpath::report::check_target {path what} {
    if {![file exists $path]} {
        return
    }
    file stat $path status
    if {$status(type) eq "directory"} {
        error "hullpath: cannot write $what $path: it is a folder"
    }
    if {$status(type) ne "file"} {
        error "hullpath: cannot write $what $path: it is a $status(type), not a regular file"
    }
}

# The table goes to PATH.partial and is renamed onto PATH only once it is
# closed, so a failed write leaves the last good table in place. WHAT
# names the file in messages.
proc ::hullpath::report::write_whole {path text {what table}} {
    set partial $path.partial
    check_target $path $what

    set channel ""
    set code [catch {
        set channel [open $partial w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        set channel ""
        file rename -force $partial $path
    } message options]

    if {$code} {
        if {$channel ne ""} {
            catch {close $channel}
        }
        catch {file delete $partial}
        if {![string match "hullpath: *" $message]} {
            set message "hullpath: cannot write $what $path: $message"
            dict set options -errorinfo $message
        }
        return -options $options $message
    }
}

proc ::hullpath::report::write_csv {path columns rows} {
    check_table $path $columns $rows

    set text ""
    foreach fields [list $columns {*}[lmap row $rows {
        lmap column $columns {dict get $row $column}
    }]] {
        set line [::csv::join $fields]

        # A lone empty field is quoted, so that its line is not blank.
        if {$line eq ""} {
            set line {""}
        }
        append text $line\n
    }
    write_whole $path $text
}

# A finite number becomes a JSON number, spelled as given when JSON allows
# that spelling and as Tcl reads it otherwise. So 0x10 is written 16, .5 is
# 0.5 and 010 is 8, since Tcl 8.6 reads a leading zero as octal. NaN and
# Inf pass 'string is double' but have no JSON form, so they stay strings.
proc ::hullpath::report::json_value {value} {
    if {$value eq ""} {
        return null
    }
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} real]
            || $real in {Inf -Inf}} {
        return [::json::write string $value]
    }
    if {[regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $value]} {
        return $value
    }
    if {[string is entier -strict $value]} {
        return [expr {$value + 0}]
    }
    return $real
}

proc ::hullpath::report::json_object {keys values} {
    set members {}
    foreach key $keys {
        lappend members "[::json::write string $key]: [json_value [dict get $values $key]]"
    }
    return "{[join $members {, }]}"
}

proc ::hullpath::report::write_json {path meta columns rows} {
    if {[catch {dict size $meta}]} {
        error "hullpath: meta of table $path is not a dict"
    }
    check_table $path $columns $rows

    set names [lmap column $columns {::json::write string $column}]
    set lines [lmap row $rows {json_object $columns $row}]

    set text "\{\n"
    append text "    \"meta\": [json_object [dict keys $meta] $meta],\n"
    append text "    \"columns\": \[[join $names {, }]\],\n"
    if {[llength $lines]} {
        append text "    \"rows\": \[\n        [join $lines ",\n        "]\n    \]\n"
    } else {
        append text "    \"rows\": \[\]\n"
    }
    append text "\}\n"
    write_whole $path $text
}

# ---------------------------------------------------------------- reading

# One CSV record as its fields. Quoting follows RFC 4180 strictly: a quote
# inside an unquoted field or text after a closing quote is an error.
proc ::hullpath::report::split_record {where record} {
    set fields {}
    set at     0
    set length [string length $record]
    while {1} {
        if {[string index $record $at] eq "\""} {
            if {![regexp -start $at -indices {\A"(?:[^"]|"")*"} $record span]} {
                error "hullpath: $where opens a quote that never closes"
            }
            set end [lindex $span 1]
            lappend fields [string map {\"\" \"} [string range $record $at+1 $end-1]]
            set at [expr {$end + 1}]
        } else {
            set end [string first , $record $at]
            if {$end < 0} {
                set end $length
            }
            set field [string range $record $at $end-1]
            if {[string first \" $field] >= 0} {
                error "hullpath: $where has a quote inside an unquoted field"
            }
            lappend fields $field
            set at $end
        }

        if {$at >= $length} {
            return $fields
        }
        if {[string index $record $at] ne ","} {
            error "hullpath: $where has text after a closing quote"
        }
        incr at
    }
}

proc ::hullpath::report::read_csv {path} {
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read table $path"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "hullpath: table $path is empty"
    }

    # records
    set lines [split [string trimright $text \n] \n]
    set records {}
    set record  ""
    set first   0
    set number  0
    foreach line $lines {
        incr number
        if {$first == 0} {
            set first  $number
            set record $line
        } else {
            append record \n $line
        }
        if {[regexp -all {"} $record] % 2 == 0} {
            lappend records $first $record
            set first 0
        }
    }
    if {$first != 0} {
        error "hullpath: $path line $first opens a quote that never closes"
    }

    # header and rows
    set columns {}
    set rows    {}
    foreach {number record} $records {
        set fields [split_record "$path line $number" $record]
        if {![llength $columns]} {
            set columns $fields
            if {"" in $columns} {
                error "hullpath: $path line $number has a column without a name"
            }
            if {[llength [lsort -unique $columns]] != [llength $columns]} {
                error "hullpath: $path line $number repeats a column name"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "hullpath: $path line $number has [llength $fields]\
                fields, the header has [llength $columns]"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    return [list $columns $rows]
}

# ---------------------------------------------------------------- markdown

# Three significant figures for a measured value, whole units from 100
# up. Whole numbers and words stand as they are.
proc ::hullpath::report::figure {value} {
    if {[string is double -strict $value] && $value == 0} {
        return 0
    }
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [format [expr {abs($value) >= 100 ? "%.0f" : "%.3g"}] $value]
    }
    return $value
}

# A Markdown table of the rows. Shown maps each column to its heading, in
# the order of the table, and format is a command prefix that gives each
# cell's text from its value.
proc ::hullpath::report::markdown {shown rows {format ::hullpath::report::figure}} {
    if {![dict size $shown]} {
        error "hullpath: a Markdown table needs at least one column"
    }
    check_table markdown [dict keys $shown] $rows
    set lines [list "| [join [dict values $shown] { | }] |" \
        "|[string repeat ---| [dict size $shown]]"]
    foreach row $rows {
        set cells [lmap column [dict keys $shown] {{*}$format [dict get $row $column]}]
        lappend lines "| [join $cells { | }] |"
    }
    join $lines \n
}

package provide hullpath::report 0.1
