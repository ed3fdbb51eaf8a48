# ============================================================================
# tomllib.py  stand-in that must never be imported by the reader
# ============================================================================

raise ImportError("the shadow tomllib was imported")
