# ============================================================================
# mag.test  layout boxes, subcells, damaged files and the bitcell pitch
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
} -returnCodes error -match glob -result {hullpath: *garbled_rect.mag line 6: '4O0' is not a plain decimal integer}

test mag-no-scale {a file without magscale fails} -body {
    ::hullpath::mag::bbox [mag_case no_scale]
} -returnCodes error -match glob -result {*has no magscale line}

test mag-no-header {a file that is not a Magic cell fails} -body {
    ::hullpath::mag::bbox [mag_case no_header]
} -returnCodes error -match glob -result {hullpath: *no_header.mag line 1: not a Magic cell file*}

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
} -returnCodes error -match glob -result {*garbled_rect.mag line 6: '4O0' is not a plain decimal integer}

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
} -returnCodes error -match glob -result {hullpath: *garbled_label.mag line 10: 'l82' is not a plain decimal integer}

test mag-labels-short {a label line without its position fails} -body {
    ::hullpath::mag::labels [mag_case short_label] Y
} -returnCodes error -match glob -result {hullpath: *short_label.mag line 10: a label line of 7 words*}

# ---------------------------------------------------------------- instances

test mag-instances {each use gives its cell, its name and its placed box} -body {
    lmap instance [::hullpath::mag::instances [mag_case mirrored_use]] {
        lassign $instance cell name box
        list $cell $name [rounded $box]
    }
} -result {{leaf leaf_0 {2.000 0.000 4.000 2.720}} {leaf leaf_1 {0.000 0.000 2.000 2.720}}}

test mag-instances-short {a use line without its instance name fails} -body {
    ::hullpath::mag::instances [mag_case use_short]
} -returnCodes error -match glob -result {hullpath: *use_short.mag line 7: a use line without its cell and instance names}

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
} -returnCodes error -match glob -result {hullpath: *garbled_rect.mag line 6: '4O0' is not a plain decimal integer}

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
} -returnCodes error -match glob -result {hullpath: *arrayed_use.mag line 6: an arrayed use*}

test mag-bbox-arrayed {the box of a cell with an arrayed use fails too} -body {
    ::hullpath::mag::bbox [mag_case arrayed_use]
} -returnCodes error -match glob -result {hullpath: *arrayed_use.mag line 6: an arrayed use*}

test mag-flat-self-use {a cell that uses itself fails} -body {
    ::hullpath::mag::flat [mag_case self_use]
} -returnCodes error -match glob -result {*self_use.mag places itself through self_use}

# ---------------------------------------------------------------- end

test mag-end-missing {a file cut before its << end >> line fails} -body {
    ::hullpath::mag::bbox [mag_case cut_half]
} -returnCodes error -result "hullpath: [mag_case cut_half] line 6: the file ends without its << end >> line"

test mag-end-whole {the same file with its << end >> line gives its box} -body {
    rounded [::hullpath::mag::bbox [mag_case two_rects]]
} -result {-0.100 0.000 2.000 2.720}

test mag-end-after {lines after << end >> are not read, as in Magic} -body {
    set cell [::hullpath::mag::parse [mag_case after_end]]
    list [rounded [::hullpath::mag::bbox [mag_case after_end]]] \
        [lsort [dict keys [dict get $cell layers]]] [dict get $cell instances]
} -result {{-0.100 0.000 2.000 2.720} {metal1 nwell} {}}

test mag-end-use-open {a use still open at the end of the file fails} -body {
    ::hullpath::mag::bbox [mag_case use_at_eof]
} -returnCodes error -result "hullpath: [mag_case use_at_eof] line 7: the use ends with the file, before its box"

# ---------------------------------------------------------------- magscale

test mag-magscale-twice {a second magscale line fails} -body {
    ::hullpath::mag::bbox [mag_case magscale_twice]
} -returnCodes error -result "hullpath: [mag_case magscale_twice] line 4: a second magscale line, after the one of line 3"

test mag-magscale-late {a magscale line after the header fails} -body {
    ::hullpath::mag::bbox [mag_case magscale_late]
} -returnCodes error -result "hullpath: [mag_case magscale_late] line 4: the header ends and has no magscale line"

