# Channel model fit tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rfmeas_samples import two_port, write_s2p  # noqa: E402

from model.fit import (  # noqa: E402
    BAND_START_HZ,
    Cubic,
    BAND_STOP_HZ,
    CARRIER_HZ,
    PERIODS,
    SETTLE_S,
    Tone,
    amplitude_to_dbm,
    compression_point,
    dbm_to_amplitude,
    fit_cubic,
    fit_resonance,
    high_tone_dbm,
    main,
    read_band,
    read_tone,
)
from rfmeas.errors import MeasurementError  # noqa: E402

A1 = 5.0
A3 = -60.0
RAMP_S = 40e-12
STEP_S = 0.2e-12
STOP_S = SETTLE_S + PERIODS / CARRIER_HZ + 20e-12


def write_tone(path, power_dbm, a1=A1, a3=A3, a5=0.0, phase=0.7):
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
    outgoing = a1 * delayed + a3 * delayed**3 + a5 * delayed**5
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


def test_cubic_gain_drops_one_db_at_its_closed_form():
    cubic = Cubic(A1, A3)
    point = cubic.compression_dbm()
    drop = cubic.gain_db(-80.0) - cubic.gain_db(point)
    print(f"closed form {point:.3f} dBm, gain drop there {drop:.4f} dB")
    assert drop == pytest.approx(1.0, abs=1e-3)


def test_cubic_gain_matches_the_swept_point():
    cubic = Cubic(A1, A3)
    powers = np.arange(-40.0, 1.0)
    point = compression_point(powers, [cubic.gain_db(power) for power in powers])
    print(f"swept {point:.3f} dBm, closed form {cubic.compression_dbm():.3f} dBm")
    assert point == pytest.approx(cubic.compression_dbm(), abs=0.25)


def test_no_compression_fails():
    powers = np.arange(-40.0, 1.0)
    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        compression_point(powers, np.full(len(powers), 14.0))


# Band-pass fit

CENTRE_HZ = 58.7e9
Q = 3.4
PEAK = 5.5
BAND_GHZ = np.linspace(BAND_START_HZ, BAND_STOP_HZ, 81) / 1e9


def resonance_s21(frequency_ghz, centre=CENTRE_HZ, q=Q, peak=PEAK):
    frequency = np.asarray(frequency_ghz) * 1e9
    return peak / (1 + 1j * q * (frequency / centre - centre / frequency))


def write_resonance(path, frequency_ghz=BAND_GHZ):
    s = np.zeros((len(frequency_ghz), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2
    s[:, 1, 1] = 0.3
    s[:, 0, 1] = 0.01
    s[:, 1, 0] = resonance_s21(frequency_ghz)
    write_s2p(path, two_port(frequency_ghz, s))
    return path


def test_known_resonance_recovered(tmp_path):
    resonance = read_band(write_resonance(tmp_path / "band.s2p"), BAND_START_HZ, BAND_STOP_HZ)
    print(f"centre {resonance.centre / 1e9:.4f} GHz, Q {resonance.q:.4f}, peak {resonance.peak:.4f}")
    assert resonance.centre == pytest.approx(CENTRE_HZ, rel=0.02)
    assert resonance.q == pytest.approx(Q, rel=0.02)
    assert resonance.peak == pytest.approx(PEAK, rel=0.02)
    assert resonance.gain(CENTRE_HZ) == pytest.approx(PEAK, rel=0.02)


def test_order_of_band_points_does_not_matter():
    # Ripple keeps the fit from being exact
    magnitude = np.abs(resonance_s21(BAND_GHZ)) * (1 + 0.03 * np.sin(BAND_GHZ))
    rising = fit_resonance(BAND_GHZ * 1e9, magnitude)
    falling = fit_resonance(BAND_GHZ[::-1] * 1e9, magnitude[::-1])
    print(f"centre {rising.centre:.10g} and {falling.centre:.10g} Hz, Q {rising.q:.10g} and {falling.q:.10g}")
    assert rising == falling


def test_band_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_band(tmp_path / "absent.s2p", BAND_START_HZ, BAND_STOP_HZ)


def test_band_empty_file_fails(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_band(path, BAND_START_HZ, BAND_STOP_HZ)


def test_band_garbled_file_fails(tmp_path):
    path = write_resonance(tmp_path / "band.s2p")
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_band(path, BAND_START_HZ, BAND_STOP_HZ)


def test_flat_band_fails():
    with pytest.raises(MeasurementError):
        fit_resonance(BAND_GHZ * 1e9, np.full(len(BAND_GHZ), 5.0))


# Compression fit

# A quintic whose gain falls faster than a cubic's, as the transistors' does
QUINTIC_A3 = -380.0
QUINTIC_A5 = -2.0e5


def quintic_compression_dbm():
    # Bisect the describing function a1 + 3/4 a3 A^2 + 5/8 a5 A^4
    low, high = 1e-4, 1.0
    for _ in range(100):
        amplitude = math.sqrt(low * high)
        gain = A1 + 0.75 * QUINTIC_A3 * amplitude**2 + 0.625 * QUINTIC_A5 * amplitude**4
        if gain / A1 > 10 ** (-1 / 20):
            low = amplitude
        else:
            high = amplitude
    return amplitude_to_dbm(math.sqrt(low * high))


def test_placed_tone_gives_compression_point(tmp_path):
    high_dbm = high_tone_dbm(20 * math.log10(A1))
    paths = [
        write_tone(tmp_path / "low.txt", -40.0, a3=QUINTIC_A3, a5=QUINTIC_A5),
        write_tone(tmp_path / "high.txt", high_dbm, a3=QUINTIC_A3, a5=QUINTIC_A5),
    ]
    cubic = fit_cubic([read_tone(path) for path in paths])
    fitted = cubic.compression_dbm()
    expected = quintic_compression_dbm()
    print(f"high tone at {high_dbm:.2f} dBm, 1 dB compression of the cubic at {fitted:.3f} dBm,"
          f" of the quintic at {expected:.3f} dBm")
    assert fitted == pytest.approx(expected, abs=0.15)


def test_cubic_that_never_compresses_fails():
    cubic = fit_cubic([Tone("low", 0.003, 0.015), Tone("high", 0.03, 0.16)])
    with pytest.raises(MeasurementError, match="never compresses"):
        cubic.compression_dbm()
