"""tilref current reference: design and measurement scripts."""
