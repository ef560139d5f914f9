# Channel model fit tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.fit import (  # noqa: E402
    CARRIER_HZ,
    PERIODS,
    SETTLE_S,
    Tone,
    compression_point,
    dbm_to_amplitude,
    fit_cubic,
    main,
    read_tone,
)
from rfmeas.errors import MeasurementError  # noqa: E402

A1 = 5.0
A3 = -60.0
RAMP_S = 40e-12
STEP_S = 0.2e-12
STOP_S = SETTLE_S + PERIODS / CARRIER_HZ + 20e-12


def write_tone(path, power_dbm, a1=A1, a3=A3, phase=0.7):
    # Sample unevenly, as a transient with a step limit does
    rng = np.random.default_rng(int(-power_dbm * 10))
    steps = STEP_S * rng.uniform(0.5, 1.0, size=int(2 * STOP_S / STEP_S))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= STOP_S]

    # Shape the tone as the bench does, then pass it through the cubic
    envelope = 0.5 * (1 - np.cos(np.pi * np.clip(time / RAMP_S, 0, 1)))
    emf = 2 * dbm_to_amplitude(power_dbm) * envelope * np.sin(2 * np.pi * CARRIER_HZ * time)
    incident = 0.5 * emf
    delayed = 0.5 * 2 * dbm_to_amplitude(power_dbm) * envelope * np.sin(2 * np.pi * CARRIER_HZ * time - phase)
    outgoing = a1 * delayed + a3 * delayed**3
    assert np.allclose(np.abs(incident).max(), dbm_to_amplitude(power_dbm), rtol=1e-3)

    lines = ["time emf tone_out"]
    lines += [f"{t:.9e} {e:.9e} {o:.9e}" for t, e, o in zip(time, emf, outgoing)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def tones(tmp_path):
    return [write_tone(tmp_path / "low.txt", -40.0), write_tone(tmp_path / "high.txt", -25.0)]


def test_known_cubic_recovered(tones):
    cubic = fit_cubic([read_tone(path) for path in tones])
    print(f"fitted a1 {cubic.a1:.5g} against {A1}, a3 {cubic.a3:.5g} against {A3}")
    assert cubic.a1 == pytest.approx(A1, rel=0.02)
    assert cubic.a3 == pytest.approx(A3, rel=0.02)


def test_order_of_points_does_not_matter(tones):
    forward = fit_cubic([read_tone(path) for path in tones])
    backward = fit_cubic([read_tone(path) for path in reversed(tones)])
    print(f"a1 {forward.a1:.8g} and {backward.a1:.8g}, a3 {forward.a3:.8g} and {backward.a3:.8g}")
    assert forward == backward


def test_command_line(tones, tmp_path, capsys):
    noise = tmp_path / "noise.txt"
    noise.write_text("frequency inoise_spectrum onoise_spectrum\n"
                     "5.9e10 1.2e-9 1.0e-8\n6.0e10 1.2e-9 1.0e-8\n6.1e10 1.2e-9 1.0e-8\n")
    assert main([str(tones[1]), str(tones[0]), str(noise)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["a1"]) == pytest.approx(A1, rel=0.02)
    factor = 1 + 1.2e-9**2 / (4 * 1.380649e-23 * 290 * 50)
    assert float(printed["noise_factor"]) == pytest.approx(factor, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_tone(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_tone(path)


def test_garbled_file_fails(tones):
    lines = tones[0].read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    tones[0].write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_tone(tones[0])


def test_truncated_file_fails(tones):
    text = tones[0].read_text()
    tones[0].write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError, match="truncated"):
        read_tone(tones[0])


def test_short_run_fails(tones):
    lines = tones[0].read_text().splitlines()
    tones[0].write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError, match="do not cover"):
        read_tone(tones[0])


def test_non_finite_fit_fails():
    with pytest.raises(MeasurementError):
        fit_cubic([Tone("low", 0.003, 0.015), Tone("high", 0.018, math.nan)])


def test_compression_of_a_cubic():
    powers = np.arange(-40.0, 1.0)
    amplitudes = np.array([dbm_to_amplitude(power) for power in powers])
    gains = 20 * np.log10(np.abs(A1 + 0.75 * A3 * amplitudes**2))
    point = compression_point(powers, gains)

    # Closed form against the gain at the lowest power
    target = 10 ** ((gains[0] - 1) / 20)
    amplitude = math.sqrt((A1 - target) / (0.75 * -A3))
    expected = 10 * math.log10(amplitude**2 / 100 / 1e-3)
    print(f"1 dB compression at {point:.3f} dBm, closed form {expected:.3f} dBm")
    assert point == pytest.approx(expected, abs=0.1)


def test_no_compression_fails():
    powers = np.arange(-40.0, 1.0)
    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        compression_point(powers, np.full(len(powers), 14.0))
