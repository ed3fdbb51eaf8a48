# ============================================================================
# unknown_kind_converter.py  converter that gives a value of an unknown kind
# ============================================================================

print('{"document": ["table", {"kind": ["symbol", "analog"]}]}')
