* ============================================================================
* divider.lib  one section that gives the divider's resistance
* ============================================================================

.lib tt
.param rdiv = 1k
.endl tt
