"""Orsac: Operating-point Ripple Stage Adder Characteriser."""

class OrsacError(Exception):
    """A failure Orsac reports plainly: bad input, a failed simulation, a missed measurement."""
