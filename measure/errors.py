class MeasurementError(RuntimeError):
    """A waveform or raw file that cannot give a trustworthy figure."""
