# ============================================================================
# kit.test  kit file reader
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hullpath kit.tcl]
set cases [file join $root tests cases kit]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

proc case {name} {
    ::hullpath::kit::parse [file join $::cases $name.kit]
}

# An error of the reader is one line.
customMatch line {apply {{expected actual} {
    expr {[string first \n $actual] < 0 && [string match $expected $actual]}
}}}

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
} -result {{tt ss ff} ss 1.6 1.95 -40 metal3 metal1}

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

# ---------------------------------------------------------------- finite numbers

test kit-nan-width {a NaN width fails} -body {
    case nan_width
} -returnCodes error -match line -result {hullpath: */nan_width.kit line 16 gives nmos_width_um 'NaN', not a finite decimal number}

test kit-inf-bitcell {an infinite bitcell width fails} -body {
    case inf_bitcell
} -returnCodes error -match line -result {hullpath: */inf_bitcell.kit line 25 gives bitcell_width_um 'Inf', not a finite decimal number}

test kit-inf-width-max {an infinite widest bin fails} -body {
    case inf_width_max
} -returnCodes error -match line -result {hullpath: */inf_width_max.kit line 15 gives width_max_um 'Inf', not a finite decimal number}

test kit-minus-inf-temp {a cold temperature of minus infinity fails} -body {
    case minus_inf_temp
} -returnCodes error -match line -result {hullpath: */minus_inf_temp.kit line 48 gives temp_cold '-Inf', not a finite decimal number}

test kit-overflow-value {a widest bin beyond the double range fails} -body {
    case overflow_value
} -returnCodes error -match line -result {hullpath: */overflow_value.kit line 15 gives width_max_um '1e999', not a finite decimal number}

test kit-past-double {a widest bin just past the largest double fails} -body {
    case past_double
} -returnCodes error -match line -result {hullpath: */past_double.kit line 15 gives width_max_um '1.8e308', not a finite decimal number}

test kit-largest-value {the largest double is read as a widest bin} -body {
    dict get [case largest_value] width_max_um
} -result 1.7976931348623157e308

test kit-octal-value {a row count with a leading zero fails} -body {
    case octal_value
} -returnCodes error -match line -result {hullpath: */octal_value.kit line 66 gives array_rows '064', not a finite decimal number}

# ---------------------------------------------------------------- names

test kit-hyphen-model {a model name with a leading hyphen fails} -body {
    case hyphen_model
} -returnCodes error -match line -result {hullpath: */hyphen_model.kit line 12 gives nmos_model '-sky130_fd_pr__nfet_01v8', not a model name *}

test kit-hex-pdk {a PDK folder named as a hex number fails} -body {
    case hex_pdk
} -returnCodes error -match line -result {hullpath: */hex_pdk.kit line 6 gives pdk '0x1F', not a PDK folder name *}

test kit-empty-name {a kit name of an empty list fails} -body {
    case empty_name
} -returnCodes error -match line -result {hullpath: */empty_name.kit line 5 gives name '{}', not a kit name *}

test kit-bad-corner {a corner list holding a hex number fails naming it} -body {
    case bad_corner
} -returnCodes error -match line -result {hullpath: */bad_corner.kit line 36 gives corners 'tt,ss,0x1F', whose corner '0x1F' is not a corner name *}

test kit-twice-corner {a corner named twice fails} -body {
    case twice_corner
} -returnCodes error -match line -result {hullpath: */twice_corner.kit line 36 gives corners 'tt,ss,ff,ss', which names corner 'ss' twice}

test kit-upper-corner {a slow corner in capitals fails} -body {
    case upper_corner
} -returnCodes error -match line -result {hullpath: */upper_corner.kit line 38 gives corner_slow 'SS', not a corner name *}

test kit-bad-behavior {an ngspice behavior with a leading hyphen fails} -body {
    case bad_behavior
} -returnCodes error -match line -result {hullpath: */bad_behavior.kit line 41 gives ngspice_behavior '-hsa', not an ngspice behavior *}

