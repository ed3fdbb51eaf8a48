# ============================================================================
# pick_lengths.tcl  pick screens of shape (6,0) at several channel lengths
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hullpath::pick

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh reports/pick_lengths.tcl OUT_FOLDER"
    exit 1
}
set out [file normalize [lindex $argv 0]]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# setting      nmos   word-line pmos  other pmos
set settings {
    minimum      0.15   0.15            0.15
    short        0.15   0.18            0.18
    kit          0.15   0.25            0.18
    long         0.15   0.25            0.25
    fast_other   0.15   0.25            0.15
    long_nmos    0.18   0.25            0.18
}

# ---------------------------------------------------------------- kit copies

# Each setting is the kit file with its three lengths replaced, written
# to the setting's folder and read from there.
proc kit_copy {folder nmos wordline other} {
    set channel [open [file join $::root kits sky130.kit] r]
    set text [read $channel]
    close $channel
    foreach {key value} [list nmos_length_um $nmos pmos_length_wordline_um $wordline \
            pmos_length_other_um $other] {
        set count [regsub -line "^(dict set kit $key\\s+)\\S+" $text "\\1$value" text]
        if {$count != 1} {
            error "pick_lengths: kits/sky130.kit sets $key $count times"
        }
    }
    file mkdir $folder
    set channel [open [file join $folder sky130.kit] w]
    puts -nonewline $channel $text
    close $channel
    ::hullpath::kit::load sky130 $folder
}

# ---------------------------------------------------------------- screens

set limits [file join $root signoff rowdec6_sky130.limits.toml]
set summary {}
foreach {name nmos wordline other} $settings {
    set folder [file join $out $name]
    set kit    [kit_copy $folder $nmos $wordline $other]
    set code [catch {::hullpath::pick::run [dict create kit $kit bits 2048 word 32 r 6 c 0 \
        limits $limits design [file join $folder rowdec6_sky130.tcl] jobs "" out $folder \
        command "tclsh reports/pick_lengths.tcl, setting $name"]} result]
    lappend summary [dict create setting $name nmos_length_um $nmos \
        pmos_length_wordline_um $wordline pmos_length_other_um $other \
        outcome [expr {$code ? [string map {\n { }} $result] : [::hullpath::sweep::label $result]}]]
}
::hullpath::report::write_csv [file join $out settings.csv] \
    {setting nmos_length_um pmos_length_wordline_um pmos_length_other_um outcome} $summary
puts "pick_lengths: [llength $summary] settings in $out"
