# Gain, match, stability and noise figures

import math
from dataclasses import dataclass

import numpy as np

from rfmeas.errors import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE_K = 290.0
SOURCE_OHMS = 50.0

# Grid frequencies are printed to seven digits, so a band edge that misses the
# first or last point by less than this fraction still counts as covered.
EDGE_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Worst:
    value: float
    frequency: float


def covered_band(frequency, start, stop, name):
    if stop < start:
        raise MeasurementError(f"{name}: band {start:g} to {stop:g} Hz runs backwards")
    slack = EDGE_TOLERANCE * max(abs(start), abs(stop))
    if start < frequency[0] - slack or stop > frequency[-1] + slack:
        raise MeasurementError(
            f"{name}: data from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
            f" do not cover {start / 1e9:g} to {stop / 1e9:g} GHz"
        )
    return max(start, frequency[0]), min(stop, frequency[-1])


def interpolate(frequency, values, points):
    flat = values.reshape(len(frequency), -1)
    columns = [
        np.interp(points, frequency, column.real) + 1j * np.interp(points, frequency, column.imag)
        for column in flat.T
    ]
    return np.stack(columns, axis=-1).reshape((len(points),) + values.shape[1:])


def band_samples(frequency, values, start, stop, name):
    """Grid points inside the band plus both edges, interpolated where they fall between points."""
    start, stop = covered_band(frequency, start, stop, name)
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate(([start], frequency[inside], [stop]))
    return points, interpolate(frequency, values, points)


def finite(value, what, name):
    if not math.isfinite(value):
        raise MeasurementError(f"{name}: {what} is not finite ({value})")
    return float(value)


def s21_db_at(network, frequency):
    start, _ = covered_band(network.frequency, frequency, frequency, network.name)
    s21 = interpolate(network.frequency, network.s[:, 1, 0], np.array([start]))[0]
    with np.errstate(divide="ignore"):
        return finite(20.0 * np.log10(abs(s21)), "S21 in dB", network.name)


def band_db(network, row, column, start, stop, pick, what, every_point=False):
    """An extreme of one S-parameter in dB over a band, and where it falls."""
    points, values = band_samples(network.frequency, network.s[:, row, column], start, stop, network.name)
    with np.errstate(divide="ignore"):
        decibels = 20.0 * np.log10(np.abs(values))
    if every_point and not np.all(np.isfinite(decibels)):
        raise MeasurementError(f"{network.name}: {what} is not finite in the band")
    index = int(pick(decibels))
    return Worst(finite(decibels[index], what, network.name), float(points[index]))


def s11_max_db(network, start, stop):
    return band_db(network, 0, 0, start, stop, np.argmax, "S11 in dB")


def s21_min_db(network, start, stop):
    """Least S21 in dB over a band, and where it falls."""
    return band_db(network, 1, 0, start, stop, np.argmin, "S21 in dB")


def s21_peak_db(network, start, stop):
    """Largest S21 in dB over a band, and where it falls."""
    return band_db(network, 1, 0, start, stop, np.argmax, "S21 in dB", every_point=True)


def determinant(s):
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    s = np.asarray(s)
    numerator = 1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(determinant(s)) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2 * abs(s[..., 0, 1] * s[..., 1, 0]))


def stability_b1(s):
    s = np.asarray(s)
    return 1 + abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 - abs(determinant(s)) ** 2


def band_minimum(network, start, stop, function, what):
    points, s = band_samples(network.frequency, network.s, start, stop, network.name)
    values = function(s)
    if not np.all(np.isfinite(values)):
        index = int(np.argmax(~np.isfinite(values)))
        raise MeasurementError(f"{network.name}: {what} is not finite at {points[index] / 1e9:g} GHz")
    index = int(np.argmin(values))
    return Worst(float(values[index]), float(points[index]))


def k_min(network, start, stop):
    return band_minimum(network, start, stop, rollett_k, "K")


def b1_min(network, start, stop):
    return band_minimum(network, start, stop, stability_b1, "B1")


def noise_factor(inoise, source_temperature_k, resistance=SOURCE_OHMS):
    """Noise factor for a source at 290 K from the noise referred to the source EMF.

    source_temperature_k is the temperature at which the run's own source
    resistor made noise, 0 K for an ngspice port source, which is noiseless.
    """
    if source_temperature_k < 0:
        raise MeasurementError(f"source temperature {source_temperature_k} K is below zero")
    added = np.asarray(inoise) ** 2 - 4 * BOLTZMANN * source_temperature_k * resistance
    return 1 + added / (4 * BOLTZMANN * REFERENCE_TEMPERATURE_K * resistance)


def nf_db_at(spectrum, frequency, source_temperature_k, resistance=SOURCE_OHMS):
    start, _ = covered_band(spectrum.frequency, frequency, frequency, spectrum.name)

    # Interpolate the noise power, not the voltage density
    power = np.interp(start, spectrum.frequency, spectrum.inoise**2)
    factor = noise_factor(math.sqrt(power), source_temperature_k, resistance)

    # A factor below one means the source's share was taken at the wrong
    # temperature, for example a noisy source resistor treated as a port.
    if factor < 1 - 1e-5:
        raise MeasurementError(
            f"{spectrum.name}: noise factor {factor:.4f} is below 1 with the source at {source_temperature_k:g} K"
        )
    return finite(10.0 * math.log10(max(factor, 1.0)), "NF in dB", spectrum.name)
