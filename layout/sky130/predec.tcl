# ============================================================================
# predec.tcl  3-to-8 predecoder of the n chain that PREDEC names
# ============================================================================

source [file join [file dirname [info script]] decode.tcl]

if {![info exists ::env(PREDEC)]} {
    error "predec: PREDEC is not set; it names the n chain, such as n1"
}
set name $::env(PREDEC)

exit [expr {[::draw::predec predec3to8_$name [::predec::chain $name]] > 0}]
