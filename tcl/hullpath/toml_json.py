# ============================================================================
# toml_json.py  limits file as typed JSON for the Tcl reader
# ============================================================================

import datetime
import json
import sys
import tomllib


# float text as tomllib found it
class Written(str):
    pass


# Each value becomes a pair [kind, value] with the leaves as strings, since
# the Tcl side reads JSON into plain strings and would lose the TOML type.
def typed(value):
    if isinstance(value, Written):
        return ["number", value.replace("_", "")]
    if isinstance(value, str):
        return ["string", value]
    if isinstance(value, bool):
        return ["boolean", "true" if value else "false"]
    if isinstance(value, int):
        return ["number", str(value)]
    if isinstance(value, (datetime.date, datetime.time)):
        return ["datetime", value.isoformat()]
    if isinstance(value, list):
        return ["array", [typed(item) for item in value]]
    if isinstance(value, dict):
        return ["table", {key: typed(item) for key, item in value.items()}]
    raise TypeError(f"tomllib gave a {type(value).__name__}, which has no kind")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: toml_json.py LIMITS_FILE")

    # Floats keep their text, so that 1e-1 and 3.0 come back as written and
    # the reader, not Python, refuses inf, nan and 1e999. Text that is not
    # UTF-8 and an integer of over 4300 digits raise a plain ValueError,
    # and are refused as not TOML as well.
    with open(sys.argv[1], "rb") as file:
        try:
            document = tomllib.load(file, parse_float=Written)
        except ValueError as error:
            reply = {"invalid": str(error)}
        else:
            reply = {"document": typed(document)}

    json.dump(reply, sys.stdout)
    sys.stdout.write("\n")


main()
