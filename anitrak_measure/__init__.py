"""Measurements for the anitrak benches: coherent FFT, settling, noise and loop gain."""


class MeasureError(Exception):
    """The input cannot give the figure asked for."""