test mag-magscale-after-paint {a second magscale line among the rects fails too} -body {
    set path [makeFile "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 400 48\nmagscale 1 1\n<< end >>" mag_magscale_after_paint.mag]
    ::hullpath::mag::bbox $path
} -cleanup {
    removeFile mag_magscale_after_paint.mag
} -returnCodes error -match glob -result {hullpath: *mag_magscale_after_paint.mag line 6: a second magscale line, after the one of line 3}

test mag-magscale-zero {a magscale of zero fails} -body {
    ::hullpath::mag::bbox [mag_case magscale_zero]
} -returnCodes error -result "hullpath: [mag_case magscale_zero] line 3: a scale that is not positive"

test mag-magscale-zero-divisor {a magscale with a divisor of zero fails} -body {
    set path [makeFile "magic\nmagscale 1 0\n<< metal1 >>\nrect 0 0 400 48\n<< end >>" mag_magscale_divisor.mag]
    ::hullpath::mag::bbox $path
} -cleanup {
    removeFile mag_magscale_divisor.mag
} -returnCodes error -match glob -result {hullpath: *mag_magscale_divisor.mag line 2: a scale that is not positive}

test mag-magscale-three {a magscale of three numbers fails} -body {
    set path [makeFile "magic\nmagscale 1 2 3\n<< metal1 >>\nrect 0 0 400 48\n<< end >>" mag_magscale_three.mag]
    ::hullpath::mag::bbox $path
} -cleanup {
    removeFile mag_magscale_three.mag
} -returnCodes error -match glob -result {hullpath: *mag_magscale_three.mag line 2: magscale has 3 numbers, 2 needed}

test mag-magscale-one {a magscale of 1 1 reads in steps of 10 nm} -body {
    rounded [::hullpath::mag::bbox [mag_case magscale_one]]
} -result {-0.200 0.000 3.800 0.480}

# ---------------------------------------------------------------- uses

test mag-use-then-use {a use followed by another use before its box fails} -body {
    ::hullpath::mag::instances [mag_case use_then_use]
} -returnCodes error -result "hullpath: [mag_case use_then_use] line 8: the use of line 5 ends before its box"

test mag-use-then-section {a use followed by a section before its box fails} -body {
    ::hullpath::mag::instances [mag_case use_then_section]
} -returnCodes error -result "hullpath: [mag_case use_then_section] line 8: the use of line 5 ends before its box"

test mag-use-then-end {a use followed by << end >> before its box fails} -body {
    ::hullpath::mag::instances [mag_case use_then_end]
} -returnCodes error -result "hullpath: [mag_case use_then_end] line 8: the use of line 5 ends before its box"

test mag-use-whole {uses with their timestamp, transform and box are all placed} -body {
    lmap instance [::hullpath::mag::instances [mag_case placed]] {lindex $instance 1}
} -result {leaf_0 leaf_1 leaf_2}

test mag-use-no-timestamp {a use without its timestamp line is placed} -body {
    set path [makeFile "magic\nmagscale 1 2\nuse placed_leaf leaf_0\ntransform 1 0 0 0 1 0\nbox 0 0 400 544\n<< end >>" mag_use_no_timestamp.mag]
    lmap instance [::hullpath::mag::instances $path] {
        lassign $instance cell name box
        list $cell $name [rounded $box]
    }
} -cleanup {
    removeFile mag_use_no_timestamp.mag
} -result {{placed_leaf leaf_0 {0.000 0.000 2.000 2.720}}}

test mag-use-transform-twice {a use with two transform lines fails} -body {
    set path [makeFile "magic\nmagscale 1 2\nuse placed_leaf leaf_0\ntransform 1 0 0 0 1 0\ntransform -1 0 800 0 1 0\nbox 0 0 400 544\n<< end >>" mag_use_transform_twice.mag]
    ::hullpath::mag::instances $path
} -cleanup {
    removeFile mag_use_transform_twice.mag
} -returnCodes error -match glob -result {hullpath: *mag_use_transform_twice.mag line 5: transform out of the order use, array, timestamp, transform, box}

