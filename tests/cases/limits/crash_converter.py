# ============================================================================
# crash_converter.py  converter that stops with an exception
# ============================================================================

raise RuntimeError("converter stopped before its output")
