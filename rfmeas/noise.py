# Noise spectrum reader

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError
from rfmeas.text import parse_number, read_text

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
    text = read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]

    # Skip comment lines above the header
    lines = [(number, tokens) for number, tokens in lines if tokens]
    while lines and lines[0][1][0].startswith("*"):
        lines.pop(0)
    if not lines:
        raise MeasurementError(f"{path}: no header line")

    # Check the header
    header_number, names = lines[0]
    if names[0] != SCALE:
        raise MeasurementError(
            f"{path}:{header_number}: header starts with '{names[0]}', not '{SCALE}' (set wr_vecnames)"
        )
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}:{header_number}: repeated column names (set wr_singlescale)")
    if INPUT_NOISE not in names:
        raise MeasurementError(f"{path}:{header_number}: no {INPUT_NOISE} column")

    # Read the rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(tokens)} values under {len(names)} columns")
        rows.append([parse_number(token, path, number) for token in tokens])
    if not rows:
        raise MeasurementError(f"{path}: no data lines")
    table = np.array(rows)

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
