# ============================================================================
# limits.test  reader of the locked limits files
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hullpath limits.tcl]
set cases [file join $root tests cases limits]

proc limits_case {name} {
    ::hullpath::limits::read [file join $::cases $name.toml]
}

proc locked {kit} {
    ::hullpath::limits::read [file join $::root signoff rowdec6_$kit.limits.toml]
}

# ---------------------------------------------------------------- locked files

test limits-sky130-top {the SKY130 file gives its kind, kit and three corners} -body {
    set limits [locked sky130]
    list [dict get $limits top kind] [dict get $limits top kit] \
        [llength [dict get $limits corners]]
} -result {analog sky130 3}

test limits-sky130-rows {the rows come in file order} -body {
    dict keys [dict get [locked sky130] specs]
} -result {delay rise glitch energy leakage delay_error delay_mc area}

test limits-delay-max {the delay maximum is 1.5} -body {
    ::hullpath::limits::bound [locked sky130] delay max
} -result 1.5

test limits-as-written {a number comes back as written} -body {
    ::hullpath::limits::bound [locked sky130] energy max
} -result 3.0

test limits-delay-error-min {the delay error has a minimum of -20 and a maximum of 20} -body {
    set limits [locked sky130]
    list [::hullpath::limits::bound $limits delay_error min] \
        [::hullpath::limits::bound $limits delay_error max]
} -result {-20 20}

test limits-leakage-corners {leakage is checked at the fast process only} -body {
    ::hullpath::limits::processes [locked sky130] leakage
} -result ff

test limits-delay-corners {a row without corners is checked at every process} -body {
    ::hullpath::limits::processes [locked sky130] delay
} -result {tt ss ff}

test limits-leakage-temp {a scalar temperature is a one-element list} -body {
    set points [::hullpath::limits::points [locked sky130] leakage temp]
    list $points [llength $points]
} -result {125 1}

test limits-energy-vdd {energy is checked at both supplies} -body {
    ::hullpath::limits::points [locked sky130] energy vdd
} -result {1.6 1.95}

test limits-row {a row is its dict as given} -body {
    set row [::hullpath::limits::row [locked sky130] delay_mc]
    list [dict get $row figure] [dict get $row samples] [dict get $row at]
} -result {access.delay_ns 20 {vdd 1.6 temp -40}}

test limits-sg13g2-ss {the SG13G2 slow corner is at 1.08 V} -body {
    foreach corner [dict get [locked sg13g2] corners] {
        if {[dict get $corner name] eq "ss"} {
            set vdd [dict get $corner vdd]
        }
    }
    set vdd
} -result 1.08

test limits-sg13g2-kit {the SG13G2 file names its kit and supplies} -body {
    set limits [locked sg13g2]
    list [dict get $limits top kit] [::hullpath::limits::points $limits delay vdd]
} -result {ihp-sg13g2 {1.08 1.32}}

# ---------------------------------------------------------------- accepted forms

test limits-subset {signs, exponents, escapes, comments and trailing commas are read} -body {
    set limits [limits_case subset]
    set row    [::hullpath::limits::row $limits glitch]
    list [dict get $limits top kit] [dict get [lindex [dict get $limits corners] 0] vdd] \
        [dict get $row max] [dict get $row min] [dict get $row corners] \
        [dict get $row stretch] [dict get $row at]
} -result {sky130 +1.95 1e-1 -0.0 ff false {vdd {1.6 1.95} temp -40}}

test limits-escapes {a string keeps its escaped quote, backslash and tab and its #} -body {
    dict get [::hullpath::limits::row [limits_case subset] glitch] about
} -result "a \"quoted\" word, a \\ and a tab\tbefore # no comment"