test mag-use-no-transform {a use whose box comes before any transform fails} -body {
    set path [makeFile "magic\nmagscale 1 2\nuse placed_leaf leaf_0\ntimestamp 1700000000\nbox 0 0 400 544\n<< end >>" mag_use_no_transform.mag]
    ::hullpath::mag::instances $path
} -cleanup {
    removeFile mag_use_no_transform.mag
} -returnCodes error -match glob -result {hullpath: *mag_use_no_transform.mag line 5: box before the transform of the use of line 3}

test mag-use-array-late {an array line after the use's timestamp fails} -body {
    set path [makeFile "magic\nmagscale 1 2\nuse placed_leaf leaf_0\ntimestamp 1700000000\narray 0 3 400 0 0 544\ntransform 1 0 0 0 1 0\nbox 0 0 400 544\n<< end >>" mag_use_array_late.mag]
    ::hullpath::mag::instances $path
} -cleanup {
    removeFile mag_use_array_late.mag
} -returnCodes error -match glob -result {hullpath: *mag_use_array_late.mag line 5: array out of the order use, array, timestamp, transform, box}

test mag-use-path {a use line that names the cell's path is placed} -body {
    set path [makeFile "magic\nmagscale 1 2\nuse placed_leaf leaf_0 cells\ntimestamp 1700000000\ntransform 1 0 0 0 1 0\nbox 0 0 400 544\n<< end >>" mag_use_path.mag]
    lmap instance [::hullpath::mag::instances $path] {lrange $instance 0 1}
} -cleanup {
    removeFile mag_use_path.mag
} -result {{placed_leaf leaf_0}}

test mag-use-long {a use line of five words fails} -body {
    set path [makeFile "magic\nmagscale 1 2\nuse placed_leaf leaf_0 cells more\ntimestamp 1700000000\ntransform 1 0 0 0 1 0\nbox 0 0 400 544\n<< end >>" mag_use_long.mag]
    ::hullpath::mag::instances $path
} -cleanup {
    removeFile mag_use_long.mag
} -returnCodes error -match glob -result {hullpath: *mag_use_long.mag line 3: a use line of 5 words, which this reader does not know}

test mag-rect-after-use {a rect after a use without its own layer header fails} -body {
    ::hullpath::mag::rects [mag_case rect_after_use] metal1
} -returnCodes error -result "hullpath: [mag_case rect_after_use] line 11: rect outside a paint layer"

test mag-rect-after-header {a rect after a use under its own layer header is read} -body {
    lmap box [::hullpath::mag::rects [mag_case placed] metal1] {rounded $box}
} -result {{0.000 0.000 6.000 0.240}}

# ---------------------------------------------------------------- transforms

test mag-transform-rotated {a use turned by 90 degrees is placed} -body {
    list [lmap instance [::hullpath::mag::instances [mag_case rotated_use]] {rounded [lindex $instance 2]}] \
        [lmap box [::hullpath::mag::flat_rects [mag_case rotated_use] ndiff] {rounded $box}]
} -result {{{0.000 0.000 2.720 2.000}} {{0.000 1.500 0.250 2.000}}}

# Each transform is one step from a legal one, by a scaled axis, a shear,
# a turn mixed with a mirror, or a number too few or too many.
foreach {name transform message} {
    scaled  {2 0 0 0 1 0}     {a transform that is not a Magic orientation}
    sheared {1 1 0 0 1 0}     {a transform that is not a Magic orientation}
    mixed   {1 1 0 1 0 0}     {a transform that is not a Magic orientation}
    five    {1 0 0 0 1}       {transform has 5 numbers, 6 needed}
    seven   {1 0 0 0 1 0 0}   {transform has 7 numbers, 6 needed}
} {
    test mag-transform-$name "a transform of $transform fails" -body {
        set path [makeFile "magic\nmagscale 1 2\nuse placed_leaf leaf_0\ntransform $transform\nbox 0 0 400 544\n<< end >>" mag_transform.mag]
        ::hullpath::mag::instances $path
    } -cleanup {
        removeFile mag_transform.mag
    } -returnCodes error -match glob -result "hullpath: *mag_transform.mag line 4: $message"
}

