class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""
