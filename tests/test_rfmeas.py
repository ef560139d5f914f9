# Measurement code tests

import math
import subprocess
import sys

import numpy as np
import pytest

from rfmeas_samples import (
    CASES,
    GHZ,
    ROOT,
    inoise_for_factor,
    matched_pad,
    spectrum,
    swap_ports,
    two_port,
    write_noise,
    write_s2p,
)

from rfmeas.errors import MeasurementError
from rfmeas.figures import (
    BOLTZMANN,
    b1_min,
    k_min,
    nf_db_at,
    noise_factor,
    rollett_k,
    s11_max_db,
    s21_db_at,
    s21_min_db,
    s21_peak_db,
    stability_b1,
)
from rfmeas.noise import read_noise
from rfmeas.touchstone import read_s2p

T0 = 290.0
HOT = 358.15
NF_290 = 10 * math.log10(2.0)
NF_85C = 10 * math.log10(1 + HOT / T0)
FULL_BAND = (1 * GHZ, 120 * GHZ)


def case(name):
    return CASES / name


# Half-power attenuator from ngspice


def test_attenuator_gives_k_of_1_25():
    attenuator = read_s2p(case("attenuator.s2p"))
    worst = k_min(attenuator, *FULL_BAND)
    assert worst.value == pytest.approx(1.25, abs=1e-6)
    assert round(worst.value, 2) == 1.25


def test_attenuator_b1_and_s21():
    attenuator = read_s2p(case("attenuator.s2p"))
    assert b1_min(attenuator, *FULL_BAND).value == pytest.approx(0.75, abs=1e-6)
    assert s21_db_at(attenuator, 60 * GHZ) == pytest.approx(-NF_290, abs=1e-5)


def test_attenuator_nf_at_290k():
    noise = read_noise(case("attenuator_290k_noise.txt"))
    nf = nf_db_at(noise, 60 * GHZ, source_temperature_k=0.0)
    assert nf == pytest.approx(NF_290, abs=1e-4)
    assert round(nf) == 3


def test_attenuator_nf_at_85c_through_port_sources():
    noise = read_noise(case("attenuator_85c_noise.txt"))
    nf = nf_db_at(noise, 60 * GHZ, source_temperature_k=0.0)
    assert nf == pytest.approx(NF_85C, abs=1e-4)
    assert round(nf, 2) == 3.49


def test_attenuator_nf_at_85c_through_source_resistor():
    noise = read_noise(case("attenuator_resistor_85c_noise.txt"))
    nf = nf_db_at(noise, 60 * GHZ, source_temperature_k=HOT)
    assert nf == pytest.approx(NF_85C, abs=1e-4)
    assert round(nf, 2) == 3.49


def test_attenuator_nf_at_85c_with_source_held_at_290k():
    noise = read_noise(case("attenuator_held290_85c_noise.txt"))
    assert nf_db_at(noise, 60 * GHZ, source_temperature_k=T0) == pytest.approx(NF_85C, abs=1e-4)


def test_port_sources_add_no_noise():
    # Compare the port run with the source-resistor run of the same pad at 85 C
    port = read_noise(case("attenuator_85c_noise.txt")).inoise ** 2
    resistor = read_noise(case("attenuator_resistor_85c_noise.txt")).inoise ** 2
    pad_only = 4 * BOLTZMANN * HOT * 50 * (2 - 1)
    source_share = 4 * BOLTZMANN * HOT * 50
    assert port == pytest.approx(pad_only, rel=1e-5)
    assert resistor - port == pytest.approx(source_share, rel=1e-5)


def test_cases_regenerate_from_their_decks(tmp_path):
    # Compare numbers only, because ngspice stamps each s2p with the time of the run
    subprocess.run(
        [sys.executable, str(CASES / "generate.py"), "--output", str(tmp_path)], check=True, cwd=ROOT
    )
    committed = sorted(path.name for path in CASES.glob("*") if path.suffix in (".s2p", ".txt"))
    assert committed == sorted(path.name for path in tmp_path.iterdir())
    for name in committed:
        expected = [line for line in case(name).read_text().splitlines() if not line.startswith(("!", "*"))]
        actual = [line for line in (tmp_path / name).read_text().splitlines() if not line.startswith(("!", "*"))]
        assert actual == expected, name
        print(f"regenerated {name}, {len(actual)} lines match")


# Asymmetric pad and its swapped ports


