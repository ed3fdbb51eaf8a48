# ============================================================================
# blocks.test  driver column, word lines and array size
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::kit
package require hullpath::mag
package require hullpath::blocks
package require hullpath::design
package require hullpath::logic

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases blocks]
set built   [file join $root build sky130 mag]
set kit     [::hullpath::kit::load sky130]
set picked  wldrv_[::hullpath::logic::chain_name \
    [dict get [::hullpath::design::load [file join $root designs rowdec6_sky130.tcl]] k]]

set scratch [file join [temporaryDirectory] blocks]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name.mag
}

# The kit with other array dimensions, for the small hand-written cases.
proc small_kit {rows {cells 2}} {
    dict replace $::kit array_rows $rows array_cells_per_line $cells
}

proc write_cell {path body} {
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1700000000\n$body<< end >>"
    close $channel
    return $path
}

# One use of a cell one bitcell high, its bottom at y, mirrored in y or not.
proc use_lines {cell name x y mirrored width} {
    set sign   [expr {$mirrored ? -1 : 1}]
    set offset [expr {$mirrored ? $y + 544 : $y}]
    return "use $cell  $name\ntimestamp 1700000000\ntransform 1 0 $x 0 $sign $offset\nbox 0 0 $width 544\n"
}

# A driver column of count drivers at the bitcell pitch, drawn right.
proc column_of {count} {
    set body "<< metal3 >>\nrect 0 0 60 1632\n"
    for {set row 0} {$row < $count} {incr row} {
        append body [use_lines $::picked driver$row 100 [expr {$row * 544}] [expr {$row % 2}] 400]
    }
    write_cell [file join $::scratch column$count.mag] $body
}

# An array of rows rows, each a row cell of bits bitcells.
proc array_of {rows bits} {
    set body ""
    for {set bit 0} {$bit < $bits} {incr bit} {
        append body [use_lines bitcell cell$bit [expr {$bit * 626}] 0 0 626]
    }
    write_cell [file join $::scratch row32.mag] $body

    set body "<< metal2 >>\nrect 0 0 52 1088\n"
    for {set row 0} {$row < $rows} {incr row} {
        append body [use_lines row32 row$row 100 [expr {$row * 544}] [expr {$row % 2}] [expr {$bits * 626}]]
    }
    write_cell [file join $::scratch array.mag] $body
}

# ---------------------------------------------------------------- driver column

test blocks-column {three drivers stacked edge to edge, the odd one mirrored} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column] wldrv_k1p5
} -result {count 3 left 0.500 bottom 0.000 top 8.160}

test blocks-column-reversed {the column is read from the lowest driver in either file order} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_reversed] wldrv_k1p5
} -result {count 3 left 0.500 bottom 0.000 top 8.160}

test blocks-column-rows {a column of array_rows drivers passes} -body {
    ::hullpath::blocks::check_column $kit [column_of 64] $picked
} -result {count 64 left 0.500 bottom 0.000 top 174.080}

test blocks-column-short {a column of 63 drivers fails} -body {
    ::hullpath::blocks::check_column $kit [column_of 63] $picked
} -returnCodes error -match glob \
    -result "hullpath: *column63.mag holds 63 instances of $picked, the kit's array_rows is 64"

test blocks-column-long {a column of 65 drivers fails} -body {
    ::hullpath::blocks::check_column $kit [column_of 65] $picked
} -returnCodes error -match glob \
    -result "hullpath: *column65.mag holds 65 instances of $picked, the kit's array_rows is 64"

test blocks-column-gap {a 5 nm gap under driver2 fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_gap] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_gap.mag: driver2 leaves a 0.005 um gap to the driver below}

test blocks-column-gap-reversed {the gap is found under driver2 in either file order} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_gap_reversed] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_gap_reversed.mag: driver2 leaves a 0.005 um gap to the driver below}

test blocks-column-overlap {driver2 5 nm into driver1 fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_overlap] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_overlap.mag: driver2 overlaps the driver below by 0.005 um}

