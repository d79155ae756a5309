"""Lagwear: fresh and BTI-aged timing views of sky130 sequential cells."""

__version__ = "0.1.0"