test limits-numbers {numbers with a sign, a fraction or an exponent are numbers} -body {
    lmap word {0 -0 +5 1.5 -40 3.0 2000 1e6 -2E-2 1.5e+3} {
        ::hullpath::limits::is_number $word
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test limits-not-numbers {leading zeros, a second point, a bare exponent, nan and inf are not} -body {
    lmap word {01 -01 00.5 1.2.3 1e 1e+ .5 5. 1_000 0x10 nan inf +inf 1.5ns} {
        ::hullpath::limits::is_number $word
    }
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test limits-shared-process {corners on one process give it once, in first order} -body {
    set limits [limits_case shared_process]
    list [::hullpath::limits::processes $limits delay] \
        [::hullpath::limits::processes $limits leakage]
} -result {{tt ss} {ss tt}}

test limits-partial-vdd {a row with only vdd gives its vdd} -body {
    ::hullpath::limits::points [limits_case partial_row] delay_error vdd
} -result 1.8

test limits-toml-forms {literal and multi-line strings, dotted keys, hex and nested arrays are read} -body {
    set limits [limits_case toml_forms]
    set row    [::hullpath::limits::row $limits leakage]
    list [dict get $limits top kind] [dict get $row max] [dict get $row samples] \
        [dict get $row steps] [dict get $row about] [dict get $row at]
} -result {analog 1000.5 20 {{1 2} 3} {decoder supply current, larger of both states} {vdd {1.6 1.95} temp 125}}

# ---------------------------------------------------------------- bounds

test limits-just-inside {a max of 1e-9, a negative max over a negative min, min equal to max and the largest double are read} -body {
    set limits [limits_case just_inside]
    list [::hullpath::limits::bound $limits delay max] \
        [::hullpath::limits::bound $limits delay_error min] \
        [::hullpath::limits::bound $limits delay_error max] \
        [::hullpath::limits::bound $limits glitch min] \
        [::hullpath::limits::bound $limits glitch max] \
        [::hullpath::limits::bound $limits area max]
} -result {1e-9 -20 -5 0.1 0.1 1.7976931348623157e308}

test limits-max-negative {a delay maximum below zero fails} -body {
    limits_case max_negative
} -returnCodes error -match glob \
    -result {hullpath: */max_negative.toml: \[\[spec\]\] 'delay' gives max -1.5, but a row without a negative min needs a max above zero}

test limits-max-zero {a delay maximum of zero fails} -body {
    limits_case max_zero
} -returnCodes error -match glob \
    -result {hullpath: */max_zero.toml: \[\[spec\]\] 'delay' gives max 0, but a row without a negative min needs a max above zero}

test limits-max-huge {a maximum of 1e999, which Tcl reads as Inf, fails} -body {
    limits_case max_huge
} -returnCodes error -match glob \
    -result {hullpath: */max_huge.toml: \[\[spec\]\] 'delay' gives max 1e999, which is not a finite number}

test limits-max-past-double {a maximum just past the largest double fails} -body {
    limits_case max_past_double
} -returnCodes error -match glob \
    -result {hullpath: */max_past_double.toml: \[\[spec\]\] 'delay' gives max 1.8e308, which is not a finite number}

test limits-max-inf {a maximum of inf fails} -body {
    limits_case max_inf
} -returnCodes error -match glob \
    -result {hullpath: */max_inf.toml: \[\[spec\]\] 'delay' gives max inf, which is not a finite number}

test limits-at-nan {a supply of nan fails} -body {
    limits_case at_nan
} -returnCodes error -match glob \
    -result {hullpath: */at_nan.toml: \[\[spec\]\] 'delay' gives at vdd nan, which is not a finite number}

test limits-huge-integer {an integer past the double range fails in a key that is not checked} -body {
    limits_case huge_integer
} -returnCodes error -match glob \
    -result {hullpath: */huge_integer.toml: \[\[spec\]\] 'delay_mc' gives samples 1000*, which is not a finite number}

test limits-max-time {a maximum written as a time of day fails} -body {
    limits_case max_time
} -returnCodes error -match glob \
    -result {hullpath: */max_time.toml: \[\[spec\]\] 'delay' gives max that is not a number}

test limits-min-above-max {a minimum above its maximum fails} -body {
    limits_case min_above_max
} -returnCodes error -match glob \
    -result {hullpath: */min_above_max.toml: \[\[spec\]\] 'delay_error' gives max -20 below its min 20}

test limits-bound-huge {a maximum set to 1e999 after reading fails when asked for} -body {
    set limits [locked sky130]
    dict set limits specs delay max 1e999
    ::hullpath::limits::bound $limits delay max
} -returnCodes error -match glob \
    -result {hullpath: */rowdec6_sky130.limits.toml: \[\[spec\]\] 'delay' gives max 1e999, which is not a finite number}

test limits-bound-zero {a maximum set to zero after reading fails when asked for} -body {
    set limits [locked sky130]
    dict set limits specs rise max 0
    ::hullpath::limits::bound $limits rise max
} -returnCodes error -match glob \
    -result {hullpath: */rowdec6_sky130.limits.toml: \[\[spec\]\] 'rise' gives max 0, but a row without a negative min needs a max above zero}

test limits-bound-swapped {a minimum set above its maximum after reading fails when asked for} -body {
    set limits [locked sky130]
    dict set limits specs delay_error min 30
    ::hullpath::limits::bound $limits delay_error min
} -returnCodes error -match glob \
    -result {hullpath: */rowdec6_sky130.limits.toml: \[\[spec\]\] 'delay_error' gives max 20 below its min 30}

# ---------------------------------------------------------------- bad files

test limits-missing-file {a missing limits file fails} -body {
    ::hullpath::limits::read [file join $cases absent.toml]
} -returnCodes error -match glob -result {hullpath: cannot read limits file */absent.toml}

test limits-folder {a folder in place of the file fails} -body {
    ::hullpath::limits::read $cases
} -returnCodes error -match glob -result {hullpath: cannot read limits file */cases/limits}

test limits-empty {an empty file fails} -body {
    limits_case empty
} -returnCodes error -match glob -result {hullpath: */empty.toml has no \[\[spec\]\] row}

test limits-unterminated-string {a string broken over two lines fails} -body {
    limits_case unterminated_string
} -returnCodes error -match glob \
    -result {hullpath: */unterminated_string.toml line 18, column 34: Illegal character '\\n'}

test limits-bad-escape {an escape that TOML does not define fails} -body {
    limits_case bad_escape
} -returnCodes error -match glob \
    -result {hullpath: */bad_escape.toml line 18, column 37: Unescaped '\\' in a string}

test limits-bad-number {a number with two points fails} -body {
    limits_case bad_number
} -returnCodes error -match glob \
    -result {hullpath: */bad_number.toml line 17, column 13: Expected newline or end of document after a statement}

test limits-unit-after {a unit after a number fails} -body {
    limits_case unit_after
} -returnCodes error -match glob \
    -result {hullpath: */unit_after.toml line 17, column 14: Expected newline or end of document after a statement}

test limits-unterminated-array {an array that is not closed fails} -body {
    limits_case unterminated_array
} -returnCodes error -match glob \
    -result {hullpath: */unterminated_array.toml at end of document: Unclosed array}

test limits-table-header {a plain table header fails} -body {
    limits_case table_header
} -returnCodes error -match glob \
    -result {hullpath: */table_header.toml: table \[limits\] is not \[\[corner\]\] or \[\[spec\]\]}

test limits-unknown-header {an unknown array of tables fails} -body {
    limits_case unknown_header
} -returnCodes error -match glob \
    -result {hullpath: */unknown_header.toml: table \[\[limit\]\] is not *}

test limits-repeated-key {a key given twice in one row fails} -body {
    limits_case repeated_key
} -returnCodes error -match glob \
    -result {hullpath: */repeated_key.toml line 18, column 13: Cannot overwrite a value}

test limits-inline-repeated-key {a key given twice in one inline table fails} -body {
    limits_case inline_repeated_key
} -returnCodes error -match glob \
    -result {hullpath: */inline_repeated_key.toml line 19, column 39: Cannot mutate immutable namespace*}

test limits-no-figure {a row without a figure fails} -body {
    limits_case no_figure
} -returnCodes error -match glob \
    -result {hullpath: */no_figure.toml: \[\[spec\]\] 'delay' has no figure}

test limits-same-name {two rows with one name fail} -body {
    limits_case same_name
} -returnCodes error -match glob \
    -result {hullpath: */same_name.toml: \[\[spec\]\] numbers 1 and 2 are both named 'delay'}

test limits-string-bound {a maximum given as a string fails} -body {
    limits_case string_bound
} -returnCodes error -match glob \
    -result {hullpath: */string_bound.toml: \[\[spec\]\] 'delay' gives max that is not a number}

test limits-empty-corners {a row checked at no corner fails} -body {
    limits_case empty_corners
} -returnCodes error -match glob \
    -result {hullpath: */empty_corners.toml: * gives corners that is not a non-empty list of strings}

test limits-corner-table {a corner written as a plain table fails} -body {
    limits_case corner_table
} -returnCodes error -match glob \
    -result {hullpath: */corner_table.toml: corner is not written as \[\[corner\]\] tables}

test limits-not-utf8 {a file that is not UTF-8 fails} -body {
    limits_case not_utf8
} -returnCodes error -match glob \
    -result {hullpath: */not_utf8.toml is not TOML: 'utf-8' codec can't decode byte 0xb5 *}

test limits-corner-missing {a corner without a temperature fails} -body {
    limits_case corner_missing
} -returnCodes error -match glob \
    -result {hullpath: */corner_missing.toml: \[\[corner\]\] 'tt' has no temp}

test limits-same-corner {two corners with one name fail} -body {
    limits_case same_corner
} -returnCodes error -match glob \
    -result {hullpath: */same_corner.toml: \[\[corner\]\] numbers 1 and 2 are both named 'tt'}

test limits-no-corner {a file without corners fails} -body {
    limits_case no_corner
} -returnCodes error -match glob -result {hullpath: */no_corner.toml has no \[\[corner\]\] row}

# ---------------------------------------------------------------- converter

# The reader with another converter script in place of toml_json.py.
proc limits_converted {script name} {
    set kept $::hullpath::limits::converter
    set ::hullpath::limits::converter [file join $::cases $script]
    try {
        limits_case $name
    } finally {
        set ::hullpath::limits::converter $kept
    }
}

test limits-no-python {a PATH without python3 fails} -setup {
    set kept $env(PATH)
    set env(PATH) $cases
} -body {
    locked sky130
} -cleanup {
    set env(PATH) $kept
} -returnCodes error -match glob \
    -result {hullpath: cannot run python3 to read limits file */rowdec6_sky130.limits.toml (no such file or directory)}

test limits-isolated {an empty HOME, a shadow tomllib on PYTHONPATH and another folder change nothing} -setup {
    set kept_home   [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
    set kept_folder [pwd]
    set shadow      [file join $cases shadow]
    set env(HOME)       ""
    set env(PYTHONPATH) $shadow
    cd $shadow
} -body {
    ::hullpath::limits::bound [locked sky130] delay max
} -cleanup {
    cd $kept_folder
    set env(HOME) $kept_home
    unset env(PYTHONPATH)
} -result 1.5

test limits-converter-crash {a converter that stops with an exception fails with its last line} -body {
    limits_converted crash_converter.py subset
} -returnCodes error -match glob \
    -result {hullpath: the TOML converter failed on limits file */subset.toml: RuntimeError: converter stopped before its output}

test limits-converter-garbled {a converter whose output is cut short fails} -body {
    limits_converted garbled_converter.py subset
} -returnCodes error -match glob \
    -result {hullpath: the TOML converter's output for limits file */subset.toml is not its typed JSON}

test limits-converter-other-reply {a converter that replies with an unknown key fails} -body {
    limits_converted other_reply_converter.py subset
} -returnCodes error -match glob \
    -result {hullpath: the TOML converter's output for limits file */subset.toml is not its typed JSON}

test limits-converter-unknown-kind {a converter that gives a value of an unknown kind fails} -body {
    limits_converted unknown_kind_converter.py subset
} -returnCodes error -match glob \
    -result {hullpath: the TOML converter's output for limits file */subset.toml is not its typed JSON}

# ---------------------------------------------------------------- bad questions

test limits-no-max {a row without a maximum fails when asked for one} -body {
    ::hullpath::limits::bound [limits_case partial_row] delay_error max
} -returnCodes error -match glob -result {hullpath: */partial_row.toml row delay_error has no max}

test limits-no-min {the delay row has no minimum} -body {
    ::hullpath::limits::bound [locked sky130] delay min
} -returnCodes error -match glob -result {hullpath: */rowdec6_sky130.limits.toml row delay has no min}

test limits-bound-not-number {a bound that is not a number fails} -body {
    set limits [locked sky130]
    dict set limits specs delay max 1.5ns
    ::hullpath::limits::bound $limits delay max
} -returnCodes error -match glob -result {hullpath: */rowdec6_sky130.limits.toml row delay has no max}

test limits-bound-side {a side other than max or min fails} -body {
    ::hullpath::limits::bound [locked sky130] delay typical
} -returnCodes error -result {hullpath: unknown bound side 'typical' (max, min)}

test limits-no-row {a row the file does not have fails} -body {
    ::hullpath::limits::row [locked sky130] speed
} -returnCodes error -match glob \
    -result {hullpath: */rowdec6_sky130.limits.toml has no \[\[spec\]\] row 'speed'}

test limits-other-corner {a row naming a corner the file does not have fails} -body {
    ::hullpath::limits::processes [limits_case other_corner] energy
} -returnCodes error -match glob \
    -result {hullpath: */other_corner.toml row energy names corner 'slow', which is not a \[\[corner\]\]}

test limits-no-at {a row without conditions fails when asked for points} -body {
    ::hullpath::limits::points [locked sky130] area vdd
} -returnCodes error -match glob \
    -result {hullpath: */rowdec6_sky130.limits.toml row area has no at conditions}

test limits-no-at-key {a row without a temperature fails when asked for one} -body {
    ::hullpath::limits::points [limits_case partial_row] delay_error temp
} -returnCodes error -match glob -result {hullpath: */partial_row.toml row delay_error has no at temp}

test limits-points-key {a condition other than vdd or temp fails} -body {
    ::hullpath::limits::points [locked sky130] delay corner
} -returnCodes error -result {hullpath: unknown condition 'corner' (vdd, temp)}
