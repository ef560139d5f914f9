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
from rfmeas.figures import band_samples, nf_db_at  # noqa: E402
from rfmeas.noise import read_noise  # noqa: E402
from rfmeas.text import read_columns  # noqa: E402
from rfmeas.touchstone import read_s2p  # noqa: E402

CARRIER_HZ = 60e9
SOURCE_OHMS = 50.0
SCALE = "time"
EMF = "emf"
OUTPUT = "tone_out"

# Window of the Fourier sum
# At tt and slow_hot the gain of a tone near 1 dB compression changed by
# 0.01 dB between sums that started at 0.4 and at 0.7 ns, and that of a
# -30 dBm tone by 0.001 dB, so the sum starts at 0.4 ns.
SETTLE_S = 0.4e-9
PERIODS = 36
SAMPLES_PER_PERIOD = 64

# Port sources make no noise in .noise, so the whole input noise is the
# circuit's own.
PORT_SOURCE_TEMPERATURE_K = 0.0

# Cubic term of sin^3: a3 x^3 puts 3/4 a3 A^3 into the fundamental.
CUBIC_TO_FUNDAMENTAL = 0.75

COMPRESSION_DB = 1.0

# Output level of the high tone at the small-signal gain
# The first drawn core's transistors compressed by 1 dB at an output of
# -6.4 dBm at tt, -6.5 dBm at slow_hot and -6.2 dBm at fast_cold. A cubic
# through a tone placed 1.2 to 1.5 dB above that output gave their input
# compression point within 0.1 dB at all three corners, where one through a
# -25 dBm tone was 0.64 dB (tt) and 0.51 dB (slow_hot) optimistic. The
# present core compresses near -8.6 dBm (tt) and -8.1 dBm (slow_hot), and
# the same tone keeps the model within 0.15 dB of a transistor sweep there.
HIGH_OUTPUT_DBM = -5.0

# Band of the resonance fit
BAND_START_HZ = 50e9
BAND_STOP_HZ = 70e9

# A flatter response leaves its centre undecided.
MINIMUM_Q = 0.5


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

    def compression_dbm(self, compression_db=COMPRESSION_DB):
        """Available input power where the fundamental's gain has fallen by compression_db."""
        ratio = self.a3 / self.a1
        if not ratio < 0:
            raise MeasurementError(f"a3/a1 of {ratio:g} per V^2 never compresses")
        square = (10 ** (-compression_db / 20) - 1) / (CUBIC_TO_FUNDAMENTAL * ratio)
        return amplitude_to_dbm(math.sqrt(square))

    def gain_db(self, power_dbm):
        """Gain of the fundamental at an available input power."""
        amplitude = dbm_to_amplitude(power_dbm)
        return 20 * math.log10(abs(self.a1 * (1 + CUBIC_TO_FUNDAMENTAL * self.a3 / self.a1 * amplitude**2)))


@dataclass(frozen=True)
class Resonance:
    centre: float
    q: float
    peak: float

    def gain(self, frequency):
        """Magnitude of the band-pass response."""
        frequency = np.asarray(frequency, dtype=float)
        detuning = frequency / self.centre - self.centre / frequency
        return self.peak / np.sqrt(1 + (self.q * detuning) ** 2)

    @property
    def peak_db(self):
        return 20 * math.log10(self.peak)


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


def high_tone_dbm(gain_db):
    """Available power of the high tone for a small-signal gain in dB."""
    return HIGH_OUTPUT_DBM - gain_db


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


