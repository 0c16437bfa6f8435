from .errors import (
    DataError,
    MeasurementError,
    MissingFigureError,
    MissingFileError,
    SimulationError,
    TgcError,
    TrimError,
)

__all__ = [
    "DataError",
    "MeasurementError",
    "MissingFigureError",
    "MissingFileError",
    "SimulationError",
    "TgcError",
    "TrimError",
]
