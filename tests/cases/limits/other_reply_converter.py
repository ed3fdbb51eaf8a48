# ============================================================================
# other_reply_converter.py  converter that replies with an unknown key
# ============================================================================

print('{"table": {"kind": "analog"}}')
