"""Measurements on the ngspice records of the shelving filter benches."""


class MeasurementError(ValueError):
    """A record or result that no figure can be taken from."""