test kit-sg13g2-words {the names of the SG13G2 PDK are read} -body {
    set kit [case sg13g2_words]
    list [dict get $kit pdk] [dict get $kit nmos_model] [dict get $kit pmos_model] \
        [dict get $kit corners] [::hullpath::kit::section $kit ss] [dict get $kit wordline_layer]
} -result {ihp-sg13g2 sg13_lv_nmos sg13_lv_pmos {tt ss ff} mos_ss metal7}

# ---------------------------------------------------------------- layers

test kit-bad-layer {a predecode layer above the top metal of SKY130 fails} -body {
    case bad_layer
} -returnCodes error -match line -result {hullpath: */bad_layer.kit line 57 gives predecode_layer 'metal6', not a routing metal of sky130A in Magic (metal1, metal2, metal3, metal4, metal5)}

test kit-top-layer {a predecode layer on the top metal of SKY130 is read} -body {
    dict get [case top_layer] predecode_layer
} -result metal5

test kit-top-metal-name {a layer in the GDS spelling of SG13G2 fails} -body {
    case top_metal_name
} -returnCodes error -match line -result {hullpath: */top_metal_name.kit line 62 gives wordline_layer 'TopMetal2', not a routing metal of ihp-sg13g2 in Magic (metal1, *, metal7)}

# ---------------------------------------------------------------- PDK folder

test kit-hyphen-pdk {a PDK folder with a hyphen that is installed is read} -body {
    dict get [case hyphen_pdk] pdk
} -result ihp-sg13g2

test kit-nokit-pdk {a PDK folder that is not installed fails} -body {
    case nokit_pdk
} -returnCodes error -match line -result "hullpath: */nokit_pdk.kit line 6 gives pdk 'nokit', which is not a folder under PDK_ROOT $::env(PDK_ROOT)"

test kit-pdk-root-unset {a kit read without PDK_ROOT fails} -setup {
    set pdk_root $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::hullpath::kit::load sky130
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
} -returnCodes error -match line -result {hullpath: */kits/sky130.kit line 7 gives pdk 'sky130A', but PDK_ROOT is not set}

test kit-pdk-without-metals {an installed PDK folder whose metals are not known fails} -setup {
    set pdk_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory kit_pdk_root]
    makeDirectory nokit $::env(PDK_ROOT)
} -body {
    case nokit_pdk
} -cleanup {
    removeDirectory kit_pdk_root
    set ::env(PDK_ROOT) $pdk_root
} -returnCodes error -match line -result {hullpath: */nokit_pdk.kit line 57 gives predecode_layer 'metal2', but the routing metals of pdk nokit are not known}

# ---------------------------------------------------------------- model sections

test kit-sky130-sections {each SKY130 corner reads its own section} -body {
    set kit [::hullpath::kit::load sky130]
    lmap corner [dict get $kit corners] {::hullpath::kit::section $kit $corner}
} -result {tt ss ff}

