class TgcError(ValueError):
    """Base of every error raised by the tgc package."""


class DataError(TgcError):
    """Input data is missing, empty, garbled, non-finite or mismatched."""


class MissingFileError(DataError, FileNotFoundError):
    """An input file does not exist."""


class MissingFigureError(DataError, KeyError):
    """A figure or vector was asked for that the data does not contain."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""


class SimulationError(TgcError):
    """ngspice failed, or its log shows a failed analysis."""


class MeasurementError(TgcError):
    """The quantity cannot be found in the data."""


class TrimError(TgcError):
    """The trim cannot be solved from the given gains."""
