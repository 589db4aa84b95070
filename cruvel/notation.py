"""SPICE number notation."""

import re


SUFFIXES = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
}

PATTERN = re.compile(
    r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|[fpnumkg])?(?:s|hz|v|a)?",
    re.IGNORECASE,
)


def spice_number(text):
    """Parse a number such as 4n, 1e-9, 50meg or 1.98 into a float."""

    # Match a number, an optional scale suffix and an optional unit.
    match = PATTERN.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a number in SPICE notation: {text!r}")

    # Scale the number by its suffix.
    scale = SUFFIXES[match["suffix"].lower()] if match["suffix"] else 1.0
    return float(match["number"]) * scale