test kit-unknown-section {a corner the kit lacks has no section} -body {
    ::hullpath::kit::section [::hullpath::kit::load sky130] sf
} -returnCodes error -match line -result {hullpath: corner 'sf' is not one of kit sky130's corners (tt, ss, ff)}

test kit-sections-garbled {sections written with colons fail} -body {
    case sections_garbled
} -returnCodes error -match line -result {hullpath: */sections_garbled.kit line 42 gives corner_sections 'tt:tt,ss:ss,ff:ff', not a comma list of CORNER=SECTION}

test kit-sections-missing {a corner without a section fails} -body {
    case sections_missing
} -returnCodes error -match line -result {hullpath: */sections_missing.kit line 42 gives corner_sections, which has no section for corner ff}

test kit-sections-extra {a section of a corner the kit lacks fails} -body {
    case sections_extra
} -returnCodes error -match line -result {hullpath: */sections_extra.kit line 42 gives corner_sections, which maps 'sf', not one of its corners (tt, ss, ff)}

test kit-sections-twice {a corner mapped twice fails} -body {
    case sections_twice
} -returnCodes error -match line -result {hullpath: */sections_twice.kit line 42 gives corner_sections 'tt=tt,ss=ss,ff=ff,ss=ss', which maps corner 'ss' twice}

test kit-sections-hex {a section named as a hex number fails} -body {
    case sections_hex
} -returnCodes error -match line -result {hullpath: */sections_hex.kit line 42 gives corner_sections 'tt=tt,ss=0x1F,ff=ff', whose section '0x1F' is not a section name *}

# ---------------------------------------------------------------- model file

# A PDK folder holding only a model file with the given text.
proc kit_model_root {name text} {
    set root   [makeDirectory $name]
    set folder [file join $root sky130A libs.tech combined]
    file mkdir $folder
    set channel [open [file join $folder sky130.lib.spice] w]
    puts -nonewline $channel $text
    close $channel
    return $root
}

test kit-model-file {the SKY130 model file holds every corner} -body {
    set path [::hullpath::kit::model_file [::hullpath::kit::load sky130]]
    list [file pathtype $path] [file tail $path]
} -result {absolute sky130.lib.spice}

test kit-model-file-sg13g2 {sections of another name and in capitals are found} -body {
    file tail [::hullpath::kit::model_file [case sg13g2_words]]
} -result cornerMOSlv.lib

test kit-model-relative-root {a relative PDK_ROOT gives an absolute model file} -setup {
    set pdk_root $::env(PDK_ROOT)
    set here [pwd]
    cd [file dirname [file normalize $pdk_root]]
    set ::env(PDK_ROOT) [file tail [file normalize $pdk_root]]
} -body {
    set path [::hullpath::kit::model_file [::hullpath::kit::load sky130]]
    expr {$path eq [file normalize [file join $here $pdk_root sky130A libs.tech combined sky130.lib.spice]]
          || $path eq [file join [file normalize $pdk_root] sky130A libs.tech combined sky130.lib.spice]}
} -cleanup {
    cd $here
    set ::env(PDK_ROOT) $pdk_root
} -result 1

test kit-model-folder {a model file that is a folder fails} -body {
    ::hullpath::kit::model_file [case model_folder]
} -returnCodes error -match line -result {hullpath: kit sky130 names model file */libs.tech/combined, which is not a regular file}

test kit-model-hex {a model file named as a hex number fails} -body {
    ::hullpath::kit::model_file [case model_hex]
} -returnCodes error -match line -result {hullpath: kit sky130 names model file */sky130A/0x1F, which does not exist}

test kit-model-empty {an empty model file fails naming the first corner} -setup {
    set pdk_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_model_root kit_empty_root ""]
} -body {
    ::hullpath::kit::model_file [::hullpath::kit::load sky130]
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
    removeDirectory kit_empty_root
} -returnCodes error -match line -result {hullpath: kit sky130 names model file */sky130.lib.spice, which has no section .lib tt for corner tt}

test kit-model-no-fast {a model file without the fast section fails naming it} -setup {
    set pdk_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_model_root kit_two_root ".lib tt\n.endl tt\n.LIB SS\n.endl\n* .lib ff\n"]
} -body {
    ::hullpath::kit::model_file [::hullpath::kit::load sky130]
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
    removeDirectory kit_two_root
} -returnCodes error -match line -result {hullpath: kit sky130 names model file */sky130.lib.spice, which has no section .lib ff for corner ff}

test kit-model-all-sections {a model file with the three sections passes} -setup {
    set pdk_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_model_root kit_three_root ".lib tt\n.endl\n.lib ss\n.endl\n  .lib ff \n.endl\n"]
} -body {
    file tail [::hullpath::kit::model_file [::hullpath::kit::load sky130]]
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
    removeDirectory kit_three_root
} -result sky130.lib.spice

test kit-model-root-unset {a model file without PDK_ROOT fails} -setup {
    set kit [::hullpath::kit::load sky130]
    set pdk_root $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::hullpath::kit::model_file $kit
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
} -returnCodes error -result {hullpath: PDK_ROOT is not set}

# ---------------------------------------------------------------- conditions

test kit-condition-ends {both ends of the supply and temperature range pass} -body {
    set kit [::hullpath::kit::load sky130]
    list [::hullpath::kit::check_condition $kit vdd 1.6 here] \
        [::hullpath::kit::check_condition $kit vdd 1.95 here] \
        [::hullpath::kit::check_condition $kit temp -40 here] \
        [::hullpath::kit::check_condition $kit temp 125 here]
} -result {1.6 1.95 -40 125}

