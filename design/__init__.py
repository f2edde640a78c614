"""tilref core design code."""
