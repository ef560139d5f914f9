# Two-port Touchstone reader

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from skrf.io.touchstone import Touchstone

from rfmeas.errors import MeasurementError
from rfmeas.text import parse_number, read_text

REFERENCE_OHMS = 50.0
FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
COLUMNS = 9


@dataclass(frozen=True)
class TwoPort:
    name: str
    frequency: np.ndarray
    s: np.ndarray

    @property
    def points(self):
        return len(self.frequency)


def parse_options(tokens, path, line_number):
    words = [token.lower() for token in tokens]
    unit = next((word for word in words if word in FREQUENCY_UNITS), None)
    parameter = next((word for word in words if word in ("s", "y", "z", "g", "h")), None)
    style = next((word for word in words if word in FORMATS), None)
    if unit is None or style is None or "r" not in words:
        raise MeasurementError(
            f"{path}:{line_number}: option line '# {' '.join(tokens)}' must give unit, format and R"
        )
    if parameter != "s":
        raise MeasurementError(f"{path}:{line_number}: holds {parameter} parameters, not S")

    position = words.index("r")
    if position + 1 >= len(words):
        raise MeasurementError(f"{path}:{line_number}: option R has no value")
    resistance = parse_number(words[position + 1], path, line_number)
    if resistance != REFERENCE_OHMS:
        raise MeasurementError(f"{path}:{line_number}: reference is {resistance:g} ohm, not 50 ohm")

    known = {unit, parameter, style, "r", words[position + 1]}
    stray = [word for word in words if word not in known]
    if stray:
        raise MeasurementError(f"{path}:{line_number}: unknown option {stray[0]}")
    return FREQUENCY_UNITS[unit], style


def parse_lines(path, text):
    options = None
    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if options is not None:
                raise MeasurementError(f"{path}:{line_number}: second option line")
            if rows:
                raise MeasurementError(f"{path}:{line_number}: option line after data")
            options = parse_options(content[1:].split(), path, line_number)
            continue
        if content.startswith("["):
            raise MeasurementError(f"{path}:{line_number}: Touchstone 2 keyword, not an ngspice s2p")
        if options is None:
            raise MeasurementError(f"{path}:{line_number}: data before the option line")

        tokens = content.split()
        if len(tokens) != COLUMNS:
            raise MeasurementError(
                f"{path}:{line_number}: {len(tokens)} values where a two-port line has {COLUMNS}"
            )
        rows.append([parse_number(token, path, line_number) for token in tokens])

    if options is None:
        raise MeasurementError(f"{path}: no option line")
    if not rows:
        raise MeasurementError(f"{path}: no data lines")
    return options, np.array(rows)


def to_complex(first, second, style):
    if style == "ri":
        return first + 1j * second
    magnitude = first if style == "ma" else 10.0 ** (first / 20.0)
    return magnitude * np.exp(1j * np.deg2rad(second))


def read_s2p(path):
    """Read a two-port S-parameter file as written by ngspice's wrs2p."""
    path = Path(path)
    text = read_text(path)
    (scale, style), rows = parse_lines(path, text)

    # Check frequencies
    frequency = rows[:, 0] * scale
    if frequency[0] < 0:
        raise MeasurementError(f"{path}: negative frequency {frequency[0]:g} Hz")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}: frequency does not rise at point {index + 1} ({frequency[index]:g} Hz)")

    # Parse with scikit-rf
    try:
        touchstone = Touchstone(str(path))
        parsed_frequency, parsed_s = touchstone.get_sparameter_arrays()
        parsed_z0 = np.asarray(touchstone.z0)
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})") from None

    # Compare the two readings
    own_s = np.empty((len(rows), 2, 2), dtype=complex)
    own_s[:, 0, 0] = to_complex(rows[:, 1], rows[:, 2], style)
    own_s[:, 1, 0] = to_complex(rows[:, 3], rows[:, 4], style)
    own_s[:, 0, 1] = to_complex(rows[:, 5], rows[:, 6], style)
    own_s[:, 1, 1] = to_complex(rows[:, 7], rows[:, 8], style)
    if parsed_s.shape != own_s.shape or parsed_frequency.shape != frequency.shape:
        raise MeasurementError(
            f"{path}: scikit-rf read {parsed_s.shape[0]} points where the file has {len(rows)}"
        )
    if not np.allclose(parsed_frequency, frequency, rtol=1e-12, atol=0.0):
        raise MeasurementError(f"{path}: scikit-rf frequencies differ from the file")
    if not np.allclose(parsed_s, own_s, rtol=1e-9, atol=1e-15):
        raise MeasurementError(f"{path}: scikit-rf S-parameters differ from the file")
    if not np.allclose(parsed_z0, REFERENCE_OHMS):
        raise MeasurementError(f"{path}: scikit-rf reference impedance is not 50 ohm")
    if not np.all(np.isfinite(parsed_s)):
        raise MeasurementError(f"{path}: S-parameters are not finite")

    return TwoPort(name=path.name, frequency=np.array(parsed_frequency, dtype=float), s=np.array(parsed_s))
