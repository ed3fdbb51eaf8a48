# ============================================================================
# report.test  CSV and JSON tables, written whole or not at all
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

package require hullpath::report
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set report_cases  [file join $root tests cases report]
set report_folder [file join [temporaryDirectory] report]
file delete -force $report_folder
file mkdir $report_folder

proc report_case {name} {
    file join $::report_cases $name.csv
}

proc report_path {name} {
    file join $::report_folder $name
}

proc report_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8 -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc report_put {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

set report_columns {shape corner delay_ps note}
set report_rows {
    {shape 6x3 corner tt delay_ps 412.5 note {wide line, short predecode}}
    {shape 9x0 corner ss delay_ps {}    note {says "slow"}}
    {shape 7x2 corner ff delay_ps 1e-3  note "two\nlines"}
}

# ---------------------------------------------------------------- csv

test report-csv-text {fields with a comma, quote or newline are quoted} -body {
    set path [report_path quoted.csv]
    ::hullpath::report::write_csv $path $report_columns $report_rows
    expr {[report_text $path] eq [report_text [report_case good]]}
} -result 1

test report-csv-round-trip {a table reads back as written} -body {
    set path [report_path round.csv]
    ::hullpath::report::write_csv $path $report_columns $report_rows
    lassign [::hullpath::report::read_csv $path] columns rows
    list [expr {$columns eq $report_columns}] [llength $rows] \
        {*}[lmap row $rows wanted $report_rows {
            expr {[lsort -stride 2 $row] eq [lsort -stride 2 [list {*}$wanted]]}
        }]
} -result {1 3 1 1 1}

test report-csv-numbers {numbers are kept as given} -body {
    set path [report_path numbers.csv]
    ::hullpath::report::write_csv $path {value} {{value 12.50} {value 1e-3} {value 007}}
    report_text $path
} -result "value\n12.50\n1e-3\n007\n"

test report-csv-order {columns follow the list, not the row} -body {
    set path [report_path order.csv]
    ::hullpath::report::write_csv $path {b a} {{a 1 b 2 c 3}}
    report_text $path
} -result "b,a\n2,1\n"

test report-csv-lone-empty {an empty field alone on its line survives} -body {
    set path [report_path lone.csv]
    ::hullpath::report::write_csv $path {note} {{note {}} {note x} {note {}}}
    list [report_text $path] [::hullpath::report::read_csv $path]
} -result [list "note\n\"\"\nx\n\"\"\n" {note {{note {}} {note x} {note {}}}}]

test report-csv-no-rows {a table without rows is its header} -body {
    set path [report_path header.csv]
    ::hullpath::report::write_csv $path {shape corner} {}
    list [report_text $path] [::hullpath::report::read_csv $path]
} -result [list "shape,corner\n" {{shape corner} {}}]

test report-csv-crlf {a table with CRLF line ends is read} -body {
    ::hullpath::report::read_csv [report_case crlf]
} -result {{shape corner delay_ps} {{shape 6x3 corner tt delay_ps 412.5} {shape 9x0 corner ss delay_ps 655}}}

# ---------------------------------------------------------------- json

test report-json-text {numbers, null and strings in column order} -body {
    set path [report_path table.json]
    ::hullpath::report::write_json $path {kit sky130 bits 16384 vdd 1.8} \
        $report_columns $report_rows
    report_text $path
} -result {{
    "meta": {"kit": "sky130", "bits": 16384, "vdd": 1.8},
    "columns": ["shape", "corner", "delay_ps", "note"],
    "rows": [
        {"shape": "6x3", "corner": "tt", "delay_ps": 412.5, "note": "wide line, short predecode"},
        {"shape": "9x0", "corner": "ss", "delay_ps": null, "note": "says \"slow\""},
        {"shape": "7x2", "corner": "ff", "delay_ps": 1e-3, "note": "two\nlines"}
    ]
}
}

test report-json-parses {the JSON file parses back} -body {
    set path [report_path parse.json]
    ::hullpath::report::write_json $path {kit sky130} $report_columns $report_rows
    set table [::json::json2dict [report_text $path]]
    list [dict get $table meta] [dict get $table columns] \
        [dict get [lindex [dict get $table rows] 2] note]
} -result [list {kit sky130} {shape corner delay_ps note} "two\nlines"]

test report-json-spellings {numbers JSON cannot spell are written as Tcl reads them} -body {
    set path [report_path spellings.json]
    ::hullpath::report::write_json $path {} {a b c d e} \
        {{a 0x10 b .5 c 5. d +2 e " 7"}}
    lindex [split [report_text $path] \n] 4
} -result {        {"a": 16, "b": 0.5, "c": 5.0, "d": 2, "e": 7}}

test report-json-not-finite {NaN, Inf and an overflow stay strings} -body {
    set path [report_path finite.json]
    ::hullpath::report::write_json $path {} {a b c d} {{a NaN b Inf c -Inf d 1e999}}
    lindex [split [report_text $path] \n] 4
} -result {        {"a": "NaN", "b": "Inf", "c": "-Inf", "d": "1e999"}}

test report-json-words {a blank, a unit suffix and a word stay strings} -body {
    set path [report_path words.json]
    ::hullpath::report::write_json $path {} {a b c} {{a " " b 412ps c tt}}
    lindex [split [report_text $path] \n] 4
} -result {        {"a": " ", "b": "412ps", "c": "tt"}}

test report-json-order {keys follow the column list, not the row} -body {
    set path [report_path order.json]
    ::hullpath::report::write_json $path {} {b a} {{a 1 b 2}}
    lindex [split [report_text $path] \n] 4
} -result {        {"b": 2, "a": 1}}

test report-json-no-rows {a table without rows has an empty list} -body {
    set path [report_path empty.json]
    ::hullpath::report::write_json $path {kit sky130} {a} {}
    dict get [::json::json2dict [report_text $path]] rows
} -result {}

test report-json-meta {a meta that is not a dict fails} -body {
    ::hullpath::report::write_json [report_path meta.json] {kit} {a} {}
} -returnCodes error -match glob -result {hullpath: meta of table *meta.json is not a dict}

# ---------------------------------------------------------------- failed writes

test report-csv-missing-column {a row without a column leaves the old table} -body {
    set path [report_path kept.csv]
    report_put $path "old,table\n1,2\n"
    set code [catch {::hullpath::report::write_csv $path {shape corner} \
        {{shape 6x3 corner tt} {shape 9x0}}} message]
    list $code $message [report_text $path] [file exists $path.partial]
} -result [list 1 "hullpath: row 2 of table [report_path kept.csv] lacks column corner" "old,table\n1,2\n" 0]

test report-json-missing-column {a JSON row without a column leaves the old table} -body {
    set path [report_path kept.json]
    report_put $path "{}\n"
    set code [catch {::hullpath::report::write_json $path {} {shape corner} \
        {{corner tt}}} message]
    list $code [string match {*lacks column shape} $message] \
        [report_text $path] [file exists $path.partial]
} -result [list 1 1 "{}\n" 0]

test report-folder {a table over a folder fails and leaves the folder} -body {
    set path [report_path folder.csv]
    file mkdir [file join $path inside]
    set code [catch {::hullpath::report::write_csv $path {a} {{a 1}}} message]
    list $code $message [glob -nocomplain -tails -directory $path *] \
        [file exists $path.partial]
} -result [list 1 "hullpath: cannot write table [report_path folder.csv]: it is a folder" inside 0]

test report-design-folder {a design file over a folder fails naming it by its path} -body {
    set path [report_path design.tcl]
    file mkdir $path
    list [catch {::hullpath::report::write_whole $path "set n 1\n" "design file"} message] \
        $message
} -result [list 1 "hullpath: cannot write design file [report_path design.tcl]: it is a folder"]

# A rename onto a named pipe or a device would put the table in its place.
test report-fifo {a table over a named pipe fails and leaves the pipe} -body {
    set path [report_path pipe.csv]
    file delete $path
    exec mkfifo $path
    set code [catch {::hullpath::report::write_csv $path {a} {{a 1}}} message]
    list $code $message [file type $path] [file exists $path.partial]
} -result [list 1 "hullpath: cannot write table [report_path pipe.csv]: it is a fifo, not a regular file" fifo 0]

# The partial file is a link to /dev/full, so the close fails on a full
# disk after the table was written.
test report-disk-full {a write that fails on close leaves the old table} -body {
    set path [report_path full.csv]
    report_put $path "old\n"
    file delete $path.partial
    file link -symbolic $path.partial /dev/full
    set code [catch {::hullpath::report::write_csv $path {a} {{a 1}}} message]
    list $code [string match "hullpath: cannot write table $path: *" $message] \
        [report_text $path] [file exists $path.partial]
} -result [list 1 1 "old\n" 0]

test report-missing-folder {a table in a missing folder fails on one line} -body {
    set path [file join [report_path absent] table.csv]
    set code [catch {::hullpath::report::write_csv $path {a} {{a 1}}} message]
    list $code [string match "hullpath: cannot write table $path: *" $message] \
        [llength [split $message \n]]
} -result {1 1 1}

test report-replace {a good write replaces the old table} -body {
    set path [report_path replaced.csv]
    report_put $path "old\n"
    ::hullpath::report::write_csv $path {new} {{new 1}}
    list [report_text $path] [file exists $path.partial]
} -result [list "new\n1\n" 0]

test report-row-not-dict {a row that is not a dict fails before writing} -body {
    set path [report_path odd.csv]
    list [catch {::hullpath::report::write_csv $path {a} {{a 1} {a}}} message] \
        $message [file exists $path]
} -result [list 1 "hullpath: row 2 of table [report_path odd.csv] is not a dict" 0]

test report-no-columns {a table without columns fails} -body {
    ::hullpath::report::write_csv [report_path none.csv] {} {}
} -returnCodes error -match glob -result {hullpath: table *none.csv has no columns}

test report-twice {a column listed twice fails} -body {
    ::hullpath::report::write_csv [report_path twice.csv] {a b a} {{a 1 b 2}}
} -returnCodes error -match glob -result {hullpath: table *twice.csv lists column a twice}

# ---------------------------------------------------------------- bad tables

test report-read-missing {a missing table fails} -body {
    ::hullpath::report::read_csv [report_case absent]
} -returnCodes error -match glob -result {hullpath: cannot read table *absent.csv}

test report-read-empty {an empty table fails} -body {
    ::hullpath::report::read_csv [report_case empty]
} -returnCodes error -match glob -result {hullpath: table *empty.csv is empty}

test report-read-blank {a table of blank lines fails as empty} -body {
    ::hullpath::report::read_csv [report_case blank]
} -returnCodes error -match glob -result {hullpath: table *blank.csv is empty}

test report-read-short {a row with a field too few fails} -body {
    ::hullpath::report::read_csv [report_case short_row]
} -returnCodes error -match glob -result {hullpath: *short_row.csv line 3 has 2 fields, the header has 3}

test report-read-long {a row with a field too many fails} -body {
    ::hullpath::report::read_csv [report_case long_row]
} -returnCodes error -match glob -result {hullpath: *long_row.csv line 2 has 4 fields, the header has 3}

test report-read-blank-line {a blank line inside a table fails} -body {
    ::hullpath::report::read_csv [report_case blank_line]
} -returnCodes error -match glob -result {hullpath: *blank_line.csv line 3 has 1 fields, the header has 3}

test report-read-stray-quote {a quote inside an unquoted field fails} -body {
    ::hullpath::report::read_csv [report_case stray_quote]
} -returnCodes error -match glob -result {hullpath: *stray_quote.csv line 2 *}

test report-read-after-quote {text after a closing quote fails} -body {
    ::hullpath::report::read_csv [report_case after_quote]
} -returnCodes error -match glob -result {hullpath: *after_quote.csv line 2 has text after a closing quote}

test report-read-unclosed {a quote that never closes fails} -body {
    ::hullpath::report::read_csv [report_case unclosed_quote]
} -returnCodes error -match glob -result {hullpath: *unclosed_quote.csv line 2 opens a quote that never closes}

test report-read-repeated {a header that repeats a column fails} -body {
    ::hullpath::report::read_csv [report_case repeated_column]
} -returnCodes error -match glob -result {hullpath: *repeated_column.csv line 1 repeats a column name}

test report-read-unnamed {a header with an unnamed column fails} -body {
    ::hullpath::report::read_csv [report_case unnamed_column]
} -returnCodes error -match glob -result {hullpath: *unnamed_column.csv line 1 has a column without a name}

# ---------------------------------------------------------------- markdown

test report-markdown-table {a table with headings, figures and words} -body {
    ::hullpath::report::markdown {n n delay {delay (ns)}} \
        {{n 1 delay 0.98571} {n 2 delay 123.6} {n x delay fast} {n 3 delay -0.00}}
} -result {| n | delay (ns) |
|---|---|
| 1 | 0.986 |
| 2 | 124 |
| x | fast |
| 3 | 0 |}

test report-markdown-format {a format command gives each cell's text} -body {
    ::hullpath::report::markdown {v volts} {{v 0.2507}} {format %.3f}
} -result {| volts |
|---|
| 0.251 |}

test report-markdown-missing {a row without a shown column fails} -body {
    ::hullpath::report::markdown {a a b b} {{a 1}}
} -returnCodes error -result {hullpath: row 1 of table markdown lacks column b}

test report-markdown-empty {a table without columns fails} -body {
    ::hullpath::report::markdown {} {}
} -returnCodes error -result {hullpath: a Markdown table needs at least one column}

file delete -force $report_folder
