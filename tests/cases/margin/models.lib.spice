* ============================================================================
* models.lib.spice  three sections in the form of the SKY130 model file
* ============================================================================

* Typical
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice

* Shared models
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt

* Fast nmos, slow pmos
.lib sf
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_sf.spice

* Shared models
.include continuous/models_fet.spice
.include corners/sf.spice
.endl sf

* Typical with mismatch, which differs in a parameter
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt_mm

* A section that is never closed
.lib open
.param MC_MM_SWITCH=0