def fit_resonance(frequency, magnitude, name="points"):
    """Centre, Q and peak of a parallel resonance through points of |S21|."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise MeasurementError(f"{name}: frequencies and magnitudes do not pair up")
    if len(frequency) < 5:
        raise MeasurementError(f"{name}: {len(frequency)} points, the fit takes five or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError(f"{name}: a point is not finite")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasurementError(f"{name}: frequencies and magnitudes must be above zero")
    order = np.argsort(frequency, kind="stable")
    frequency = frequency[order]
    magnitude = magnitude[order]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: a frequency is repeated")

    # Solve for 1/|H|^2 = c0 + c1 (f/fm)^2 + c2 (fm/f)^2
    # Each row is scaled by |H|^2, so the residuals are relative errors in
    # power rather than in 1/|H|^2, which would let the skirts outweigh the
    # peak.
    middle = math.sqrt(frequency[0] * frequency[-1])
    power = magnitude**2
    basis = np.stack([np.ones_like(frequency), (frequency / middle) ** 2, (middle / frequency) ** 2], axis=1)
    solution, _, rank, _ = np.linalg.lstsq(basis * power[:, None], np.ones_like(frequency), rcond=None)
    if rank < 3:
        raise MeasurementError(f"{name}: the points do not separate centre, Q and peak")
    constant, rising, falling = (float(value) for value in solution)
    if not (rising > 0 and falling > 0):
        raise MeasurementError(f"{name}: |S21| has no resonance to fit (coefficients {rising:.4g}, {falling:.4g})")

    # Back to centre, Q and peak
    slope = math.sqrt(rising * falling)
    inverse_peak = constant + 2 * slope
    if not inverse_peak > 0:
        raise MeasurementError(f"{name}: the fit has no finite peak")
    centre = middle * (falling / rising) ** 0.25
    peak = 1 / math.sqrt(inverse_peak)
    q = math.sqrt(slope) * peak
    if not (math.isfinite(centre) and math.isfinite(q) and math.isfinite(peak)):
        raise MeasurementError(f"{name}: fit is not finite")
    if q < MINIMUM_Q:
        raise MeasurementError(f"{name}: fitted Q of {q:.3g} is too flat to place a centre")
    if not frequency[0] <= centre <= frequency[-1]:
        raise MeasurementError(
            f"{name}: fitted centre {centre / 1e9:.3f} GHz lies outside the points"
            f" from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
        )
    return Resonance(centre=centre, q=q, peak=peak)


def fit_band(network, start, stop):
    """Resonance fitted to a network's |S21| from start to stop."""
    points, s21 = band_samples(network.frequency, network.s[:, 1, 0], start, stop, network.name)
    return fit_resonance(points, np.abs(s21), network.name)


def read_band(path, start, stop):
    """Resonance fitted to the |S21| of a Touchstone file from start to stop."""
    return fit_band(read_s2p(path), start, stop)


def model_cubic(resonance, cubic):
    """The model's a1 and a3 at the peak, with the tones' share of cubic to linear."""
    return Cubic(a1=resonance.peak, a3=resonance.peak * cubic.a3 / cubic.a1)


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
    parser.add_argument("--s2p", help="Touchstone file of the same circuit, for the band-pass fit")
    options = parser.parse_args(arguments)

    try:
        tones = [read_tone(path) for path in options.tones]
        for tone in tones:
            print(f"fit: {tone.name} at {tone.available_dbm:.2f} dBm, gain {tone.outgoing / tone.incident:.4f}",
                  file=sys.stderr)
        cubic = fit_cubic(tones)
        figure, factor = noise_factor_at(options.noise)
        resonance = read_band(options.s2p, BAND_START_HZ, BAND_STOP_HZ) if options.s2p else None
    except MeasurementError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1

    # Scale the cubic to the peak when there is a band
    if resonance:
        cubic = model_cubic(resonance, cubic)
        print(f"centre_ghz = {resonance.centre / 1e9:.6g}")
        print(f"q = {resonance.q:.6g}")
        print(f"peak_db = {resonance.peak_db:.6g}")
    print(f"a1 = {cubic.a1:.6g}")
    print(f"a3 = {cubic.a3:.6g}")
    print(f"nf_db = {figure:.6g}")
    print(f"noise_factor = {factor:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
