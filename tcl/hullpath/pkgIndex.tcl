# ============================================================================
# pkgIndex.tcl  package index of the hullpath modules
# ============================================================================

foreach module {kit mag blocks shapes logic netlist spice energy report limits hull plot guard sweep design pick margin stage predec truth} {
    package ifneeded hullpath::$module 0.1 \
        [list source [file join $dir $module.tcl]]
}
unset module