test kit-condition-outside {a value just past each end fails naming the range} -body {
    set kit [::hullpath::kit::load sky130]
    lmap pair {{vdd 1.599} {vdd 1.951} {temp -40.1} {temp 125.1}} {
        lassign $pair key value
        catch {::hullpath::kit::check_condition $kit $key $value "--$key"} message
        set message
    }
} -result {{hullpath: --vdd gives supply 1.599 V, outside kit sky130's range of 1.6 to 1.95 V} {hullpath: --vdd gives supply 1.951 V, outside kit sky130's range of 1.6 to 1.95 V} {hullpath: --temp gives temperature -40.1 C, outside kit sky130's range of -40 to 125 C} {hullpath: --temp gives temperature 125.1 C, outside kit sky130's range of -40 to 125 C}}

test kit-condition-garbled {a supply that is not a finite number fails} -body {
    set kit [::hullpath::kit::load sky130]
    lmap value {NaN Inf 1.8V {}} {
        catch {::hullpath::kit::check_condition $kit vdd $value here}
    }
} -result {1 1 1 1}

test kit-condition-unknown {an unknown condition fails} -body {
    ::hullpath::kit::check_condition [::hullpath::kit::load sky130] pressure 1 here
} -returnCodes error -result {hullpath: unknown condition 'pressure' (vdd, temp)}

# ---------------------------------------------------------------- kit conditions

# Loads a copy of the SKY130 kit named nokit, with the given values
# changed, from a folder under the test folder that is removed again.
proc kit_variant {changes} {
    set channel [open [file join $::root kits sky130.kit] r]
    set text [read $channel]
    close $channel

    dict set changes name nokit
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(dict set kit (\S+)\s+)(\S+)(.*)$} $line -> head key value tail]
                && [dict exists $changes $key]} {
            set line $head[dict get $changes $key]$tail
            dict unset changes $key
        }
        lappend lines $line
    }
    if {[dict size $changes]} {
        error "kit.test: kits/sky130.kit has no line for [join [dict keys $changes] {, }]"
    }

    set folder [makeDirectory kit_variant]
    set channel [open [file join $folder nokit.kit] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    try {
        ::hullpath::kit::load nokit $folder
    } finally {
        removeDirectory kit_variant
    }
}

