import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)")


def value(text, tool):
    """A SPICE number with an optional scale letter; TOOL names the script in the error."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise SystemExit(f"{tool}: not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]