# ---------------------------------------------------------------- numbers

# number forms that Magic never writes
foreach {name value} {
    octal         010
    hex           0x10
    exponent      1e3
    plus          +5
    fraction      1.5
    negative-zero -0
    letter        1O
} {
    test mag-number-$name "a coordinate of $value fails" -body {
        set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect $value 0 400 48\n<< end >>" mag_number.mag]
        ::hullpath::mag::rects $path metal1
    } -cleanup {
        removeFile mag_number.mag
    } -returnCodes error -match glob -result "hullpath: *mag_number.mag line 4: '$value' is not a plain decimal integer"
}

test mag-number-plain {coordinates of 10, -5 and 0 are read as decimal} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect 10 -5 400 0\n<< end >>" mag_number_plain.mag]
    lmap box [::hullpath::mag::rects $path metal1] {rounded $box}
} -cleanup {
    removeFile mag_number_plain.mag
} -result {{0.050 -0.025 2.000 0.000}}

test mag-number-empty {a rect with a number missing fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect 0 400 48\n<< end >>" mag_number_empty.mag]
    ::hullpath::mag::rects $path metal1
} -cleanup {
    removeFile mag_number_empty.mag
} -returnCodes error -match glob -result {hullpath: *mag_number_empty.mag line 4: rect has 3 numbers, 4 needed}

test mag-number-extra {a rect with a fifth number fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect 0 0 400 48 7\n<< end >>" mag_number_extra.mag]
    ::hullpath::mag::rects $path metal1
} -cleanup {
    removeFile mag_number_extra.mag
} -returnCodes error -match glob -result {hullpath: *mag_number_extra.mag line 4: rect has 5 numbers, 4 needed}

# a leading zero in each other number field
foreach {name line message} {
    magscale   {magscale 1 02}                      {'02' is not a plain decimal integer}
    timestamp  {timestamp 0170}                     {'0170' is not a plain decimal integer}
    transform  {transform 1 0 010 0 1 0}            {'010' is not a plain decimal integer}
    box        {box 0 0 0400 544}                   {'0400' is not a plain decimal integer}
    rlabel     {rlabel metal1 0 0 0370 48 0 VSS}    {'0370' is not a plain decimal integer}
    position   {rlabel metal1 0 0 380 48 00 VSS}    {'00' is not a plain decimal integer}
    flabel     {flabel metal1 s 0 0 380 48 0 FreeSans 080 0 0 0 VSS} {'080' is not a plain decimal integer}
    port       {port 01 nsew ground bidirectional}  {'01' is not a plain decimal integer}
} {
    set lines [list magic "magscale 1 2" "use placed_leaf leaf_0" "timestamp 1700000000" \
        "transform 1 0 0 0 1 0" "box 0 0 400 544" "<< labels >>" \
        "rlabel metal1 0 0 380 48 0 VSS" "port 1 nsew ground bidirectional" "<< end >>"]
    set index [dict get {magscale 1 timestamp 3 transform 4 box 5 rlabel 7 position 7 flabel 7 port 8} $name]
    set lines [lreplace $lines $index $index $line]
    test mag-number-in-$name "a $name line with a leading zero fails" -body {
        set path [makeFile [join $lines \n] mag_number_field.mag]
        ::hullpath::mag::parse $path
    } -cleanup {
        removeFile mag_number_field.mag
    } -returnCodes error -match glob -result "hullpath: *mag_number_field.mag line [expr {$index + 1}]: $message"
}

