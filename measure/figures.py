"""Figures printed by ngspice decks as "name = number" lines"""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Return {name: float} for every name, from the last line that prints it.

    A name that is never printed, or printed with a value that is not a finite number, raises ValueError.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} is not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[name]} is not finite")
        values[name] = value
    return values
