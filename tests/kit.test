# ============================================================================
# kit.test  kit file reader
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hullpath kit.tcl]
set cases [file join $root tests cases kit]

proc case {name} {
    ::hullpath::kit::parse [file join $::cases $name.kit]
}

# ---------------------------------------------------------------- good kit

test kit-sky130-loads {the SKY130 kit gives its devices and pitch} -body {
    set kit [::hullpath::kit::load sky130]
    list [dict get $kit nmos_model] [dict get $kit pmos_model] \
        [dict get $kit bitcell_height_um]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 2.72}

test kit-sky130-lengths {each pmos role has its own length} -body {
    set kit [::hullpath::kit::load sky130]
    list [::hullpath::kit::pmos_length $kit wordline] \
        [::hullpath::kit::pmos_length $kit other] [dict get $kit nmos_length_um]
} -result {0.25 0.18 0.15}

test kit-unknown-role {an unknown pmos role fails} -body {
    ::hullpath::kit::pmos_length [::hullpath::kit::load sky130] sense
} -returnCodes error -match glob -result {*unknown pmos role 'sense'*}

test kit-small-value {a tiny positive width is read} -body {
    dict get [case small_value] pmos_width_um
} -result 1e-9

# ---------------------------------------------------------------- bad kits

test kit-nokit {an unknown kit fails and names the known ones} -body {
    ::hullpath::kit::load nokit
} -returnCodes error -match glob -result {hullpath: unknown kit 'nokit' (known: *sky130*)}

test kit-missing-key {a kit without a key fails naming it} -body {
    case missing_key
} -returnCodes error -match glob -result {*lacks key bitcell_width_um}

test kit-garbled-value {a width with a unit glued on fails} -body {
    case garbled_value
} -returnCodes error -match glob -result {*gives nmos_width_um '0.42u', not a positive number}

test kit-zero-value {a zero length fails} -body {
    case zero_value
} -returnCodes error -match glob -result {*gives nmos_length_um '0', not a positive number}

test kit-garbled-line {a key without a value fails} -body {
    case garbled_line
} -returnCodes error -match glob -result {*line * is not 'dict set kit KEY VALUE'*}

test kit-duplicate-key {a key set twice fails} -body {
    case duplicate_key
} -returnCodes error -match glob -result {*sets pdk a second time}

test kit-unknown-key {a key the reader does not know fails} -body {
    case unknown_key
} -returnCodes error -match glob -result {*unknown key gate_oxide_nm}

test kit-script-line {a Tcl command is refused, never run} -body {
    set code [catch {case script_line} message]
    list $code [info exists ::kit_case_evaluated] \
        [string match {*is not 'dict set kit*} $message]
} -result {1 0 1}

test kit-other-name {a kit file that names another kit fails} -body {
    ::hullpath::kit::load other_name $cases
} -returnCodes error -match glob -result {*names kit 'sky130', not 'other_name'}

test kit-missing-file {an unreadable kit file fails} -body {
    ::hullpath::kit::parse [file join $cases absent.kit]
} -returnCodes error -match glob -result {hullpath: cannot read kit file *absent.kit}

# ---------------------------------------------------------------- models and conditions

test kit-sky130-conditions {the kit gives its corners, supplies, temperatures and wires} -body {
    set kit [::hullpath::kit::load sky130]
    list [dict get $kit corners] [dict get $kit corner_slow] [dict get $kit vdd_low] \
        [dict get $kit vdd_high] [dict get $kit temp_cold] [dict get $kit predecode_layer] \
        [dict get $kit wordline_layer]
} -result {{tt ss ff} ss 1.6 1.95 -40 metal2 metal1}

test kit-garbled-temp {a temperature with a unit glued on fails} -body {
    case garbled_temp
} -returnCodes error -match glob -result {*gives temp_cold '-40C', not a number}

test kit-outside-path {a model file that climbs out of the PDK fails} -body {
    case outside_path
} -returnCodes error -match glob -result {*gives model_lib '../nokit/*', not a relative path inside the PDK}

test kit-garbled-corners {a corner list that is not a comma list fails} -body {
    case garbled_corners
} -returnCodes error -match glob -result {*gives corners 'tt;ss;ff', not a comma list of names}

test kit-corner-missing {a slow corner that is not among the corners fails} -body {
    case corner_missing
} -returnCodes error -match glob -result {*names corner_slow 'sf', which is not among its corners}
