"""Shared helpers of the unit tests."""


def figures(stdout):
    """Figures printed as 'name = number' lines."""
    values = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values
