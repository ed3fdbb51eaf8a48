# ============================================================================
# make.test  parallel make and the layout build comparison
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------- helpers

# Runs make in the project's root. Returns the exit status and the output.
proc make_run {args} {
    set status [catch {exec make --no-print-directory -C $::root {*}$args 2>@1} output]
    list $status $output
}

# Recipe lines of a dry run in which every target is out of date.
proc dry_lines {pattern args} {
    lassign [make_run -nB {*}$args] status output
    if {$status} {
        error "make -nB $args failed: $output"
    }
    lsearch -all -inline -regexp [split $output \n] $pattern
}

# Two copies of the built cells, mag/ and cells/ in first/ and second/.
proc two_builds {} {
    set folder [file join [temporaryDirectory] make-compare-[pid]]
    file delete -force $folder
    foreach copy {first second} {
        file mkdir [file join $folder $copy]
        foreach part {mag cells} {
            set built [file join $::root build sky130 $part]
            if {![file isdirectory $built]} {
                error "no $built; run make layout KIT=sky130 first"
            }
            file copy $built [file join $folder $copy $part]
        }
    }
    return $folder
}

proc edit_file {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub -line $from $text $to text]} {
        error "no line $from in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc compare_run {folder args} {
    make_run -s compare KIT=sky130 FIRST=[file join $folder first] \
        SECOND=[file join $folder second] {*}$args
}

# ---------------------------------------------------------------- extraction

test make-extract-once {tests, memory, benches and crossings share one extraction} -body {
    llength [dry_lines {^signoff extract } -j8 test memory benches crossings KIT=sky130]
} -result 1

test make-extract-alone {benches alone still extract} -body {
    llength [dry_lines {^signoff extract } benches KIT=sky130]
} -result 1

test make-extract-test {the tests read the drivers extracted before them} -body {
    set lines [dry_lines {^(signoff extract |tclsh tests/all.tcl)} test KIT=sky130]
    lmap line $lines {lindex $line 0}
} -result {signoff tclsh}

test make-extract-cells {the extraction names inv16, every driver, every predecoder and the decoder} -body {
    set line [lindex [dry_lines {^signoff extract } memory KIT=sky130] 0]
    if {![regexp {^signoff extract \S+ ([^\\|]+)} $line -> cells]} {
        error "no cells in '$line'"
    }
    string trim $cells
} -result {inv16 wldrv_k0 wldrv_k1 wldrv_k1p5 wldrv_k2 predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2 rowdec6}

# ---------------------------------------------------------------- compare

test make-compare-same {builds that differ only in timestamps agree} -body {
    set mag [file join $folder second mag inv1_stack.mag]
    edit_file $mag {^timestamp [0-9]+$} {timestamp 1}
    lassign [compare_run $folder] status output
    list $status [string match "compare: * cells and * schematics agree" $output]
} -setup {
    set folder [two_builds]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test make-compare-rect {a moved rectangle fails} -body {
    edit_file [file join $folder second mag inv1.mag] {^rect (-?[0-9]+) } {rect 1\1 }
    lassign [compare_run $folder] status output
    list $status [string match "*compare: the layouts in * differ*" $output]
} -setup {
    set folder [two_builds]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test make-compare-missing {a cell missing from the second build fails} -body {
    file delete [file join $folder second mag nand2.mag]
    lassign [compare_run $folder] status output
    list $status [string match "*compare: no */second/mag/nand2.mag*" $output]
} -setup {
    set folder [two_builds]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test make-compare-first-missing {a cell missing from the first build fails} -body {
    file delete [file join $folder first mag row32.mag]
    lassign [compare_run $folder] status output
    list $status [string match "*compare: no */first/mag/row32.mag*" $output]
} -setup {
    set folder [two_builds]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test make-compare-empty {an empty cell file fails} -body {
    close [open [file join $folder second mag inv1.mag] w]
    lassign [compare_run $folder] status output
    list $status [string match "*compare: no */second/mag/inv1.mag*" $output]
} -setup {
    set folder [two_builds]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test make-compare-extra {a file only in one build fails} -body {
    file copy [file join $folder second mag inv1.mag] [file join $folder second mag inv1_copy.mag]
    lassign [compare_run $folder] status output
    list $status [string match "*compare: the layouts in * differ*" $output]
} -setup {
    set folder [two_builds]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test make-compare-schematic {a changed schematic fails} -body {
    edit_file [file join $folder first cells row32.spice] {^\.ends.*$} {.ends row32_changed}
    lassign [compare_run $folder] status output
    list $status [string match "*compare: the schematics in * differ*" $output]
} -setup {
    set folder [two_builds]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test make-compare-unnamed {a comparison without its folders fails} -body {
    lassign [make_run -s compare KIT=sky130] status output
    list $status [string match "compare: no /mag/*" $output]
} -result {1 1}

cleanupTests
