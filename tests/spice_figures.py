import re

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)")


def figures(output):
    """Figures printed as name = number, the last value of each name."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
