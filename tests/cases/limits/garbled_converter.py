# ============================================================================
# garbled_converter.py  converter whose output is cut short
# ============================================================================

print('{"document": ["table", {"kind": ["string", "ana')
