class MeasurementError(Exception):
    """A figure that can't be computed from the data given."""
