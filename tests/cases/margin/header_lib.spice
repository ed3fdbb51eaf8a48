* ============================================================================
* header_lib.spice  header that loads section tt with .lib
* ============================================================================
* tt
.lib @LIB@/models.lib.spice tt
.option seed=1
.temp 27
.param vdd=1.8
