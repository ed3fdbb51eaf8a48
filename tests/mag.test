# ============================================================================
# mag.test  layout boxes, flattened subcells and the bitcell pitch
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hullpath kit.tcl]
source [file join $root tcl hullpath mag.tcl]
set cases [file join $root tests cases mag]

proc mag_case {name} {
    file join $::cases $name.mag
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# ---------------------------------------------------------------- bbox

test mag-bbox {paint gives the box, labels do not} -body {
    rounded [::hullpath::mag::bbox [mag_case two_rects]]
} -result {-0.100 0.000 2.000 2.720}

test mag-bbox-order {the box does not depend on layer order} -body {
    expr {[::hullpath::mag::bbox [mag_case two_rects]]
        eq [::hullpath::mag::bbox [mag_case two_rects_reversed]]}
} -result 1

test mag-bbox-uses {mirrored uses count, the DRC halo does not} -body {
    rounded [::hullpath::mag::bbox [mag_case mirrored_use]]
} -result {0.000 0.000 4.000 2.720}

test mag-garbled-rect {a letter in a coordinate fails} -body {
    ::hullpath::mag::bbox [mag_case garbled_rect]
} -returnCodes error -match glob -result {*line 6 has '4O0' where an integer belongs}

test mag-no-scale {a file without magscale fails} -body {
    ::hullpath::mag::bbox [mag_case no_scale]
} -returnCodes error -match glob -result {*has no magscale line}

test mag-no-header {a file that is not a Magic cell fails} -body {
    ::hullpath::mag::bbox [mag_case no_header]
} -returnCodes error -match glob -result {*is not a Magic cell file}

test mag-no-paint {an empty cell fails} -body {
    ::hullpath::mag::bbox [mag_case no_paint]
} -returnCodes error -match glob -result {*holds no paint}

test mag-missing {a missing layout fails} -body {
    ::hullpath::mag::bbox [mag_case absent]
} -returnCodes error -match glob -result {hullpath: cannot read layout *absent.mag}

test mag-rects {one layer's rects in um, in file order} -body {
    list [lmap box [::hullpath::mag::rects [mag_case two_rects] nwell] {rounded $box}] \
        [::hullpath::mag::rects [mag_case two_rects] poly]
} -result {{{0.000 1.360 2.000 2.720}} {}}

test mag-rects-garbled {a garbled file fails for rects too} -body {
    ::hullpath::mag::rects [mag_case garbled_rect] metal1
} -returnCodes error -match glob -result {*'4O0' where an integer belongs}

# ---------------------------------------------------------------- labels

test mag-labels {rlabel and flabel boxes in um, each text in file order} -body {
    list [rounded [lindex [::hullpath::mag::labels [mag_case labels] A] 0]] \
        [rounded [lindex [::hullpath::mag::labels [mag_case labels] Y] 0]] \
        [lmap box [::hullpath::mag::labels [mag_case labels] VSS] {rounded $box}]
} -result {{0.710 1.200 0.910 1.490} {2.930 1.200 3.210 1.490} {{0.000 0.000 1.900 0.240} {1.900 0.000 3.780 0.240}}}

test mag-labels-absent {a text that no label carries fails} -body {
    ::hullpath::mag::labels [mag_case labels] B
} -returnCodes error -match glob -result {*labels.mag has no label B}

test mag-labels-garbled {a letter in a label coordinate fails} -body {
    ::hullpath::mag::labels [mag_case garbled_label] Y
} -returnCodes error -match glob -result {*line 10 has 'l82' where an integer belongs}

test mag-labels-short {a label line without its position fails} -body {
    ::hullpath::mag::labels [mag_case short_label] Y
} -returnCodes error -match glob -result {*line 10 is a label line of 7 words*}

# ---------------------------------------------------------------- instances

test mag-instances {each use gives its cell, its name and its placed box} -body {
    lmap instance [::hullpath::mag::instances [mag_case mirrored_use]] {
        lassign $instance cell name box
        list $cell $name [rounded $box]
    }
} -result {{leaf leaf_0 {2.000 0.000 4.000 2.720}} {leaf leaf_1 {0.000 0.000 2.000 2.720}}}

test mag-instances-short {a use line without its instance name fails} -body {
    ::hullpath::mag::instances [mag_case use_short]
} -returnCodes error -match glob -result {*line 7 is a use line without its cell and instance names}

test mag-flat {subcell paint is moved by each instance's transform} -body {
    set layers [::hullpath::mag::flat [mag_case flat_top]]
    list [lsort [dict keys $layers]] \
        [lmap box [dict get $layers nwell] {rounded $box}] \
        [lmap box [dict get $layers metal1] {rounded $box}] \
        [lmap box [dict get $layers metal2] {rounded $box}]
} -result {{metal1 metal2 nwell} {{2.000 1.360 4.000 2.720} {0.000 2.720 2.000 4.080}} {{3.500 0.000 4.000 0.240} {0.000 5.200 0.500 5.440}} {{0.050 0.100 0.150 0.200}}}

test mag-flat-missing {a subcell with no file beside the cell fails} -body {
    ::hullpath::mag::flat [mag_case flat_orphan]
} -returnCodes error -match glob -result {hullpath: cannot read layout *absent_leaf.mag}

test mag-flat-self {a cell that places itself fails} -body {
    ::hullpath::mag::flat [mag_case flat_self]
} -returnCodes error -match glob -result {*flat_self.mag places itself through flat_self}

test mag-flat-garbled {a garbled subcell fails} -body {
    ::hullpath::mag::flat [mag_case flat_garbled]
} -returnCodes error -match glob -result {*garbled_rect.mag line 6 has '4O0' where an integer belongs}

test mag-flat-mirrors {subcells are placed by their transforms, mirrors too} -body {
    set layers [::hullpath::mag::flat [mag_case placed]]
    list [lmap box [dict get $layers metal1] {rounded $box}] \
        [lmap box [dict get $layers ndiff] {rounded $box}]
} -result {{{0.000 0.000 6.000 0.240}} {{0.000 0.000 0.500 0.250} {3.500 0.000 4.000 0.250} {4.000 2.470 4.500 2.720}}}

test mag-flat-nested {a subcell's own subcells are placed through both transforms} -body {
    lmap box [::hullpath::mag::flat_rects [mag_case placed_twice] ndiff] {rounded $box}
} -result {{0.000 5.000 0.500 5.250} {3.500 5.000 4.000 5.250} {4.000 7.470 4.500 7.720}}

test mag-flat-leaf {a cell without subcells gives its own rects} -body {
    expr {[::hullpath::mag::flat_rects [mag_case two_rects] nwell]
        eq [::hullpath::mag::rects [mag_case two_rects] nwell]}
} -result 1

test mag-flat-absent-layer {a layer that no cell paints gives no rects} -body {
    ::hullpath::mag::flat_rects [mag_case placed] poly
} -result {}

test mag-flat-arrayed {an arrayed use fails, since only its first copy would be placed} -body {
    ::hullpath::mag::flat [mag_case arrayed_use]
} -returnCodes error -match glob -result {*arrayed_use.mag line 7 is an arrayed use*}

test mag-bbox-arrayed {the box of a cell with an arrayed use fails too} -body {
    ::hullpath::mag::bbox [mag_case arrayed_use]
} -returnCodes error -match glob -result {*line 7 is an arrayed use*}

test mag-flat-self-use {a cell that uses itself fails} -body {
    ::hullpath::mag::flat [mag_case self_use]
} -returnCodes error -match glob -result {*self_use.mag places itself through self_use}

# ---------------------------------------------------------------- pitch

set kit     [::hullpath::kit::load sky130]
set bitcell [file join $root build sky130 mag bitcell.mag]

test pitch-bitcell {the kit's pitch is the built bitcell's box} -body {
    ::hullpath::mag::check_pitch $kit $bitcell
} -result [list [dict get $kit bitcell_width_um] [dict get $kit bitcell_height_um]]

test pitch-double-height {a kit height twice the cell's fails} -body {
    set wrong $kit
    dict set wrong bitcell_height_um [expr {2 * [dict get $kit bitcell_height_um]}]
    ::hullpath::mag::check_pitch $wrong $bitcell
} -returnCodes error -match glob -result {*the kit says*}

test pitch-half-width {a kit width half the cell's fails} -body {
    set wrong $kit
    dict set wrong bitcell_width_um [expr {[dict get $kit bitcell_width_um] / 2.0}]
    ::hullpath::mag::check_pitch $wrong $bitcell
} -returnCodes error -match glob -result {*the kit says*}

test pitch-swapped {swapped width and height fail} -body {
    set wrong $kit
    dict set wrong bitcell_width_um  [dict get $kit bitcell_height_um]
    dict set wrong bitcell_height_um [dict get $kit bitcell_width_um]
    ::hullpath::mag::check_pitch $wrong $bitcell
} -returnCodes error -match glob -result {*the kit says*}

test pitch-one-step {a width one 5 nm step wider fails} -body {
    set wrong $kit
    dict set wrong bitcell_width_um [expr {[dict get $kit bitcell_width_um] + 0.005}]
    ::hullpath::mag::check_pitch $wrong $bitcell
} -returnCodes error -match glob -result {*the kit says*}

test pitch-case {a hand-written cell of known box passes its own pitch} -body {
    set case $kit
    dict set case bitcell_width_um  2.1
    dict set case bitcell_height_um 2.72
    ::hullpath::mag::check_pitch $case [mag_case two_rects]
} -result {2.1 2.72}