def test_asymmetric_pad_b1_is_the_hand_value():
    pad = read_s2p(case("asym_pad.s2p"))
    assert pad.s[0, 0, 0] == pytest.approx(-0.5, abs=1e-9)
    assert pad.s[0, 1, 1] == pytest.approx(0.125, abs=1e-9)
    assert b1_min(pad, *FULL_BAND).value == pytest.approx(39 / 32, abs=1e-6)
    assert k_min(pad, *FULL_BAND).value == pytest.approx(6.0, abs=1e-6)


def test_asymmetric_pad_swapped_gives_b2():
    swapped = read_s2p(case("asym_pad_swapped.s2p"))
    assert b1_min(swapped, *FULL_BAND).value == pytest.approx(0.75, abs=1e-6)
    assert k_min(swapped, *FULL_BAND).value == pytest.approx(6.0, abs=1e-6)

    pad = read_s2p(case("asym_pad.s2p"))
    np.testing.assert_allclose(swap_ports(pad.s), swapped.s, atol=1e-9)


def test_one_way_network_hand_values(tmp_path):
    # S21 = 2 and S12 = 0.1 tell the two transmission columns apart
    s = np.array([[0.3, 0.1], [2.0, 0.2]], dtype=complex)
    assert rollett_k(s) == pytest.approx(0.8896 / 0.4, abs=1e-12)
    assert stability_b1(s) == pytest.approx(1.0304, abs=1e-12)
    assert stability_b1(swap_ports(s)) == pytest.approx(0.9304, abs=1e-12)

    path = tmp_path / "amplifier.s2p"
    write_s2p(path, two_port([1, 60, 120], s))
    amplifier = read_s2p(path)
    assert s21_db_at(amplifier, 60 * GHZ) == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    assert b1_min(amplifier, *FULL_BAND).value == pytest.approx(1.0304, abs=1e-6)


# Known answers


def test_s21_is_20_log10_of_the_interpolated_value():
    # 0.4 and 0.6 either side of 60 GHz give 0.5, which is -6.02 dB (10 log10 gives -3.01)
    network = matched_pad([50, 59, 61, 70], [-0.1, -0.4, -0.6, -0.1])
    assert s21_db_at(network, 60 * GHZ) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_s21_on_a_grid_point():
    network = matched_pad([59, 60, 61], [0.5, 0.1j, 0.5])
    assert s21_db_at(network, 60 * GHZ) == pytest.approx(-20.0, abs=1e-9)


def test_nf_of_a_known_input_noise():
    # inoise^2 = 4 k T0 R is F = 2, and a 2 kT slip would read F = 1.5
    density = math.sqrt(4 * BOLTZMANN * T0 * 50)
    noise = spectrum([59, 60, 61], density)
    assert nf_db_at(noise, 60 * GHZ, source_temperature_k=0.0) == pytest.approx(NF_290, abs=1e-6)
    assert noise_factor(density, 0.0) == pytest.approx(2.0, abs=1e-9)


def test_nf_removes_the_source_share_at_its_own_temperature():
    noise = spectrum([59, 60, 61], inoise_for_factor(1 + 100 / T0, source_temperature_k=HOT))
    assert nf_db_at(noise, 60 * GHZ, source_temperature_k=HOT) == pytest.approx(
        10 * math.log10(1 + 100 / T0), abs=1e-6
    )


def test_nf_interpolates_noise_power():
    # F - 1 of 1 and 3 either side average to F = 3 in power (4.77 dB)
    noise = spectrum([59, 61], inoise_for_factor([2.0, 4.0]))
    assert nf_db_at(noise, 60 * GHZ, source_temperature_k=0.0) == pytest.approx(10 * math.log10(3.0), abs=1e-6)


def test_nf_below_the_source_share_fails():
    noise = spectrum([59, 60, 61], math.sqrt(4 * BOLTZMANN * T0 * 50))
    with pytest.raises(MeasurementError, match="below 1"):
        nf_db_at(noise, 60 * GHZ, source_temperature_k=HOT)


# Worst in band, both orders


S11_GRID = [57, 58, 59, 60, 61, 62, 63]


@pytest.mark.parametrize("worst_at", [58, 62])
def test_s11_worst_on_either_band_edge(worst_at):
    # The points outside the band are worse still and must be left out
    reflection = {57: 0.9, 58: 0.1, 59: 0.02, 60: 0.03, 61: 0.02, 62: 0.1, 63: 0.9}
    reflection[120 - worst_at] = 0.05
    reflection[worst_at] = 0.4
    network = matched_pad(S11_GRID, 0.5, [reflection[f] for f in S11_GRID])
    worst = s11_max_db(network, 58 * GHZ, 62 * GHZ)
    assert worst.value == pytest.approx(20 * math.log10(0.4), abs=1e-9)
    assert worst.frequency == pytest.approx(worst_at * GHZ)


