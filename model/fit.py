#!/usr/bin/env python3
# Channel model fit

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rfmeas.errors import MeasurementError  # noqa: E402
from rfmeas.figures import nf_db_at  # noqa: E402
from rfmeas.noise import read_noise  # noqa: E402
from rfmeas.text import read_columns  # noqa: E402

CARRIER_HZ = 60e9
SOURCE_OHMS = 50.0
SCALE = "time"
EMF = "emf"
OUTPUT = "tone_out"

# Window of the Fourier sum
# At tt the gain of either tone settled to 0.002 dB within 0.3 ns of the
# start, so the sum starts at 0.4 ns.
SETTLE_S = 0.4e-9
PERIODS = 36
SAMPLES_PER_PERIOD = 64

# Port sources make no noise in .noise, so the whole input noise is the
# circuit's own.
PORT_SOURCE_TEMPERATURE_K = 0.0

# Cubic term of sin^3: a3 x^3 puts 3/4 a3 A^3 into the fundamental.
CUBIC_TO_FUNDAMENTAL = 0.75

COMPRESSION_DB = 1.0


@dataclass(frozen=True)
class Run:
    name: str
    time: np.ndarray
    columns: dict


@dataclass(frozen=True)
class Tone:
    name: str
    incident: float
    outgoing: float

    @property
    def available_dbm(self):
        return amplitude_to_dbm(self.incident)


@dataclass(frozen=True)
class Cubic:
    a1: float
    a3: float


def dbm_to_amplitude(power_dbm, resistance=SOURCE_OHMS):
    """Peak amplitude of the incident wave for an available power."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def amplitude_to_dbm(amplitude, resistance=SOURCE_OHMS):
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def read_run(path, names):
    """Read a transient written by wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    header_number, header, table = read_columns(path, SCALE)
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}:{header_number}: no {name} column")
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two data lines")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise from row to row")
    columns = {name: table[:, header.index(name)] for name in names}
    return Run(name=path.name, time=time, columns=columns)


def fundamental(time, values, frequency=CARRIER_HZ, start=SETTLE_S, periods=PERIODS, name="run"):
    """Complex amplitude of the fundamental over whole periods from start."""
    period = 1 / frequency
    stop = start + periods * period
    slack = 1e-3 * period
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"{name}: data from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns do not cover"
            f" {start * 1e9:g} to {stop * 1e9:g} ns"
        )

    # Resample evenly, then sum against the carrier
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    samples = np.interp(grid, time, values)
    phasor = 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    if not np.isfinite(phasor):
        raise MeasurementError(f"{name}: fundamental is not finite")
    return complex(phasor)


def tone_of(run, emf=EMF, output=OUTPUT, frequency=CARRIER_HZ):
    """Incident and outgoing wave amplitudes of one tone in a run."""
    name = run.name if output == OUTPUT else f"{run.name} {output}"

    # A 50 ohm source sends half its EMF as the incident wave, and the
    # matched load's voltage is the outgoing wave.
    incident = abs(fundamental(run.time, run.columns[emf], frequency, name=name)) / 2
    outgoing = abs(fundamental(run.time, run.columns[output], frequency, name=name))
    if not incident > 0:
        raise MeasurementError(f"{name}: no tone at the input")
    return Tone(name=name, incident=incident, outgoing=outgoing)


def read_tone(path, frequency=CARRIER_HZ):
    """Incident and outgoing wave amplitudes of one single-tone run file."""
    return tone_of(read_run(path, (EMF, OUTPUT)), frequency=frequency)


def fit_cubic(tones):
    """a1 and a3 from the fundamentals of two tones of different levels."""
    if len(tones) != 2:
        raise MeasurementError(f"the fit takes two tones, not {len(tones)}")
    for tone in tones:
        if not (math.isfinite(tone.incident) and math.isfinite(tone.outgoing) and tone.incident > 0):
            raise MeasurementError(f"{tone.name}: amplitudes {tone.incident} and {tone.outgoing} cannot be fitted")
    low, high = sorted(tones, key=lambda tone: tone.incident)
    if high.incident < 1.5 * low.incident:
        raise MeasurementError(
            f"tones at {low.available_dbm:.2f} and {high.available_dbm:.2f} dBm are too close to separate a3"
        )

    # Gain at each level is a1 + 3/4 a3 A^2, a line in A^2
    gains = [tone.outgoing / tone.incident for tone in (low, high)]
    squares = [tone.incident**2 for tone in (low, high)]
    slope = (gains[1] - gains[0]) / (squares[1] - squares[0])
    a1 = gains[0] - slope * squares[0]
    a3 = slope / CUBIC_TO_FUNDAMENTAL

    for name, value in (("a1", a1), ("a3", a3)):
        if not math.isfinite(value):
            raise MeasurementError(f"fitted {name} is not finite ({value})")
    if a1 <= 0:
        raise MeasurementError(f"fitted a1 is {a1:g}, not a gain")
    return Cubic(a1=a1, a3=a3)


def noise_factor_at(path, frequency=CARRIER_HZ):
    """Noise figure in dB and noise factor at one frequency from a .noise spectrum."""
    spectrum = read_noise(path)
    figure = nf_db_at(spectrum, frequency, PORT_SOURCE_TEMPERATURE_K)
    return figure, 10 ** (figure / 10)


def compression_point(powers_dbm, gains_db, compression_db=COMPRESSION_DB):
    """Input power where the gain has fallen by compression_db from the lowest point."""
    powers = np.asarray(powers_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if len(powers) < 2 or len(powers) != len(gains):
        raise MeasurementError("the sweep needs two or more powers, each with a gain")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasurementError("the sweep holds a value that is not finite")
    order = np.argsort(powers)
    powers = powers[order]
    drop = gains[order][0] - gains[order]

    # Interpolate at the first point past the compression
    past = np.nonzero(drop >= compression_db)[0]
    if len(past) == 0:
        raise MeasurementError(
            f"no {compression_db:g} dB compression from {powers[0]:g} to {powers[-1]:g} dBm"
            f" (largest drop {np.max(drop):.3f} dB)"
        )
    index = int(past[0])
    if index == 0:
        raise MeasurementError(f"the gain is already compressed at {powers[0]:g} dBm")
    fraction = (compression_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(powers[index - 1] + fraction * (powers[index] - powers[index - 1]))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the channel model to transistor runs.")
    parser.add_argument("tones", nargs=2, help="two single-tone runs, time emf tone_out")
    parser.add_argument("noise", help=".noise spectrum, frequency inoise_spectrum")
    options = parser.parse_args(arguments)

    try:
        tones = [read_tone(path) for path in options.tones]
        for tone in tones:
            print(f"fit: {tone.name} at {tone.available_dbm:.2f} dBm, gain {tone.outgoing / tone.incident:.4f}",
                  file=sys.stderr)
        cubic = fit_cubic(tones)
        figure, factor = noise_factor_at(options.noise)
    except MeasurementError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1

    print(f"a1 = {cubic.a1:.6g}")
    print(f"a3 = {cubic.a3:.6g}")
    print(f"nf_db = {figure:.6g}")
    print(f"noise_factor = {factor:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
