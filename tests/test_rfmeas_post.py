# Post script tests

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from rfmeas_samples import CASES, ROOT, inoise_for_factor, matched_pad, spectrum, write_noise, write_s2p

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NAMES = [
    "s21_60g_db",
    "nf_60g_db",
    "s21_57_64g_db",
    "s21_57_64g_ghz",
    "s21_peak_db",
    "s21_peak_ghz",
    "s11_58_62g_db",
    "s11_58_62g_ghz",
    "s11_57_64g_db",
    "s11_57_64g_ghz",
    "k_min",
    "k_min_ghz",
    "b1_min",
    "b1_min_ghz",
    "k_min_code0",
    "k_min_code0_ghz",
    "b1_min_code0",
    "b1_min_code0_ghz",
    "s21_stored_db",
    "nf_stored_db",
    "s11_stored_db",
]
FILES = ["rf_trim.s2p", "rf_code0.s2p", "rf_noise.txt", "rf_stored.s2p", "rf_stored_noise.txt"]
BENCH_GRID = np.linspace(1, 120, 239)


def run_post(folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, "-m", "rfmeas.post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    print(result.stdout + result.stderr)
    return result


def figures_of(result):
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
        else:
            assert line.startswith("rfmeas: "), f"stray line {line!r}"
    return figures


def assert_failed_quietly(result):
    assert result.returncode != 0
    for line in (result.stdout + result.stderr).splitlines():
        assert not FIGURE.match(line), f"figure printed on failure: {line!r}"
    assert "rfmeas: error:" in result.stderr


@pytest.fixture
def case_run(tmp_path):
    # Attenuator trimmed, asymmetric pad at code 0, attenuator noise at 85 C
    shutil.copy(CASES / "attenuator.s2p", tmp_path / "rf_trim.s2p")
    shutil.copy(CASES / "asym_pad.s2p", tmp_path / "rf_code0.s2p")
    shutil.copy(CASES / "attenuator_85c_noise.txt", tmp_path / "rf_noise.txt")
    # Swapped pad and attenuator noise at 290 K at the stored code
    shutil.copy(CASES / "asym_pad_swapped.s2p", tmp_path / "rf_stored.s2p")
    shutil.copy(CASES / "attenuator_290k_noise.txt", tmp_path / "rf_stored_noise.txt")
    return tmp_path


def bench_like_run(folder):
    # Flat pads on the bench's 0.5 GHz grid with a worst point planted in each band
    trim = matched_pad(BENCH_GRID, 0.25, 0.05)
    trim.s[BENCH_GRID == 14.5, 0, 1] = trim.s[BENCH_GRID == 14.5, 1, 0] = 0.5
    trim.s[BENCH_GRID == 61.5, 0, 0] = 0.2
    trim.s[BENCH_GRID == 63.5, 0, 0] = -0.3j
    trim.s[BENCH_GRID == 62.5, 1, 0] = 0.2
    code0 = matched_pad(BENCH_GRID, 0.25, 0.05)
    code0.s[BENCH_GRID == 100.0, 0, 1] = code0.s[BENCH_GRID == 100.0, 1, 0] = 0.55
    write_s2p(folder / "rf_trim.s2p", trim)
    write_s2p(folder / "rf_code0.s2p", code0)
    write_noise(folder / "rf_noise.txt", spectrum(np.linspace(55, 65, 21), inoise_for_factor(4.0)))

    # Stored code: more gain, less noise and a worse match than trimmed, so a swap shows
    stored = matched_pad(BENCH_GRID, 0.4, 0.05)
    stored.s[BENCH_GRID == 59.0, 0, 0] = 0.25j
    stored.s[BENCH_GRID == 57.0, 0, 0] = 0.6
    write_s2p(folder / "rf_stored.s2p", stored)
    write_noise(folder / "rf_stored_noise.txt", spectrum(np.linspace(55, 65, 21), inoise_for_factor(2.5)))


# Good runs


def test_post_on_the_ngspice_cases(case_run):
    result = run_post(case_run)
    assert result.returncode == 0
    figures = figures_of(result)
    assert sorted(figures) == sorted(NAMES)
    assert figures["s21_60g_db"] == pytest.approx(-10 * math.log10(2), abs=1e-4)
    assert figures["nf_60g_db"] == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-4)
    assert figures["s11_58_62g_db"] < -150
    assert figures["k_min"] == pytest.approx(1.25, abs=1e-5)
    assert figures["b1_min"] == pytest.approx(0.75, abs=1e-5)
    assert figures["k_min_code0"] == pytest.approx(6.0, abs=1e-5)
    assert figures["b1_min_code0"] == pytest.approx(39 / 32, abs=1e-5)
    assert figures["nf_stored_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert "rfmeas: read rf_trim.s2p, 18 points" in result.stdout


def test_post_on_a_bench_like_grid(tmp_path):
    bench_like_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = figures_of(result)
    k_planted = (1 - 2 * 0.05**2 + (0.5**2 - 0.05**2) ** 2) / (2 * 0.5**2)
    b1_planted = 1 - (0.5**2 - 0.05**2) ** 2
    expected = {
        "s21_60g_db": 20 * math.log10(0.25),
        "nf_60g_db": 10 * math.log10(4.0),
        "s21_57_64g_db": 20 * math.log10(0.2),
        "s21_57_64g_ghz": 62.5,
        "s21_peak_db": 20 * math.log10(0.5),
        "s21_peak_ghz": 14.5,
        "s11_58_62g_db": 20 * math.log10(0.2),
        "s11_58_62g_ghz": 61.5,
        "s11_57_64g_db": 20 * math.log10(0.3),
        "s11_57_64g_ghz": 63.5,
        "k_min": k_planted,
        "k_min_ghz": 14.5,
        "b1_min": b1_planted,
        "b1_min_ghz": 14.5,
        "k_min_code0_ghz": 100,
        "b1_min_code0_ghz": 100,
        "s21_stored_db": 20 * math.log10(0.4),
        "nf_stored_db": 10 * math.log10(2.5),
        "s11_stored_db": 20 * math.log10(0.25),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


# Broken runs


@pytest.mark.parametrize("name", FILES)
def test_post_missing_file_fails(case_run, name):
    (case_run / name).unlink()
    assert_failed_quietly(run_post(case_run))


@pytest.mark.parametrize("name", FILES)
def test_post_empty_file_fails(case_run, name):
    (case_run / name).write_text("")
    assert_failed_quietly(run_post(case_run))


@pytest.mark.parametrize("name", FILES)
def test_post_file_cut_inside_a_line_fails(case_run, name):
    path = case_run / name
    path.write_text(path.read_text()[:-40])
    assert_failed_quietly(run_post(case_run))


@pytest.mark.parametrize("name", ["rf_trim.s2p", "rf_code0.s2p"])
def test_post_file_cut_at_a_line_end_fails(case_run, name):
    # The sweep stops at 113 GHz, short of the 120 GHz that K and B1 need
    path = case_run / name
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    assert_failed_quietly(run_post(case_run))


@pytest.mark.parametrize("name", FILES)
def test_post_garbled_file_fails(case_run, name):
    path = case_run / name
    text = path.read_text()
    middle = len(text) // 2
    path.write_text(text[:middle] + "#?x" + text[middle + 3 :])
    assert_failed_quietly(run_post(case_run))


def test_post_noise_short_of_60ghz_fails(tmp_path):
    bench_like_run(tmp_path)
    write_noise(tmp_path / "rf_noise.txt", spectrum([55, 56, 57], inoise_for_factor(4.0)))
    assert_failed_quietly(run_post(tmp_path))


def test_post_value_not_finite_fails(tmp_path):
    # S12 = S21 = 0 at one point makes K infinite there
    bench_like_run(tmp_path)
    code0 = matched_pad(BENCH_GRID, 0.25, 0.05)
    code0.s[BENCH_GRID == 30.0, 0, 1] = code0.s[BENCH_GRID == 30.0, 1, 0] = 0.0
    write_s2p(tmp_path / "rf_code0.s2p", code0)
    assert_failed_quietly(run_post(tmp_path))


def test_post_without_signoff_dir_fails():
    result = run_post(None)
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_post_on_an_empty_folder_fails(tmp_path):
    assert_failed_quietly(run_post(tmp_path))