@pytest.mark.parametrize("worst_at", [58, 62])
def test_s11_worst_on_an_interpolated_band_edge(worst_at):
    # The edges fall between points, and the value at the edge is the worst
    grid = [55, 57, 59, 61, 63, 65]
    rising = [0.1, 0.1, 0.1, 0.1, 0.3, 0.3] if worst_at == 62 else [0.3, 0.3, 0.1, 0.1, 0.1, 0.1]
    network = matched_pad(grid, 0.5, rising)
    worst = s11_max_db(network, 58 * GHZ, 62 * GHZ)
    assert worst.value == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert worst.frequency == pytest.approx(worst_at * GHZ)


@pytest.mark.parametrize("least_at", [57, 64])
def test_s21_least_on_either_band_edge(least_at):
    # The points outside the band are lower still and must be left out
    grid = [56, 57, 59, 60, 62, 64, 65]
    transmission = {56: 0.1, 57: 4.0, 59: 5.0, 60: 5.0, 62: 5.0, 64: 4.0, 65: 0.1}
    transmission[121 - least_at] = 3.5
    transmission[least_at] = 2.0
    network = matched_pad(grid, [transmission[f] for f in grid])
    least = s21_min_db(network, 57 * GHZ, 64 * GHZ)
    assert least.value == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert least.frequency == pytest.approx(least_at * GHZ)


def test_s21_least_on_an_interpolated_band_edge():
    # 57 GHz falls between 56 and 58 GHz, where |S21| is 1 and 3
    network = matched_pad([56, 58, 60, 62, 64, 66], [1.0, 3.0, 5.0, 5.0, 4.0, 4.0])
    least = s21_min_db(network, 57 * GHZ, 64 * GHZ)
    assert least.value == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert least.frequency == pytest.approx(57 * GHZ)


@pytest.mark.parametrize("peak_at", [58, 63])
def test_s21_peak_in_band_either_side(peak_at):
    # The point at 70 GHz is higher and outside the band
    grid = [50, 58, 60, 63, 64, 70]
    transmission = {50: 1.0, 58: 3.0, 60: 3.5, 63: 3.0, 64: 2.0, 70: 9.0}
    transmission[peak_at] = 6.0
    network = matched_pad(grid, [transmission[f] for f in grid])
    peak = s21_peak_db(network, 57 * GHZ, 64 * GHZ)
    assert peak.value == pytest.approx(20 * math.log10(6.0), abs=1e-9)
    assert peak.frequency == pytest.approx(peak_at * GHZ)


def test_s21_band_figures_fail_where_the_band_is_not_covered():
    network = matched_pad([58, 60, 64], 2.0)
    with pytest.raises(MeasurementError, match="do not cover"):
        s21_min_db(network, 57 * GHZ, 64 * GHZ)
    with pytest.raises(MeasurementError, match="do not cover"):
        s21_peak_db(network, 57 * GHZ, 64 * GHZ)


def test_s21_of_exactly_zero_in_band_is_not_finite():
    network = matched_pad([57, 60, 64], [2.0, 0.0, 2.0])
    with pytest.raises(MeasurementError, match="not finite"):
        s21_min_db(network, 57 * GHZ, 64 * GHZ)
    with pytest.raises(MeasurementError, match="not finite"):
        s21_peak_db(network, 57 * GHZ, 64 * GHZ)


@pytest.mark.parametrize("worst_index", [0, -1])
def test_k_and_b1_least_first_or_last_in_band(worst_index):
    # S21 = 0.5 gives K = 2.125 and B1 = 0.9375, S21 = 0.3 gives K = 5.60, and
    # the point at 125 GHz is outside the band and worse than both
    grid = [1, 30, 60, 90, 120, 125]
    transmission = [0.3, 0.3, 0.3, 0.3, 0.3, 0.9]
    transmission[[0, 4][worst_index]] = 0.5
    transmission[[4, 0][worst_index]] = 0.35
    network = matched_pad(grid, transmission)
    expected_frequency = [1, 120][worst_index] * GHZ

    worst_k = k_min(network, *FULL_BAND)
    assert worst_k.value == pytest.approx((1 + 0.5**4) / (2 * 0.5**2), abs=1e-9)
    assert worst_k.frequency == pytest.approx(expected_frequency)

    worst_b1 = b1_min(network, *FULL_BAND)
    assert worst_b1.value == pytest.approx(1 - 0.5**4, abs=1e-9)
    assert worst_b1.frequency == pytest.approx(expected_frequency)