test mag-number-fields {the same cell without leading zeros is read} -body {
    set path [makeFile [join [list magic "magscale 1 2" "use placed_leaf leaf_0" "timestamp 1700000000" \
        "transform 1 0 0 0 1 0" "box 0 0 400 544" "<< labels >>" \
        "rlabel metal1 0 0 380 48 0 VSS" "port 1 nsew ground bidirectional" \
        "flabel metal1 s 0 0 380 48 0 FreeSans 80 0 0 0 VDD" "<< end >>"] \n] mag_number_fields.mag]
    set cell [::hullpath::mag::parse $path]
    list [llength [dict get $cell instances]] [lsort [dict keys [dict get $cell labels]]]
} -cleanup {
    removeFile mag_number_fields.mag
} -result {1 {VDD VSS}}

# ---------------------------------------------------------------- lines

test mag-rect-inverted {a rect whose corners are swapped fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect 400 0 0 48\n<< end >>" mag_rect_inverted.mag]
    ::hullpath::mag::rects $path metal1
} -cleanup {
    removeFile mag_rect_inverted.mag
} -returnCodes error -match glob -result {hullpath: *mag_rect_inverted.mag line 4: rect of no area*}

test mag-rect-flat {a rect of no height fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect 0 48 400 48\n<< end >>" mag_rect_flat.mag]
    ::hullpath::mag::rects $path metal1
} -cleanup {
    removeFile mag_rect_flat.mag
} -returnCodes error -match glob -result {hullpath: *mag_rect_flat.mag line 4: rect of no area*}

test mag-rect-one-step {a rect one step wide and high is read} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect 0 47 1 48\n<< end >>" mag_rect_step.mag]
    lmap box [::hullpath::mag::rects $path metal1] {rounded $box}
} -cleanup {
    removeFile mag_rect_step.mag
} -result {{0.000 0.235 0.005 0.240}}

test mag-triangle {a triangle, which Magic writes as tri, fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< metal1 >>\nrect 0 0 400 48\ntri 0 48 48 96 ne\n<< end >>" mag_triangle.mag]
    ::hullpath::mag::rects $path metal1
} -cleanup {
    removeFile mag_triangle.mag
} -returnCodes error -match glob -result {hullpath: *mag_triangle.mag line 5: a triangle, which this reader does not place}

test mag-header-garbled {a garbled layer header fails} -body {
    ::hullpath::mag::rects [mag_case header_garbled] nwell
} -returnCodes error -result "hullpath: [mag_case header_garbled] line 7: '<<metal1>>' is not a section header << name >>"

test mag-header-half {a layer header missing its closing marks fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< nwell >>\nrect 0 272 400 544\n<< metal1\nrect 0 0 400 48\n<< end >>" mag_header_half.mag]
    ::hullpath::mag::rects $path nwell
} -cleanup {
    removeFile mag_header_half.mag
} -returnCodes error -match glob -result {hullpath: *mag_header_half.mag line 5: '<< metal1' is not a section header << name >>}

test mag-unknown-line {a line of an unknown kind among the rects fails} -body {
    ::hullpath::mag::rects [mag_case unknown_line] metal1
} -returnCodes error -result "hullpath: [mag_case unknown_line] line 8: 'rec', a line this reader does not know"

# Each line below stands where Magic never writes it.
foreach {name body line message} {
    timestamp-paint  "<< metal1 >>\nrect 0 0 400 48\ntimestamp 1700000000"  5  {timestamp outside the header and a use}
    tech-paint       "<< metal1 >>\nrect 0 0 400 48\ntech sky130A"          5  {tech after the header}
    port-paint       "<< metal1 >>\nrect 0 0 400 48\nport 1 nsew"           5  {port outside the labels section}
    string-labels    "<< labels >>\nstring FIXED_BBOX 0 0 400 48"            4  {string outside the properties section}
    flabel-paint     "<< metal1 >>\nflabel metal1 0 0 400 48 0 FreeSans 80 0 0 0 A"  4  {flabel outside the labels section}
    array-alone      "<< metal1 >>\nrect 0 0 400 48\narray 0 3 400 0 0 544"  5  {array outside a use}
    transform-alone  "<< metal1 >>\nrect 0 0 400 48\ntransform 1 0 0 0 1 0"  5  {transform outside a use}
    box-alone        "<< metal1 >>\nrect 0 0 400 48\nbox 0 0 400 544"        5  {box outside a use}
} {
    test mag-place-$name "a $name line fails" -body {
        set path [makeFile "magic\nmagscale 1 2\n$body\n<< end >>" mag_place.mag]
        ::hullpath::mag::parse $path
    } -cleanup {
        removeFile mag_place.mag
    } -returnCodes error -match glob -result "hullpath: *mag_place.mag line $line: $message"
}

