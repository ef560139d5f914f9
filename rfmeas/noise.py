# Noise spectrum reader

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError
from rfmeas.text import read_columns

SCALE = "frequency"
INPUT_NOISE = "inoise_spectrum"


@dataclass(frozen=True)
class NoiseSpectrum:
    name: str
    frequency: np.ndarray
    columns: dict

    @property
    def inoise(self):
        return self.columns[INPUT_NOISE]

    @property
    def points(self):
        return len(self.frequency)


def read_noise(path):
    """Read a .noise spectrum written by wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    header_number, names, table = read_columns(path, SCALE)
    if INPUT_NOISE not in names:
        raise MeasurementError(f"{path}:{header_number}: no {INPUT_NOISE} column")

    # Check frequencies and densities
    frequency = table[:, 0]
    if frequency[0] < 0:
        raise MeasurementError(f"{path}: negative frequency {frequency[0]:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise from row to row")
    columns = {name: table[:, index] for index, name in enumerate(names) if index > 0}
    for name, values in columns.items():
        if name.endswith("_spectrum") and np.any(values < 0):
            raise MeasurementError(f"{path}: negative {name}")

    return NoiseSpectrum(name=path.name, frequency=frequency, columns=columns)
