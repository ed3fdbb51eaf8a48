# ============================================================================
# predec.tcl  3-to-8 predecoder of the n chain that PREDEC names
# ============================================================================

source [file join [file dirname [info script]] decode.tcl]

if {![info exists ::env(PREDEC)]} {
    error "predec: PREDEC is not set; it names the n chain, such as n1"
}
set name $::env(PREDEC)
if {[string index $name 0] ne "n"
        || [catch {::hullpath::logic::chain_of_name k[string range $name 1 end]} value]} {
    error "predec: '$name' names no n chain (n0, n1, n1p5, n2)"
}

exit [expr {[::draw::predec predec3to8_$name $value] > 0}]