# Figures from data that cannot give them


def test_band_not_covered_fails():
    network = matched_pad([58, 60, 120], 0.5, 0.1)
    with pytest.raises(MeasurementError, match="do not cover"):
        s11_max_db(network, 57 * GHZ, 64 * GHZ)
    with pytest.raises(MeasurementError, match="do not cover"):
        k_min(network, *FULL_BAND)
    with pytest.raises(MeasurementError, match="do not cover"):
        s21_db_at(matched_pad([61, 62], 0.5), 60 * GHZ)
    with pytest.raises(MeasurementError, match="do not cover"):
        nf_db_at(spectrum([55, 59], 1e-9), 60 * GHZ, source_temperature_k=0.0)


def test_k_of_a_one_way_network_is_not_finite():
    network = matched_pad([1, 60, 120], [0.5, 0.0, 0.5])
    with pytest.raises(MeasurementError, match="not finite"):
        k_min(network, *FULL_BAND)


def test_s11_of_exactly_zero_is_not_finite():
    network = matched_pad([57, 60, 64], 0.5, 0.0)
    with pytest.raises(MeasurementError, match="not finite"):
        s11_max_db(network, 57 * GHZ, 64 * GHZ)


# Broken Touchstone files


def attenuator_text():
    return case("attenuator.s2p").read_text()


def cut_last_line(text, keep):
    """Keep the first characters of the last line, or with keep < 0 drop its last -keep."""
    start = text.rstrip("\n").rfind("\n") + 1
    return text[: start + keep] if keep >= 0 else text[:keep]


def test_touchstone_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_s2p(tmp_path / "rf_trim.s2p")


@pytest.mark.parametrize("content", ["", "\n\n  \n"])
def test_touchstone_empty_fails(tmp_path, content):
    path = tmp_path / "rf_trim.s2p"
    path.write_text(content)
    with pytest.raises(MeasurementError, match="empty"):
        read_s2p(path)


def test_touchstone_header_only_fails(tmp_path):
    path = tmp_path / "rf_trim.s2p"
    text = attenuator_text()
    path.write_text("\n".join(line for line in text.splitlines() if line.startswith(("!", "#"))) + "\n")
    with pytest.raises(MeasurementError, match="no data"):
        read_s2p(path)


@pytest.mark.parametrize("keep", [3, 14, 20, 60, -10, -8, -3, -1])
def test_touchstone_truncated_in_the_last_line_fails(tmp_path, keep):
    # Cut inside a number, between numbers and just before the newline
    path = tmp_path / "rf_trim.s2p"
    path.write_text(cut_last_line(attenuator_text(), keep))
    with pytest.raises(MeasurementError):
        read_s2p(path)


def test_touchstone_truncated_at_a_line_end_reads_short(tmp_path):
    # Only the band check can see this cut, so the figures over 1 to 120 GHz must fail
    path = tmp_path / "rf_trim.s2p"
    path.write_text(cut_last_line(attenuator_text(), 0))
    network = read_s2p(path)
    assert network.points == 17
    with pytest.raises(MeasurementError, match="do not cover"):
        k_min(network, *FULL_BAND)


@pytest.mark.parametrize(
    "old, new",
    [
        ("7.071068e-01", "7.07x068e-01"),
        ("7.071068e-01", "nan"),
        ("7.071068e-01", "-inf"),
        ("7.071068e-01", "7.071068e-01 0.0"),
        ("   7.071068e-01", ""),
        ("# Hz S RI R 50", "# Hz Y RI R 50"),
        ("# Hz S RI R 50", "# Hz S RI R 75"),
        ("# Hz S RI R 50", "# Hz S RI"),
        ("# Hz S RI R 50", "# Hz S RI R 50 foo"),
        ("# Hz S RI R 50", "!# Hz S RI R 50"),
        ("# Hz S RI R 50", "# Hz S RI R 50\n# Hz S RI R 50"),
        ("# Hz S RI R 50", "[Version] 2.0\n# Hz S RI R 50"),
        (" 8.000000e+09", " 1.000000e+09"),
    ],
)
def test_touchstone_garbled_fails(tmp_path, old, new):
    text = attenuator_text()
    lines = text.splitlines(keepends=True)
    target = next(index for index, line in enumerate(lines) if old in line and not line.startswith("!"))
    lines[target] = lines[target].replace(old, new, 1)
    path = tmp_path / "rf_trim.s2p"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError):
        read_s2p(path)


