#!/usr/bin/env python3
# Channel model bench

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Put the root in place of this folder, whose model.py would hide the model
# package.
sys.path[0] = str(ROOT)

from benches import compression_sweep  # noqa: E402
from model.fit import (  # noqa: E402
    BAND_START_HZ,
    BAND_STOP_HZ,
    CARRIER_HZ,
    HIGH_OUTPUT_DBM,
    PERIODS,
    SETTLE_S,
    amplitude_to_dbm,
    compression_point,
    dbm_to_amplitude,
    fit_band,
    fit_cubic,
    high_tone_dbm,
    model_cubic,
    noise_factor_at,
    read_run,
    read_tone,
    tone_of,
)
from rfmeas.errors import MeasurementError  # noqa: E402
from rfmeas.figures import band_samples, s21_db_at  # noqa: E402
from rfmeas.touchstone import read_s2p  # noqa: E402

SOURCE = ROOT / "model" / "rielna_lna.va"
OSDI = ROOT / "build" / "model" / "rielna_lna.osdi"
TRANSISTOR_DECK = ROOT / "benches" / "model_transistor.sp"
CHANNEL_DECK = ROOT / "benches" / "model_channel.sp"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOW_DBM = -40.0
SWEEP_DBM = [float(power) for power in range(-40, 1)]

# Points of the .sp runs over the fitted band
# A 0.25 GHz step puts grid points on 57, 60 and 64 GHz.
BAND_POINTS = 81
ERROR_START_HZ = 57e9
ERROR_STOP_HZ = 64e9

# Tone timing
# The envelope rises over a raised cosine, so the tone rings neither the
# matching lines nor the supply's bond wires.
RAMP_S = 40e-12
STEP_S = 0.2e-12
STOP_S = SETTLE_S + PERIODS / CARRIER_HZ + 20e-12

# The model's sweep takes a longer step
# The tank's time constant is near 16 ps at tt, so it settles within the
# same window. The step lowers the tank's gain at 60 GHz by about 0.07 dB at
# every power alike, which leaves the compression point where it is.
SWEEP_STEP_S = 0.5e-12

# The requested power must come out of the Fourier sum within this margin.
POWER_TOLERANCE_DB = 0.05

# The model must reproduce its own fit.
MODEL_TOLERANCE_DB = 0.01

# The model's swept compression point must agree with its cubic's gain at
# the same powers, read through the same interpolation. The sweep's 1 dB
# steps and its reference at -40 dBm move both alike, by up to 0.25 dB from
# the closed form where the gain is highest.
COMPRESSION_TOLERANCE_DB = 0.05

TIMEOUT_S = 3600
FAILURE = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b|error:)|aborted|interrupted due to error|(?i:timestep too small)"
    r"|could not be simulated|no such command|is not a valid .* line, ignored|Undefined parameter"
    r"|Unable to open input file|Too (?:few|many) parameters for subcircuit",
    re.M,
)


@dataclass(frozen=True)
class Setup:
    header: str
    netlist: str
    kit: Path
    workdir: Path
    corner: str


@dataclass(frozen=True)
class TransistorRun:
    code: int
    network: Path
    noise: Path
    tones: dict


def report(message):
    print(f"model: {message}", flush=True)


def fail(message):
    print(f"model: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        fail(f"{template.name}: {left[0]} has no value")
    return text


def run_ngspice(workdir, name, deck, outputs):
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)

    report(f"running ngspice on {deck_path.name}")
    try:
        run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{name}: ngspice timed out")
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(log)

    # Check the run and every file it should have written
    if run.returncode != 0:
        fail(f"{name}: ngspice returned {run.returncode}, see {name}.log")
    match = FAILURE.search(log)
    if match:
        fail(f"{name}: ngspice printed '{match.group(0)}', see {name}.log")
    for output in outputs:
        if not (workdir / output).is_file():
            fail(f"{name}: {output} was not written, see {name}.log")
    return log


def compiled_model():
    if not OSDI.is_file():
        fail(f"{OSDI} is missing, build it with make model")
    return OSDI


def band_values():
    return {
        "BAND_POINTS": str(BAND_POINTS),
        "BAND_START": f"{BAND_START_HZ:.9g}",
        "BAND_STOP": f"{BAND_STOP_HZ:.9g}",
    }


