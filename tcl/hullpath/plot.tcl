# ============================================================================
# plot.tcl  energy against delay of the candidates, with gnuplot
# ============================================================================

package require Tcl 8.6
package require hullpath::hull
package require hullpath::spice
package require hullpath::report

namespace eval ::hullpath::plot {
    variable png_signature "\x89PNG\r\n\x1a\n"

    # setting      value
    variable width         900
    variable height        600
    variable font          "DejaVu Sans,10"
    variable label_font    "DejaVu Sans,7"
    variable hull_font     "DejaVu Sans,8"
    variable point_colour  "#707070"
    variable label_colour  "#505050"
    variable hull_colour   "#c00000"
}

# ---------------------------------------------------------------- gnuplot

proc ::hullpath::plot::check_gnuplot {} {
    ::hullpath::spice::program gnuplot
}

# A gnuplot string in single quotes, where only a doubled quote is special.
proc ::hullpath::plot::quote {text} {
    return "'[string map {' '' \n { } \r { }} $text]'"
}

proc ::hullpath::plot::signature {path} {
    if {[catch {open $path rb} channel]} {
        return ""
    }
    set head [read $channel 8]
    close $channel
    return $head
}

# ---------------------------------------------------------------- data

proc ::hullpath::plot::label {row} {
    set values [lmap key {r c n k} {::hullpath::hull::value $row $key}]
    return "([join [lmap value $values {format %g $value}] ,])"
}

proc ::hullpath::plot::data_lines {rows x_key y_key} {
    lmap row $rows {
        format "%.10g %.10g \"%s\"" [::hullpath::hull::value $row $x_key] \
            [::hullpath::hull::value $row $y_key] [label $row]
    }
}

# ---------------------------------------------------------------- plot

# Writes hull.dat, hull.gp and hull.png in FOLDER. Every row is a labelled
# point and the hull rows are joined by a line. A plot that fails leaves
# no hull.png.
proc ::hullpath::plot::hull {folder rows x_key y_key hull title} {
    variable png_signature
    variable width
    variable height
    variable font
    variable label_font
    variable hull_font
    variable point_colour
    variable label_colour
    variable hull_colour

    set png     [file join $folder hull.png]
    set partial [file join $folder hull.png.partial]
    set data    [file join $folder hull.dat]
    set script  [file join $folder hull.gp]
    if {![llength $rows]} {
        error "hullpath: no candidates to plot in $png"
    }
    if {![llength $hull]} {
        error "hullpath: no hull candidates to plot in $png"
    }
    if {![file isdirectory $folder]} {
        error "hullpath: cannot write $png: $folder is not a folder"
    }
    if {[file isdirectory $png]} {
        error "hullpath: cannot write $png: it is a folder"
    }

    # old plot
    # The new tables stand by now, so the old plot is removed before the
    # data is written and gnuplot runs, and a plot that fails leaves none.
    if {[catch {file delete $png} message]} {
        error "hullpath: cannot remove the old plot $png: [string map {\n { }} $message]"
    }
    set program [check_gnuplot]

    # gnuplot joins the points of a block in file order, so the hull is
    # sorted by x here whatever order it comes in.
    set line [lsort -real -index 0 [lmap row $hull {
        list [::hullpath::hull::value $row $x_key] $row
    }]]
    set line [lmap entry $line {lindex $entry 1}]
    set on_line [lmap row $line {label $row}]
    set off_line [lmap row $rows {
        if {[label $row] in $on_line} continue
        set row
    }]
    # gnuplot skips blank lines ahead of the first block, so the hull goes
    # first, since it is never empty, and the rows off it second.
    set text "# $x_key $y_key candidate, on the hull and then off it\n"
    append text [join [data_lines $line $x_key $y_key] \n] "\n\n\n"
    append text [join [data_lines $off_line $x_key $y_key] \n] \n
    ::hullpath::report::write_whole $data $text "plot data"

    # script
    # Hull labels are turned by 45 degrees down and to the left of their
    # points, where no candidate lies, so that close hull points keep
    # readable labels.
    set source [quote $data]
    set lines [list \
        "set terminal pngcairo size $width,$height noenhanced font [quote $font]" \
        "set output [quote $partial]" \
        "set title [quote $title]" \
        "set xlabel [quote "energy per access (pJ), column $x_key"]" \
        "set ylabel [quote "word line delay (ns), column $y_key"]" \
        "set grid" \
        "set key top right" \
        "set style textbox opaque noborder margins 0.5,0.5" \
        "set offsets graph 0.15, graph 0.04, graph 0.05, graph 0.15" \
        "plot $source index 1 using 1:2 with points pt 7 ps 0.7 lc rgb [quote $point_colour] title 'candidate', \\" \
        "     $source index 1 using 1:2:3 with labels left offset 0.6,0.4 font [quote $label_font] tc rgb [quote $label_colour] notitle, \\" \
        "     $source index 0 using 1:2 with linespoints lw 2 pt 7 ps 1.0 lc rgb [quote $hull_colour] title 'hull', \\" \
        "     $source index 0 using 1:2:3 with labels right rotate by 45 offset -0.6,-0.6 boxed font [quote $hull_font] tc rgb [quote $hull_colour] notitle" \
        "unset output"]
    ::hullpath::report::write_whole $script [join $lines \n]\n "plot script"

    # run
    file delete -force $partial
    if {[catch {exec $program $script </dev/null 2>@1} output options]} {
        file delete -force $partial
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            set message "hullpath: gnuplot $script exits with status [lindex $code 2]"
            set last [string trim [lindex [split [string trim $output] \n] end]]
            if {$last ne ""} {
                append message ": $last"
            }
            error $message
        }
        error "hullpath: cannot run gnuplot $script: [string map {\n { }} $output]"
    }

    # check and rename
    if {![file exists $partial]} {
        error "hullpath: gnuplot $script wrote no $partial"
    }
    if {[signature $partial] ne $png_signature} {
        file delete -force $partial
        error "hullpath: gnuplot $script wrote $partial, which does not start with the PNG signature"
    }
    file rename -force $partial $png
    return $png
}

package provide hullpath::plot 0.1
