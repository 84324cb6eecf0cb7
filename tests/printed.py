"""Figures that a script prints"""

import re

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every 'name = number' line of a script's output, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