test blocks-column-unmirrored {driver1 not mirrored fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_unmirrored] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_unmirrored.mag: driver1 in row 1 from the bottom is plain, not mirrored}

test blocks-column-mirrored-even {driver2 mirrored fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_mirrored_even] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_mirrored_even.mag: driver2 in row 2 from the bottom is mirrored, not plain}

test blocks-column-shifted {driver2 5 nm right of the lowest driver fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_shifted] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_shifted.mag: driver2 stands at x = 0.505 um, the lowest driver at 0.500 um}

test blocks-column-shifted-reversed {the shifted driver is named in either file order} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_shifted_reversed] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_shifted_reversed.mag: driver2 stands at x = 0.505 um, the lowest driver at 0.500 um}

test blocks-column-tall {a driver 5 nm taller than a bitcell fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_tall] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_tall.mag: driver1 is 2.725 um tall, one bitcell is 2.720 um}

test blocks-column-missing {a missing file fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case absent] wldrv_k1p5
} -returnCodes error -match glob -result {hullpath: cannot read layout *absent.mag}

test blocks-column-garbled {a garbled transform fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_garbled] wldrv_k1p5
} -returnCodes error -match glob \
    -result {hullpath: *column_garbled.mag line 13: '1O0' is not a plain decimal integer}

test blocks-column-no-drivers {a decoder without driver instances fails} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column_no_drivers] wldrv_k1p5
} -returnCodes error -match glob -result {hullpath: *column_no_drivers.mag holds no instance of wldrv_k1p5}

test blocks-column-other-driver {drivers of another cell do not count} -body {
    ::hullpath::blocks::check_column [small_kit 3] [case column] wldrv_k2
} -returnCodes error -match glob -result {hullpath: *column.mag holds no instance of wldrv_k2}

# ---------------------------------------------------------------- word lines

test blocks-wordlines {both pins lie on their rows' word lines and meet the rows} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array]
} -result {rows 2 edges 2.000}

test blocks-wordlines-reversed {the rows are found by name in either file order} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_reversed]
} -result {rows 2 edges 2.000}

test blocks-wordlines-pin-off {a top pin 5 nm above its row's WL fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_pin_off]
} -returnCodes error -match glob \
    -result {hullpath: *array_pin_off.mag: wl1 of *array_pin_off.mag covers y = 4.240 to 4.470 um, the WL of row1 y = 4.235 to 4.465 um}

test blocks-wordlines-decoder-off {a decoder pin 5 nm above its row's WL fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_decoder_off]
} -returnCodes error -match glob \
    -result {hullpath: *array_decoder_off.mag: wl1 of decoder (*rowdec2_off.mag) covers y = 4.240 to 4.470 um, the WL of row1 y = 4.235 to 4.465 um}

test blocks-wordlines-row-plain {an odd row not mirrored misses its pin} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_row_plain]
} -returnCodes error -match glob \
    -result {hullpath: *array_row_plain.mag: wl1 of *array_row_plain.mag covers y = 4.235 to 4.465 um, the WL of row1 y = 3.695 to 3.925 um}

test blocks-wordlines-row-clear {a row 5 nm clear of the column edge fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_row_clear]
} -returnCodes error -match glob \
    -result {hullpath: *array_row_clear.mag: row1 starts at x = 2.005 um, the decoder's wl1 box ends at x = 2.000 um}

test blocks-wordlines-row-over {a row 5 nm over the column edge fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_row_over]
} -returnCodes error -match glob \
    -result {hullpath: *array_row_over.mag: row1 starts at x = 1.995 um, the decoder's wl1 box ends at x = 2.000 um}

test blocks-wordlines-extra-row {a row past the array's last fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 3] [case array]
} -returnCodes error -match glob -result {hullpath: *array.mag has no instance row2}

test blocks-wordlines-no-decoder {an array without the decoder instance fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_no_decoder]
} -returnCodes error -match glob -result {hullpath: *array_no_decoder.mag has no instance decoder}

test blocks-wordlines-missing-row {a row cell missing from the folder fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_missing_row]
} -returnCodes error -match glob -result {hullpath: cannot read layout *row_absent.mag}