def carrier_index():
    step = (BAND_STOP_HZ - BAND_START_HZ) / (BAND_POINTS - 1)
    index = round((CARRIER_HZ - BAND_START_HZ) / step)
    if not (0 <= index < BAND_POINTS and abs(BAND_START_HZ + index * step - CARRIER_HZ) < 1e-6 * CARRIER_HZ):
        fail(f"the .sp grid has no point at {CARRIER_HZ / 1e9:g} GHz")
    return index


def tone_file(run_name, tone_name):
    return f"{run_name}_tone_{tone_name}.txt"


def tone_lines(run_name, tones):
    lines = []
    for tone_name, power in tones:
        emf = "$high_emf" if power is None else f"{2 * dbm_to_amplitude(power):.9g}"
        lines += [
            f"alter vlevel dc = {emf}",
            f"tran {STEP_S:.6g} {STOP_S:.6g} 0 {STEP_S:.6g}",
            "let emf = v(rf_in) - v(port_in)",
            "let tone_out = v(rf_out)",
            f"wrdata {tone_file(run_name, tone_name)} emf tone_out",
        ]
    return "\n".join(lines)


def run_transistors(setup, name, tones):
    """Trim search, .sp, .noise and single tones on the transistor circuit.

    Each tone is a name and an available power in dBm, or None for the high
    tone, which the deck places at HIGH_OUTPUT_DBM over the small-signal gain.
    """
    deck = fill(TRANSISTOR_DECK, {
        "HEADER": setup.header,
        "NETLIST": setup.netlist,
        "STDCELLS": str(setup.kit / STDCELLS),
        "ROOT": str(ROOT),
        "NAME": name,
        "FREQUENCY": f"{CARRIER_HZ:.9g}",
        "RAMP": f"{RAMP_S:.6g}",
        "HIGH_EMF_GAIN": f"{2 * dbm_to_amplitude(HIGH_OUTPUT_DBM):.9g}",
        "CARRIER_INDEX": str(carrier_index()),
        "TONES": tone_lines(name, tones),
        **band_values(),
    })
    network = setup.workdir / f"{name}.s2p"
    noise = setup.workdir / f"{name}_noise.txt"
    files = {tone_name: tone_file(name, tone_name) for tone_name, _ in tones}
    log = run_ngspice(setup.workdir, name, deck, [network.name, noise.name, *files.values()])
    codes = re.findall(r"^code = (\d+)\s*$", log, re.M)
    if len(codes) != 1:
        fail(f"the trim search printed no code, see {name}.log")

    # Read each tone and check its level
    readings = {}
    try:
        placed = high_tone_dbm(s21_db_at(read_s2p(network), CARRIER_HZ))
        for tone_name, power in tones:
            power = placed if power is None else power
            tone = read_tone(setup.workdir / files[tone_name])
            gain = 20 * math.log10(tone.outgoing / tone.incident)
            report(f"{tone.name}: {tone.available_dbm:.3f} dBm available, gain {gain:.3f} dB")
            if abs(tone.available_dbm - power) > POWER_TOLERANCE_DB:
                fail(f"{tone.name} carries {tone.available_dbm:.3f} dBm, not {power:g} dBm")
            readings[tone_name] = tone
    except MeasurementError as error:
        fail(str(error))
    return TransistorRun(code=int(codes[0]), network=network, noise=noise, tones=readings)


def sweep_lines(a1, a3, centre, q):
    lines = []
    for index, power in enumerate(SWEEP_DBM):
        emf = 2 * dbm_to_amplitude(power)
        lines += [
            f"bsweep{index} sweep_emf{index} 0 v = {emf:.9g}*0.5*(1 - cos(pi*v(envelope)))*v(carrier)",
            f"rsource{index} sweep_emf{index} sweep_in{index} 50",
            f"nsweep{index} sweep_in{index} sweep_out{index} lna a1={a1:.9g} a3={a3:.9g}"
            f" f0={centre:.9g} q={q:.9g} noise_factor=1",
            f"rload{index} sweep_out{index} 0 50",
        ]
    return "\n".join(lines)


def sweep_names(index):
    return f"v(sweep_emf{index})", f"v(sweep_out{index})"


