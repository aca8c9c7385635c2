class MeasurementError(Exception):
    """A record or sweep that cannot give a trustworthy figure."""
