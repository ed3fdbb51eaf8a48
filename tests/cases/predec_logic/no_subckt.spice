* ============================================================================
* no_subckt.spice  predecoder file that holds no subcircuit
* ============================================================================

.include inv1.spice