def s21_db(network):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def band_error_db(model, transistor):
    """Largest |S21| difference in dB between two runs on one grid."""
    if model.points != transistor.points or not np.allclose(model.frequency, transistor.frequency, rtol=1e-9):
        raise MeasurementError(f"{model.name} and {transistor.name} are not on the same frequency points")
    _, model_s21 = band_samples(model.frequency, model.s[:, 1, 0], ERROR_START_HZ, ERROR_STOP_HZ, model.name)
    _, transistor_s21 = band_samples(
        transistor.frequency, transistor.s[:, 1, 0], ERROR_START_HZ, ERROR_STOP_HZ, transistor.name
    )
    return float(np.max(np.abs(20 * np.log10(np.abs(model_s21) / np.abs(transistor_s21)))))


def check_finite(figures):
    for name, value in figures:
        if value is None or not math.isfinite(value):
            fail(f"{name} is not finite ({value})")


def power_sweep_asked():
    value = os.environ.get("SIGNOFF_POWER_SWEEP", "0")
    try:
        return float(value) != 0
    except ValueError:
        fail(f"SIGNOFF_POWER_SWEEP is '{value}', not a number")


def main():
    try:
        setup = Setup(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            kit=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2",
            workdir=Path(os.environ["SIGNOFF_DIR"]),
            corner=os.environ["SIGNOFF_CORNER"],
        )
    except KeyError as missing:
        fail(f"{missing} is not set")
    if not (setup.kit / STDCELLS).is_file():
        fail(f"the kit's cells are not at {setup.kit / STDCELLS}")
    report(f"corner {setup.corner}, tones at {LOW_DBM:g} dBm and at {HIGH_OUTPUT_DBM:g} dBm output,"
           f" {CARRIER_HZ / 1e9:g} GHz, .sp from {BAND_START_HZ / 1e9:g} to {BAND_STOP_HZ / 1e9:g} GHz")

    # Take the model that make compiled
    osdi = compiled_model()

    # Run the transistor circuit
    transistor_run = run_transistors(setup, "model_transistor", [("low", LOW_DBM), ("high", None)])
    report(f"trimmed code {transistor_run.code}")

    # Fit the model
    try:
        transistor = read_s2p(transistor_run.network)
        s21_transistor = s21_db_at(transistor, CARRIER_HZ)
        resonance = fit_band(transistor, BAND_START_HZ, BAND_STOP_HZ)
        nf_transistor, noise_factor = noise_factor_at(transistor_run.noise)
        cubic = fit_cubic([transistor_run.tones["low"], transistor_run.tones["high"]])
    except MeasurementError as error:
        fail(str(error))

    # Scale the tones' cubic to the fitted peak
    scaled = model_cubic(resonance, cubic)
    a1, a3 = scaled.a1, scaled.a3
    try:
        cubic_ip1db = scaled.compression_dbm()
    except MeasurementError as error:
        fail(str(error))
    report(f"fitted centre {resonance.centre / 1e9:.4g} GHz, Q {resonance.q:.4g}, peak {resonance.peak_db:.4g} dB")
    report(f"fitted a1 {a1:.5g}, a3 {a3:.5g} per V^2, noise factor {noise_factor:.5g},"
           f" cubic compressed by 1 dB at {cubic_ip1db:.3f} dBm")

    # Run the model: .sp, .noise and the power sweep
    deck = fill(CHANNEL_DECK, {
        "OSDI": str(osdi),
        "A1": f"{a1:.9g}",
        "A3": f"{a3:.9g}",
        "CENTRE": f"{resonance.centre:.9g}",
        "Q": f"{resonance.q:.9g}",
        "NOISE_FACTOR": f"{noise_factor:.9g}",
        "FREQUENCY": f"{CARRIER_HZ:.9g}",
        "RAMP": f"{RAMP_S:.6g}",
        "STEP": f"{SWEEP_STEP_S:.6g}",
        "STOP": f"{STOP_S:.6g}",
        "SWEEP": sweep_lines(a1, a3, resonance.centre, resonance.q),
        "SWEEP_VECTORS": " ".join(name for index in range(len(SWEEP_DBM)) for name in sweep_names(index)),
        **band_values(),
    })
    run_ngspice(setup.workdir, "model_channel", deck,
                ["model_channel.s2p", "model_centre.s2p", "model_channel_noise.txt", "model_sweep.txt"])

    # Read the model's figures
    try:
        channel = read_s2p(setup.workdir / "model_channel.s2p")
        gain_db = s21_db_at(channel, CARRIER_HZ)
        centre_db = s21_db_at(read_s2p(setup.workdir / "model_centre.s2p"), resonance.centre)
        band_err = band_error_db(channel, transistor)
        nf_model, _ = noise_factor_at(setup.workdir / "model_channel_noise.txt")
        names = [name for index in range(len(SWEEP_DBM)) for name in sweep_names(index)]
        sweep = read_run(setup.workdir / "model_sweep.txt", names)
        powers = []
        gains = []
        for index in range(len(SWEEP_DBM)):
            emf, output = sweep_names(index)
            tone = tone_of(sweep, emf, output)
            powers.append(amplitude_to_dbm(tone.incident))
            gains.append(20 * math.log10(tone.outgoing / tone.incident))
        ip1db = compression_point(powers, gains)
        expected_ip1db = compression_point(powers, [scaled.gain_db(power) for power in powers])
    except MeasurementError as error:
        fail(str(error))
    report(f"model sweep of {len(powers)} powers from {powers[0]:.1f} to {powers[-1]:.1f} dBm,"
           f" gain {gains[0]:.3f} dB at the lowest")

    # The compiled model must give back what was fitted
    if abs(centre_db - resonance.peak_db) > MODEL_TOLERANCE_DB:
        fail(f"the model's S21 of {centre_db:.4f} dB at {resonance.centre / 1e9:.4f} GHz"
             f" does not match the fitted peak of {resonance.peak_db:.4f} dB")
    misfit = np.abs(s21_db(channel) - 20 * np.log10(resonance.gain(channel.frequency)))
    if not np.max(misfit) <= MODEL_TOLERANCE_DB:
        index = int(np.argmax(misfit))
        fail(f"the model's S21 at {channel.frequency[index] / 1e9:g} GHz is {misfit[index]:.4f} dB off its fit")
    if abs(nf_model - nf_transistor) > MODEL_TOLERANCE_DB:
        fail(f"the model's NF of {nf_model:.4f} dB does not match the fitted {nf_transistor:.4f} dB")
    if abs(ip1db - expected_ip1db) > COMPRESSION_TOLERANCE_DB:
        fail(f"the model compressed by 1 dB at {ip1db:.3f} dBm, where its cubic's gain at the swept"
             f" powers gives {expected_ip1db:.3f} dBm (closed form {cubic_ip1db:.3f} dBm)")

    figures = [
        ("s21_err_db", abs(gain_db - s21_transistor)),
        ("band_err_db", band_err),
        ("ip1db_dbm", ip1db),
        ("gain_db", gain_db),
        ("s21_transistor_db", s21_transistor),
        ("centre_ghz", resonance.centre / 1e9),
        ("q", resonance.q),
        ("peak_db", resonance.peak_db),
        ("a1", a1),
        ("a3", a3),
        ("nf_transistor_db", nf_transistor),
        ("nf_model_db", nf_model),
        ("code", float(transistor_run.code)),
    ]
    check_finite(figures)
    for name, value in figures:
        print(f"{name} = {value:.6g}")

    # Sweep the transistors' power, only when asked for
    if power_sweep_asked():
        levels = compression_sweep.SWEEP_DBM
        report(f"sweeping the transistors over {len(levels)} powers from {levels[0]:g} to {levels[-1]:g} dBm")
        try:
            ip1db_transistor, sweep_code = compression_sweep.transistor_compression(
                lambda name, tones: run_transistors(setup, name, tones)
            )
        except MeasurementError as error:
            fail(str(error))
        if sweep_code != transistor_run.code:
            fail(f"the sweep trimmed to code {sweep_code}, the fit to {transistor_run.code}")
        print(f"ip1db_transistor_dbm = {ip1db_transistor:.6g}")
        print(f"ip1db_difference_db = {ip1db - ip1db_transistor:.6g}")


if __name__ == "__main__":
    main()
