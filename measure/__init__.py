"""Figures of the skiaz transistor benches, read from ngspice raw files."""


class MeasureError(ValueError):
    """A record that cannot give a trustworthy figure."""
