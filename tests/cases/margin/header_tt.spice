* ============================================================================
* header_tt.spice  sign-off header of section tt of models.lib.spice
* ============================================================================
* tt
.param MC_MM_SWITCH=0
.include @LIB@/continuous/parameters_fet_tt.spice
.include @LIB@/continuous/models_fet.spice
.include @LIB@/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
