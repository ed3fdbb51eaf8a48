# ============================================================================
# plot.test  hull plot written with gnuplot
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
package require hullpath::plot

set root        [file dirname [file dirname [file normalize [info script]]]]
set plot_fake   [file join $root tests cases plot bin]
set plot_folder [file join [temporaryDirectory] plot]
file delete -force $plot_folder
file mkdir $plot_folder

proc plot_row {r c n k x y} {
    dict create r $r c $c n $n k $k energy_pj_tt $x delay_ns_ss $y
}

set plot_rows [list \
    [plot_row 6 3 0   0   0.90 1.20] \
    [plot_row 6 3 1   1   0.70 1.50] \
    [plot_row 7 2 1.5 2   1.10 0.80] \
    [plot_row 9 0 1   1   1.00 1.60]]
set plot_hull [::hullpath::hull::front $plot_rows energy_pj_tt delay_ns_ss]

proc plot_head {path} {
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    return $head
}

# Code and message of a plot with PATH set to SEARCH. PATH is restored
# before the result is checked, so a failed case leaves the next intact.
proc plot_with_path {search fake} {
    set saved $::env(PATH)
    set ::env(PATH) $search
    set ::env(HULLPATH_FAKE_GNUPLOT) $fake
    set code [catch {::hullpath::plot::hull $::plot_folder $::plot_rows energy_pj_tt \
        delay_ns_ss $::plot_hull "fake $fake"} message]
    set ::env(PATH) $saved
    unset ::env(HULLPATH_FAKE_GNUPLOT)
    list $code $message
}

# The stand-in runs sed, so the real PATH stays behind it.
proc plot_fake {fake} {
    plot_with_path $::plot_fake:$::env(PATH) $fake
}

# ---------------------------------------------------------------- good plot

test plot-written {a small plot is a PNG, with its data and script beside it} -body {
    set png [::hullpath::plot::hull $plot_folder $plot_rows energy_pj_tt delay_ns_ss \
        $plot_hull "sky130, four candidates"]
    list [file tail $png] [expr {[plot_head $png] eq "\x89PNG\r\n\x1a\n"}] \
        [file exists [file join $plot_folder hull.dat]] \
        [file exists [file join $plot_folder hull.gp]] \
        [llength [glob -nocomplain -directory $plot_folder *.partial]]
} -result {hull.png 1 1 1 0}

test plot-data {the hull runs in order of x, ahead of the rows off it} -body {
    set channel [open [file join $plot_folder hull.dat] r]
    set text [read $channel]
    close $channel
    lmap block [split [string map [list \n\n\n \x00] [string trim $text]] \x00] {
        lmap line [split $block \n] {
            if {[string match #* $line]} continue
            lindex $line 2
        }
    }
} -result {{(6,3,1,1) (6,3,0,0) (7,2,1.5,2)} (9,0,1,1)}

test plot-all-on-hull {a plot whose rows are all on the hull is written} -body {
    set folder [makeDirectory plot_all_on_hull]
    set rows [lrange $plot_rows 0 1]
    set png [::hullpath::plot::hull $folder $rows energy_pj_tt delay_ns_ss $rows "two candidates"]
    expr {[plot_head $png] eq "\x89PNG\r\n\x1a\n"}
} -result 1

# ---------------------------------------------------------------- failures

test plot-no-gnuplot {with no gnuplot on PATH the plot fails naming it} -body {
    set before $::env(PATH)
    set result [plot_with_path [makeDirectory plot_empty_bin] ""]
    list {*}$result [expr {$::env(PATH) eq $before}]
} -result {1 {hullpath: gnuplot is not on PATH} 1}

test plot-exit {a gnuplot that exits non-zero fails the plot} -body {
    plot_fake exit
} -match glob -result {1 {hullpath: gnuplot *hull.gp exits with status 1: *undefined variable: fake}}

test plot-silent {a gnuplot that writes no picture fails the plot} -body {
    plot_fake silent
} -match glob -result {1 {hullpath: gnuplot *hull.gp wrote no *hull.png.partial}}

test plot-not-png {a picture without the PNG signature fails and is removed} -body {
    set result [plot_fake text]
    list {*}$result [llength [glob -nocomplain -directory $plot_folder *.partial]]
} -match glob -result {1 {hullpath: gnuplot *hull.gp wrote *hull.png.partial, which does not start with the PNG signature} 0}

test plot-keeps-last {a failed plot leaves the last good one} -body {
    expr {[plot_head [file join $plot_folder hull.png]] eq "\x89PNG\r\n\x1a\n"}
} -result 1

test plot-empty {an empty row list fails} -body {
    ::hullpath::plot::hull $plot_folder {} energy_pj_tt delay_ns_ss {} "no rows"
} -returnCodes error -match glob -result {hullpath: no candidates to plot in *hull.png}

test plot-garbled {a garbled energy fails naming the candidate} -body {
    ::hullpath::plot::hull $plot_folder [list [plot_row 6 0 1 1 0.7p 1.1]] \
        energy_pj_tt delay_ns_ss [list [plot_row 6 0 1 1 0.7p 1.1]] "garbled"
} -returnCodes error -result {hullpath: candidate (r 6, c 0, n 1, k 1) gives energy_pj_tt '0.7p', not a finite number}

test plot-no-folder {a folder that does not exist fails} -body {
    ::hullpath::plot::hull [file join $plot_folder absent] $plot_rows energy_pj_tt \
        delay_ns_ss $plot_hull "absent"
} -returnCodes error -match glob -result {hullpath: cannot write *absent/hull.png: *absent is not a folder}

test plot-data-folder {plot data over a folder fails naming the data file} -body {
    set folder [makeDirectory plot_data_folder]
    file mkdir [file join $folder hull.dat]
    list [catch {::hullpath::plot::hull $folder $plot_rows energy_pj_tt delay_ns_ss \
        $plot_hull "data over a folder"} message] $message
} -result [list 1 "hullpath: cannot write plot data [file join [temporaryDirectory] plot_data_folder hull.dat]: it is a folder"]

removeDirectory plot_empty_bin
removeDirectory plot_data_folder
removeDirectory plot_all_on_hull
file delete -force $plot_folder
cleanupTests
