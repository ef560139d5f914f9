# Figures of the rf bench

import math
import os
import sys
from pathlib import Path

from rfmeas.errors import MeasurementError
from rfmeas.figures import b1_min, k_min, nf_db_at, s11_max_db, s21_db_at, s21_min_db, s21_peak_db
from rfmeas.noise import read_noise
from rfmeas.touchstone import read_s2p

GHZ = 1e9

# The rf bench drives the amplifier from ngspice port sources, whose 50 ohm
# makes no noise in .noise, so the whole input noise is the circuit's own.
PORT_SOURCE_TEMPERATURE_K = 0.0


def report(message):
    print(f"rfmeas: {message}", flush=True)


def measure(folder):
    folder = Path(folder)

    # Read the run's files
    trim = read_s2p(folder / "rf_trim.s2p")
    report(f"read {trim.name}, {trim.points} points, {trim.frequency[0] / GHZ:g} to {trim.frequency[-1] / GHZ:g} GHz")
    code0 = read_s2p(folder / "rf_code0.s2p")
    report(f"read {code0.name}, {code0.points} points, {code0.frequency[0] / GHZ:g} to {code0.frequency[-1] / GHZ:g} GHz")
    noise = read_noise(folder / "rf_noise.txt")
    report(f"read {noise.name}, {noise.points} points, {noise.frequency[0] / GHZ:g} to {noise.frequency[-1] / GHZ:g} GHz")
    stored = read_s2p(folder / "rf_stored.s2p")
    report(f"read {stored.name}, {stored.points} points, {stored.frequency[0] / GHZ:g} to {stored.frequency[-1] / GHZ:g} GHz")
    stored_noise = read_noise(folder / "rf_stored_noise.txt")
    report(
        f"read {stored_noise.name}, {stored_noise.points} points,"
        f" {stored_noise.frequency[0] / GHZ:g} to {stored_noise.frequency[-1] / GHZ:g} GHz"
    )

    # Gain and noise at the carrier
    figures = [
        ("s21_60g_db", s21_db_at(trim, 60 * GHZ)),
        ("nf_60g_db", nf_db_at(noise, 60 * GHZ, PORT_SOURCE_TEMPERATURE_K)),
    ]

    # Gain across the band, and where the passband peaks
    least = s21_min_db(trim, 57 * GHZ, 64 * GHZ)
    peak = s21_peak_db(trim, 1 * GHZ, 120 * GHZ)
    figures += [
        ("s21_57_64g_db", least.value),
        ("s21_57_64g_ghz", least.frequency / GHZ),
        ("s21_peak_db", peak.value),
        ("s21_peak_ghz", peak.frequency / GHZ),
    ]

    # Input match over both bands
    for start, stop in ((58, 62), (57, 64)):
        worst = s11_max_db(trim, start * GHZ, stop * GHZ)
        figures.append((f"s11_{start}_{stop}g_db", worst.value))
        figures.append((f"s11_{start}_{stop}g_ghz", worst.frequency / GHZ))

    # Stability, trimmed and untrimmed
    for suffix, network in (("", trim), ("_code0", code0)):
        for name, function in (("k_min", k_min), ("b1_min", b1_min)):
            worst = function(network, 1 * GHZ, 120 * GHZ)
            figures.append((f"{name}{suffix}", worst.value))
            figures.append((f"{name}{suffix}_ghz", worst.frequency / GHZ))

    # Gain, noise and match at the code found at 2.5 V and 27 C
    figures += [
        ("s21_stored_db", s21_db_at(stored, 60 * GHZ)),
        ("nf_stored_db", nf_db_at(stored_noise, 60 * GHZ, PORT_SOURCE_TEMPERATURE_K)),
        ("s11_stored_db", s11_max_db(stored, 58 * GHZ, 62 * GHZ).value),
    ]

    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rfmeas: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Print nothing as a figure until every file has been read and checked
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"rfmeas: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