test mag-use-before-scale {a use before any magscale line fails} -body {
    set path [makeFile "magic\nuse placed_leaf leaf_0\ntransform 1 0 0 0 1 0\nbox 0 0 400 544\nmagscale 1 2\n<< end >>" mag_use_scale.mag]
    ::hullpath::mag::parse $path
} -cleanup {
    removeFile mag_use_scale.mag
} -returnCodes error -match glob -result {hullpath: *mag_use_scale.mag line 2: the header ends and has no magscale line}

test mag-properties {Magic's properties section is passed over} -body {
    set cell [::hullpath::mag::parse [mag_case properties]]
    list [rounded [::hullpath::mag::bbox [mag_case properties]]] \
        [rounded [lindex [dict get $cell labels VSS] 0]]
} -result {{-0.100 0.000 2.000 2.720} {0.000 0.000 1.900 0.240}}

test mag-label-outside {a label among the rects fails} -body {
    ::hullpath::mag::labels [mag_case label_outside] VSS
} -returnCodes error -result "hullpath: [mag_case label_outside] line 7: rlabel outside the labels section"

test mag-flabel-short {an flabel line without its offsets fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< labels >>\nflabel metal1 s 0 0 380 48 0 FreeSans 80 0 VSS\n<< end >>" mag_flabel_short.mag]
    ::hullpath::mag::labels $path VSS
} -cleanup {
    removeFile mag_flabel_short.mag
} -returnCodes error -match glob -result {hullpath: *mag_flabel_short.mag line 4: a label line of 12 words, which this reader does not know}

test mag-label-inverted {a label whose corners are swapped fails} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< labels >>\nrlabel metal1 380 0 0 48 0 VSS\n<< end >>" mag_label_inverted.mag]
    ::hullpath::mag::labels $path VSS
} -cleanup {
    removeFile mag_label_inverted.mag
} -returnCodes error -match glob -result {hullpath: *mag_label_inverted.mag line 4: label whose corners*}

test mag-label-point {a label of no area, as Magic often writes, is read} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< labels >>\nrlabel metal1 38 24 38 24 0 VSS\n<< end >>" mag_label_point.mag]
    rounded [lindex [::hullpath::mag::labels $path VSS] 0]
} -cleanup {
    removeFile mag_label_point.mag
} -result {0.190 0.120 0.190 0.120}

test mag-header-empty {an empty file fails} -body {
    set path [makeFile "" mag_empty.mag]
    ::hullpath::mag::parse $path
} -cleanup {
    removeFile mag_empty.mag
} -returnCodes error -match glob -result {hullpath: *mag_empty.mag line 1: not a Magic cell file*}

test mag-header-only {a file of its header alone fails} -body {
    set path [makeFile "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1700000000" mag_header_only.mag]
    ::hullpath::mag::parse $path
} -cleanup {
    removeFile mag_header_only.mag
} -returnCodes error -match glob -result {hullpath: *mag_header_only.mag line 4: the file ends without its << end >> line}

# ---------------------------------------------------------------- built cells

test mag-built {every cell that Magic wrote for sky130 is read with its subcells} -body {
    set paths [glob -nocomplain -directory [file join $root build sky130 mag] *.mag]
    if {![llength $paths]} {
        error "no built cells in [file join $root build sky130 mag]"
    }
    set refused {}
    foreach path [lsort $paths] {
        if {[catch {::hullpath::mag::flat $path} message]} {
            lappend refused $message
        }
    }
    return $refused
} -result {}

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
