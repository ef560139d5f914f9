# Text input checks

import math
import re
from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    raw = path.read_bytes()
    if not raw.strip():
        raise MeasurementError(f"{path}: empty")
    if b"\0" in raw:
        raise MeasurementError(f"{path}: holds NUL bytes, not text")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not UTF-8 text ({error})") from None

    # A file cut short by a killed run ends inside a line, and the last
    # number can still parse (7.071068e-01 cut to 7.07), so demand the newline.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, file looks truncated")
    return text


def parse_number(token, path, line_number):
    if token.lower() in ("nan", "+nan", "-nan", "inf", "+inf", "-inf"):
        raise MeasurementError(f"{path}:{line_number}: value '{token}' is not finite")
    if not NUMBER.fullmatch(token):
        raise MeasurementError(f"{path}:{line_number}: '{token}' is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line_number}: value '{token}' is not finite")
    return value


def read_columns(path, scale):
    """Read a table that wrdata wrote with wr_vecnames and wr_singlescale.

    Return the header's line number, the column names and the rows as an array.
    """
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
    if names[0] != scale:
        raise MeasurementError(
            f"{path}:{header_number}: header starts with '{names[0]}', not '{scale}' (set wr_vecnames)"
        )
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}:{header_number}: repeated column names (set wr_singlescale)")

    # Read the rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(tokens)} values under {len(names)} columns")
        rows.append([parse_number(token, path, number) for token in tokens])
    if not rows:
        raise MeasurementError(f"{path}: no data lines")
    return header_number, names, np.array(rows)
