"""Sizing tool for the balanced bipolar harmonic mixer bhmix in IHP SG13G2."""

__version__ = "0.1.0"
