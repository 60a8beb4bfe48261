"""hulrc measurement, trim and simulation helpers."""
