"""tilref measurements, trim script and command benches."""