test blocks-wordlines-missing {a missing file fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case absent]
} -returnCodes error -match glob -result {hullpath: cannot read layout *absent.mag}

test blocks-wordlines-garbled {a garbled box fails} -body {
    ::hullpath::blocks::check_wordlines [small_kit 2] [case array_garbled]
} -returnCodes error -match glob \
    -result {hullpath: *array_garbled.mag line 14: '5A4' is not a plain decimal integer}

# ---------------------------------------------------------------- array size

test blocks-array {an array of array_rows rows of array_cells_per_line bitcells passes} -body {
    ::hullpath::blocks::check_array $kit [array_of 64 32] row32 bitcell
} -result {rows 64 cells 32}

test blocks-array-short {an array of 63 rows fails} -body {
    ::hullpath::blocks::check_array $kit [array_of 63 32] row32 bitcell
} -returnCodes error -match glob \
    -result {hullpath: *array.mag holds 63 instances of row32, the kit's array_rows is 64}

test blocks-array-long {an array of 65 rows fails} -body {
    ::hullpath::blocks::check_array $kit [array_of 65 32] row32 bitcell
} -returnCodes error -match glob \
    -result {hullpath: *array.mag holds 65 instances of row32, the kit's array_rows is 64}

test blocks-array-narrow {a row32 of 31 bitcells fails} -body {
    ::hullpath::blocks::check_array $kit [array_of 64 31] row32 bitcell
} -returnCodes error -match glob \
    -result {hullpath: *row32.mag holds 31 instances of bitcell, the kit's array_cells_per_line is 32}

test blocks-array-wide {a row32 of 33 bitcells fails} -body {
    ::hullpath::blocks::check_array $kit [array_of 64 33] row32 bitcell
} -returnCodes error -match glob \
    -result {hullpath: *row32.mag holds 33 instances of bitcell, the kit's array_cells_per_line is 32}

test blocks-array-small {the hand-written array passes with its own dimensions} -body {
    ::hullpath::blocks::check_array [small_kit 2 2] [case array] row2 bit
} -result {rows 2 cells 2}

test blocks-array-missing-row {a row cell missing from the folder fails} -body {
    ::hullpath::blocks::check_array [small_kit 2 2] [case array_missing_row] row_absent bit
} -returnCodes error -match glob -result {hullpath: cannot read layout *row_absent.mag}

test blocks-array-missing {a missing file fails} -body {
    ::hullpath::blocks::check_array [small_kit 2 2] [case absent] row2 bit
} -returnCodes error -match glob -result {hullpath: cannot read layout *absent.mag}

test blocks-array-garbled {a garbled box fails} -body {
    ::hullpath::blocks::check_array [small_kit 2 2] [case array_garbled] row2 bit
} -returnCodes error -match glob \
    -result {hullpath: *array_garbled.mag line 14: '5A4' is not a plain decimal integer}

# ---------------------------------------------------------------- built blocks

set rowdec6       [file join $built rowdec6.mag]
set rowdec6_array [file join $built rowdec6_array.mag]

test blocks-rowdec6-column {rowdec6's drivers stack array_rows bitcell heights from y = 0} -body {
    set found [::hullpath::blocks::check_column $kit $rowdec6 $picked]
    dict remove $found left
} -result [list count [dict get $kit array_rows] bottom 0.000 \
    top [format %.3f [expr {[dict get $kit array_rows] * [dict get $kit bitcell_height_um]}]]]

test blocks-rowdec6-array-wordlines {every word-line pin of rowdec6_array lies on its row's WL} -body {
    set found [::hullpath::blocks::check_wordlines $kit $rowdec6_array]
    list [dict get $found rows] [llength [dict get $found edges]]
} -result [list [dict get $kit array_rows] 1]

test blocks-rowdec6-array-size {rowdec6_array holds the kit's rows of row32 and bitcells} -body {
    ::hullpath::blocks::check_array $kit $rowdec6_array row32 bitcell
} -result [list rows [dict get $kit array_rows] cells [dict get $kit array_cells_per_line]]

file delete -force $scratch
