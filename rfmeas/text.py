# Text input checks

import math
import re
from pathlib import Path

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
