# Measurement errors


class MeasurementError(Exception):
    """An input that cannot give a trustworthy figure."""