def test_touchstone_binary_fails(tmp_path):
    path = tmp_path / "rf_trim.s2p"
    path.write_bytes(np.random.default_rng(7).integers(0, 256, 4000, dtype=np.uint8).tobytes())
    with pytest.raises(MeasurementError):
        read_s2p(path)


@pytest.mark.parametrize("change", ["value", "length"])
def test_touchstone_disagreement_with_scikit_rf_fails(monkeypatch, change):
    # Stand in a parser that slips one value or drops the last point
    import rfmeas.touchstone

    class SlippedTouchstone(rfmeas.touchstone.Touchstone):
        def get_sparameter_arrays(self):
            frequency, s = super().get_sparameter_arrays()
            if change == "value":
                s = s.copy()
                s[5, 1, 0] = 0.707
                return frequency, s
            return frequency[:-1], s[:-1]

    monkeypatch.setattr(rfmeas.touchstone, "Touchstone", SlippedTouchstone)
    with pytest.raises(MeasurementError, match="scikit-rf"):
        read_s2p(case("attenuator.s2p"))


def test_touchstone_magnitude_angle_agrees(tmp_path):
    # The line check and scikit-rf must agree on a file in MA format too
    path = tmp_path / "pad.s2p"
    path.write_text(
        "# GHz S MA R 50\n"
        "1 0.5 180 0.25 0 0.25 0 0.125 0\n"
        "120 0.5 180 0.25 0 0.25 0 0.125 0\n"
    )
    pad = read_s2p(path)
    assert b1_min(pad, *FULL_BAND).value == pytest.approx(39 / 32, abs=1e-9)


# Broken noise files


def noise_text():
    return case("attenuator_85c_noise.txt").read_text()


def test_noise_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_noise(tmp_path / "rf_noise.txt")


def test_noise_empty_fails(tmp_path):
    path = tmp_path / "rf_noise.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_noise(path)


def test_noise_header_only_fails(tmp_path):
    path = tmp_path / "rf_noise.txt"
    path.write_text(" frequency       inoise_spectrum onoise_spectrum\n")
    with pytest.raises(MeasurementError, match="no data"):
        read_noise(path)


@pytest.mark.parametrize("keep", [5, 20, 35, -1])
def test_noise_truncated_in_the_last_line_fails(tmp_path, keep):
    path = tmp_path / "rf_noise.txt"
    path.write_text(cut_last_line(noise_text(), keep))
    with pytest.raises(MeasurementError):
        read_noise(path)


@pytest.mark.parametrize(
    "old, new",
    [
        (" frequency       inoise_spectrum onoise_spectrum", ""),
        (" frequency       inoise_spectrum onoise_spectrum", " frequency inoise_spectrum frequency onoise_spectrum"),
        (" frequency       inoise_spectrum onoise_spectrum", " frequency       onoise_spectrum"),
        (" frequency       inoise_spectrum onoise_spectrum", " inoise_spectrum onoise_spectrum frequency"),
        ("9.94463944e-10", "9.9446394e-1O"),
        ("9.94463944e-10", "nan"),
        ("9.94463944e-10", "-9.94463944e-10"),
        ("9.94463944e-10", ""),
        (" 5.60000000e+10", " 5.50000000e+10"),
    ],
)
def test_noise_garbled_fails(tmp_path, old, new):
    lines = noise_text().splitlines(keepends=True)
    target = next(index for index, line in enumerate(lines) if old in line and not line.startswith("*"))
    lines[target] = lines[target].replace(old, new, 1)
    path = tmp_path / "rf_noise.txt"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError):
        read_noise(path)


def test_noise_written_by_the_sample_writer_reads_back(tmp_path):
    path = tmp_path / "rf_noise.txt"
    write_noise(path, spectrum([55, 60, 65], inoise_for_factor(4.0)))
    noise = read_noise(path)
    assert nf_db_at(noise, 60 * GHZ, source_temperature_k=0.0) == pytest.approx(10 * math.log10(4.0), abs=1e-6)
