* ============================================================================
* header_two_temps.spice  header of section tt with two temperatures
* ============================================================================
* tt
.param MC_MM_SWITCH=0
.include @LIB@/continuous/parameters_fet_tt.spice
.include @LIB@/continuous/models_fet.spice
.include @LIB@/corners/tt.spice
.temp 27
.temp 125
