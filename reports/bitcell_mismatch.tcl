# ============================================================================
# bitcell_mismatch.tcl  read margin and write trip spread of the bitcell
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::spice
package require hullpath::margin

if {[llength $argv] != 2 || ![string is entier -strict [lindex $argv 0]]} {
    puts stderr "usage: tclsh reports/bitcell_mismatch.tcl SEEDS FOLDER"
    exit 2
}
lassign $argv seeds folder
set folder [file normalize $folder]

# point        section  temp  vdda  wordline
set points {
    typical      tt       27    1.8   1.8
    read_worst   sf       125   1.6   1.95
    write_worst  fs       125   1.95  1.6
}

# Chance that one lobe, or one write, of the whole array falls short.
set chance 0.01

# ---------------------------------------------------------------- decks

proc deck {library section seed temp vdda wordline netlist open} {
    join [list \
        "* bitcell mismatch, section $section, seed $seed" \
        ".lib $library $section" \
        ".option seed=$seed" \
        ".temp $temp" \
        ".include $netlist" \
        $open \
        "VDDA   vdda  0 $vdda" \
        "VWL    wl    0 $wordline" \
        "VSWEEP sweep 0 $vdda" \
        "XOPEN vdda vdda wl vdda 0 q qb sweep sweep bitcell_open" \
        "XZERO sweep vdda wl vdda 0 bitcell" \
        "XONE  vdda sweep wl vdda 0 bitcell" \
        ".nodeset v(xzero.q)=$vdda v(xzero.qb)=0 v(xone.q)=0 v(xone.qb)=$vdda" \
        ".dc VSWEEP $vdda 0 -0.001" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "let read_q = v(q)" \
        "let read_qb = v(qb)" \
        "let zero_q = v(xzero.q)" \
        "let zero_qb = v(xzero.qb)" \
        "let one_q = v(xone.q)" \
        "let one_qb = v(xone.qb)" \
        "wrdata table.txt read_q read_qb zero_q zero_qb one_q one_qb" \
        "let sweep_points = length(v(sweep))" \
        "print sweep_points" \
        ".endc" \
        ".end"] \n
}

# Both read lobes and both write trips of one finished run.
proc figures {job} {
    set name  [dict get $job name]
    set table [::hullpath::margin::read_table [file join [dict get $job folder] table.txt] \
        {v-sweep read_q read_qb zero_q zero_qb one_q one_qb}]
    set sweep [dict get $table v-sweep]
    set lobes [::hullpath::margin::butterfly \
        [lmap input $sweep output [dict get $table read_qb] {list $input $output}] \
        [lmap input $sweep output [dict get $table read_q] {list $input $output}] $name]
    list \
        [list [expr {[dict get $lobes zero] * 1e3}] [expr {[dict get $lobes one] * 1e3}]] \
        [list [::hullpath::margin::write_trip $sweep [dict get $table zero_q] \
                  [dict get $table zero_qb] "$name write zero"] \
              [::hullpath::margin::write_trip $sweep [dict get $table one_qb] \
                  [dict get $table one_q] "$name write one"]]
}

# ---------------------------------------------------------------- runs

set kit     [::hullpath::kit::load sky130]
set library [file join $::env(PDK_ROOT) [dict get $kit pdk] [dict get $kit model_lib]]
set netlist [file join $root cells sky130 bitcell.spice]
set channel [open $netlist r]
set open    [::hullpath::margin::open_loops [read $channel] $netlist bitcell Q \
    [dict create [dict get $kit nmos_model] nmos [dict get $kit pmos_model] pmos]]
close $channel
set init    [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"]
set cells   [expr {[dict get $kit array_rows] * [dict get $kit array_cells_per_line]}]
set sigmas  [::hullpath::margin::tail_sigmas [expr {2 * $cells}] $chance]

set jobs {}
foreach {point section temp vdda wordline} $points {
    lappend jobs [dict create name ${point}_nominal point $point \
        folder [file join $folder $point nominal] init $init required sweep_points \
        deck [deck $library $section 1 $temp $vdda $wordline $netlist $open]]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend jobs [dict create name ${point}_$seed point $point \
            folder [file join $folder $point [format seed%03d $seed]] init $init \
            required sweep_points \
            deck [deck $library ${section}_mm $seed $temp $vdda $wordline $netlist $open]]
    }
}
set results [::hullpath::spice::run_jobs $jobs -workers [expr {min(4, [::hullpath::spice::cores])}]]

# ---------------------------------------------------------------- spread

set summary [list "point,figure,nominal,mean,deviation,skew,least,depth,drop,sigmas,needed"]
foreach {point section temp vdda wordline} $points {
    set reads  {}
    set writes {}
    set samples [list "sample,read_zero_mv,read_one_mv,write_zero_v,write_one_v"]
    foreach job $jobs {
        if {[dict get $job point] ne $point} {
            continue
        }
        set name   [dict get $job name]
        set result [dict get $results $name]
        if {[dict get $result status] ne "ok"} {
            puts stderr "hullpath: mismatch run $name failed: [dict get $result message]"
            exit 1
        }
        lassign [figures $job] lobes trips
        lappend samples [format "%s,%.2f,%.2f,%.4f,%.4f" $name {*}$lobes {*}$trips]
        if {[string match *_nominal $name]} {
            set nominal_read  [tcl::mathfunc::min {*}$lobes]
            set nominal_write [tcl::mathfunc::min {*}$trips]
        } else {
            lappend reads  {*}$lobes
            lappend writes {*}$trips
        }
    }
    set channel [open [file join $folder $point samples.csv] w]
    puts $channel [join $samples \n]
    close $channel

    foreach figure {read write} values [list $reads $writes] \
            nominal [list $nominal_read $nominal_write] {
        set found [::hullpath::margin::spread $values $nominal $sigmas "$point $figure"]
        lappend summary [format "%s,%s,%.4g,%.4g,%.4g,%.2f,%.4g,%.2f,%.4g,%.3f,%.4g" \
            $point $figure $nominal [dict get $found mean] [dict get $found deviation] \
            [dict get $found skew] [dict get $found least] [dict get $found depth] \
            [dict get $found drop] $sigmas [dict get $found needed]]
    }
}
set channel [open [file join $folder summary.csv] w]
puts $channel [join $summary \n]
close $channel
puts [join $summary \n]