test kit-nominal-vdd-low {a nominal supply just below the low supply fails} -body {
    kit_variant {vdd_nominal 1.599}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 8 gives vdd_nominal 1.599 V, outside kit nokit's range of 1.6 to 1.95 V}

test kit-nominal-vdd-high {a nominal supply just above the high supply fails} -body {
    kit_variant {vdd_nominal 1.951}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 8 gives vdd_nominal 1.951 V, outside kit nokit's range of 1.6 to 1.95 V}

test kit-nominal-vdd-ends {a nominal supply at either end is read} -body {
    list [dict get [kit_variant {vdd_nominal 1.6}] vdd_nominal] \
        [dict get [kit_variant {vdd_nominal 1.95}] vdd_nominal]
} -result {1.6 1.95}

test kit-nominal-temp-cold {a nominal temperature just below the cold end fails} -body {
    kit_variant {temp_nominal -40.1}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 49 gives temp_nominal -40.1 C, outside kit nokit's range of -40 to 125 C}

test kit-nominal-temp-hot {a nominal temperature just above the hot end fails} -body {
    kit_variant {temp_nominal 125.1}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 49 gives temp_nominal 125.1 C, outside kit nokit's range of -40 to 125 C}

test kit-nominal-temp-ends {a nominal temperature at either end is read} -body {
    list [dict get [kit_variant {temp_nominal -40}] temp_nominal] \
        [dict get [kit_variant {temp_nominal 125}] temp_nominal]
} -result {-40 125}

test kit-vdd-ends-swapped {a low supply just above the high supply fails} -body {
    kit_variant {vdd_low 1.951}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 47 gives vdd_low 1.951 V, above vdd_high 1.95 V of line 48}

test kit-vdd-ends-equal {a low supply equal to the high and nominal supply is read} -body {
    set kit [kit_variant {vdd_low 1.8 vdd_high 1.8}]
    list [dict get $kit vdd_low] [dict get $kit vdd_nominal] [dict get $kit vdd_high]
} -result {1.8 1.8 1.8}

test kit-temp-ends-swapped {a cold end just above the hot end fails} -body {
    kit_variant {temp_cold 125.1}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 50 gives temp_cold 125.1 C, above temp_hot 125 C of line 51}

test kit-temp-ends-equal {a cold end equal to the hot end and the nominal is read} -body {
    set kit [kit_variant {temp_cold 27 temp_hot 27}]
    list [dict get $kit temp_cold] [dict get $kit temp_nominal] [dict get $kit temp_hot]
} -result {27 27 27}

test kit-temp-absolute-zero {a cold end at absolute zero fails} -body {
    kit_variant {temp_cold -273.15}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 50 gives temp_cold -273.15 C, at or below absolute zero (-273.15 C)}

test kit-temp-above-absolute-zero {a cold end just above absolute zero is read} -body {
    dict get [kit_variant {temp_cold -273.14}] temp_cold
} -result -273.14

test kit-nominal-garbled {a nominal supply that is not a number fails} -body {
    kit_variant {vdd_nominal 1.8V}
} -returnCodes error -match line -result {hullpath: */nokit.kit line 8 gives vdd_nominal '1.8V', not a positive number}

# ---------------------------------------------------------------- white space in paths

test kit-model-space-root {a PDK_ROOT holding a space fails before any deck} -setup {
    set pdk_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_model_root "kit pdk root" ".lib tt\n.endl\n.lib ss\n.endl\n.lib ff\n.endl\n"]
} -body {
    ::hullpath::kit::model_file [::hullpath::kit::load sky130]
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
    removeDirectory "kit pdk root"
} -returnCodes error -match line -result {hullpath: kit sky130 names model file '*/kit pdk root/sky130A/libs.tech/combined/sky130.lib.spice', which holds white space that ngspice cannot read in a deck}

test kit-model-tab-root {a PDK_ROOT holding a tab fails} -setup {
    set pdk_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_model_root "kit\tpdk" ".lib tt\n.endl\n.lib ss\n.endl\n.lib ff\n.endl\n"]
} -body {
    ::hullpath::kit::model_path [::hullpath::kit::load sky130]
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
    removeDirectory "kit\tpdk"
} -returnCodes error -match line -result "hullpath: kit sky130 names model file '*/kit\tpdk/sky130A/*', which holds white space that ngspice cannot read in a deck"

test kit-model-punctuated-root {a PDK_ROOT with punctuation but no space passes} -setup {
    set pdk_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_model_root "kit_pdk-root,1" ".lib tt\n.endl\n.lib ss\n.endl\n.lib ff\n.endl\n"]
} -body {
    set path [::hullpath::kit::model_file [::hullpath::kit::load sky130]]
    string match */kit_pdk-root,1/sky130A/libs.tech/combined/sky130.lib.spice $path
} -cleanup {
    set ::env(PDK_ROOT) $pdk_root
    removeDirectory "kit_pdk-root,1"
} -result 1

test kit-model-space-caller {a relative PDK_ROOT inside a folder holding a space fails} -setup {
    set pdk_root $::env(PDK_ROOT)
    set here [pwd]
    set caller [makeDirectory "kit caller"]
    file mkdir [file join $caller pdk sky130A]
    cd $caller
    set ::env(PDK_ROOT) pdk
} -body {
    ::hullpath::kit::model_path [::hullpath::kit::load sky130]
} -cleanup {
    cd $here
    set ::env(PDK_ROOT) $pdk_root
    removeDirectory "kit caller"
} -returnCodes error -match line -result {hullpath: kit sky130 names model file '*/kit caller/pdk/sky130A/*', which holds white space that ngspice cannot read in a deck}

test kit-deck-path {a path without white space is given back} -body {
    ::hullpath::kit::deck_path /opt/pdk/sky130A/x.spice "the deck names"
} -result /opt/pdk/sky130A/x.spice
