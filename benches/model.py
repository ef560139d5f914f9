#!/usr/bin/env python3
# Channel model bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put the root in place of this folder, whose model.py would hide the model
# package.
sys.path[0] = str(ROOT)

from model.fit import (  # noqa: E402
    CARRIER_HZ,
    PERIODS,
    SETTLE_S,
    amplitude_to_dbm,
    compression_point,
    dbm_to_amplitude,
    fit_cubic,
    noise_factor_at,
    read_run,
    read_tone,
    tone_of,
)
from rfmeas.errors import MeasurementError  # noqa: E402
from rfmeas.figures import s21_db_at  # noqa: E402
from rfmeas.touchstone import read_s2p  # noqa: E402

SOURCE = ROOT / "model" / "rielna_lna.va"
OSDI = ROOT / "build" / "model" / "rielna_lna.osdi"
TRANSISTOR_DECK = ROOT / "benches" / "model_transistor.sp"
CHANNEL_DECK = ROOT / "benches" / "model_channel.sp"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOW_DBM = -40.0
HIGH_DBM = -25.0
SWEEP_DBM = [float(power) for power in range(-40, 1)]

# Tone timing
# The envelope rises over a raised cosine, so the tone rings neither the
# matching lines nor the supply's bond wires.
RAMP_S = 40e-12
STEP_S = 0.2e-12
STOP_S = SETTLE_S + PERIODS / CARRIER_HZ + 20e-12

# The model has no memory, so its sweep can take a longer step.
SWEEP_STEP_S = 0.5e-12

# The requested power must come out of the Fourier sum within this margin.
POWER_TOLERANCE_DB = 0.05

# The model must reproduce its own fit.
MODEL_TOLERANCE_DB = 0.01

TIMEOUT_S = 3600
FAILURE = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b|error:)|aborted|interrupted due to error|(?i:timestep too small)"
    r"|could not be simulated|no such command|is not a valid .* line, ignored|Undefined parameter"
    r"|Unable to open input file|Too (?:few|many) parameters for subcircuit",
    re.M,
)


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


def sweep_lines(a1, a3):
    lines = []
    for index, power in enumerate(SWEEP_DBM):
        emf = 2 * dbm_to_amplitude(power)
        lines += [
            f"bsweep{index} sweep_emf{index} 0 v = {emf:.9g}*0.5*(1 - cos(pi*v(envelope)))*v(carrier)",
            f"rsource{index} sweep_emf{index} sweep_in{index} 50",
            f"nsweep{index} sweep_in{index} sweep_out{index} lna a1={a1:.9g} a3={a3:.9g} noise_factor=1",
            f"rload{index} sweep_out{index} 0 50",
        ]
    return "\n".join(lines)


def sweep_names(index):
    return f"v(sweep_emf{index})", f"v(sweep_out{index})"


def check_finite(figures):
    for name, value in figures:
        if value is None or not math.isfinite(value):
            fail(f"{name} is not finite ({value})")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    except KeyError as missing:
        fail(f"{missing} is not set")
    if not (kit / STDCELLS).is_file():
        fail(f"the kit's cells are not at {kit / STDCELLS}")
    report(f"corner {corner}, tones at {LOW_DBM:g} and {HIGH_DBM:g} dBm, {CARRIER_HZ / 1e9:g} GHz")

    # Take the model that make compiled
    osdi = compiled_model()

    # Run the transistor circuit: search, .sp, .noise and both tones
    deck = fill(TRANSISTOR_DECK, {
        "HEADER": header,
        "NETLIST": netlist,
        "STDCELLS": str(kit / STDCELLS),
        "ROOT": str(ROOT),
        "FREQUENCY": f"{CARRIER_HZ:.9g}",
        "RAMP": f"{RAMP_S:.6g}",
        "STEP": f"{STEP_S:.6g}",
        "STOP": f"{STOP_S:.6g}",
        "LOW_EMF": f"{2 * dbm_to_amplitude(LOW_DBM):.9g}",
        "HIGH_EMF": f"{2 * dbm_to_amplitude(HIGH_DBM):.9g}",
    })
    outputs = ["model_transistor.s2p", "model_transistor_noise.txt", "model_tone_low.txt", "model_tone_high.txt"]
    log = run_ngspice(workdir, "model_transistor", deck, outputs)
    codes = re.findall(r"^code = (\d+)\s*$", log, re.M)
    if len(codes) != 1:
        fail("the trim search printed no code, see model_transistor.log")
    code = int(codes[0])
    report(f"trimmed code {code}")

    # Fit the model
    try:
        transistor = read_s2p(workdir / "model_transistor.s2p")
        s21_transistor = s21_db_at(transistor, CARRIER_HZ)
        nf_transistor, noise_factor = noise_factor_at(workdir / "model_transistor_noise.txt")
        tones = [read_tone(workdir / name) for name in ("model_tone_low.txt", "model_tone_high.txt")]
        for tone, power in zip(tones, (LOW_DBM, HIGH_DBM)):
            gain = 20 * math.log10(tone.outgoing / tone.incident)
            report(f"{tone.name}: {tone.available_dbm:.3f} dBm available, gain {gain:.3f} dB")
            if abs(tone.available_dbm - power) > POWER_TOLERANCE_DB:
                fail(f"{tone.name} carries {tone.available_dbm:.3f} dBm, not {power:g} dBm")
        cubic = fit_cubic(tones)
    except MeasurementError as error:
        fail(str(error))
    report(f"fitted a1 {cubic.a1:.5g}, a3 {cubic.a3:.5g} per V^2, noise factor {noise_factor:.5g}")

    # Run the model: .sp, .noise and the power sweep
    deck = fill(CHANNEL_DECK, {
        "OSDI": str(osdi),
        "A1": f"{cubic.a1:.9g}",
        "A3": f"{cubic.a3:.9g}",
        "NOISE_FACTOR": f"{noise_factor:.9g}",
        "FREQUENCY": f"{CARRIER_HZ:.9g}",
        "RAMP": f"{RAMP_S:.6g}",
        "STEP": f"{SWEEP_STEP_S:.6g}",
        "STOP": f"{STOP_S:.6g}",
        "SWEEP": sweep_lines(cubic.a1, cubic.a3),
        "SWEEP_VECTORS": " ".join(name for index in range(len(SWEEP_DBM)) for name in sweep_names(index)),
    })
    run_ngspice(workdir, "model_channel", deck, ["model_channel.s2p", "model_channel_noise.txt", "model_sweep.txt"])

    # Read the model's figures
    try:
        gain_db = s21_db_at(read_s2p(workdir / "model_channel.s2p"), CARRIER_HZ)
        nf_model, _ = noise_factor_at(workdir / "model_channel_noise.txt")
        names = [name for index in range(len(SWEEP_DBM)) for name in sweep_names(index)]
        sweep = read_run(workdir / "model_sweep.txt", names)
        powers = []
        gains = []
        for index in range(len(SWEEP_DBM)):
            emf, output = sweep_names(index)
            tone = tone_of(sweep, emf, output)
            powers.append(amplitude_to_dbm(tone.incident))
            gains.append(20 * math.log10(tone.outgoing / tone.incident))
        ip1db = compression_point(powers, gains)
    except MeasurementError as error:
        fail(str(error))
    report(f"model sweep of {len(powers)} powers from {powers[0]:.1f} to {powers[-1]:.1f} dBm,"
           f" gain {gains[0]:.3f} dB at the lowest")

    # The compiled model must give back what was fitted
    if abs(gain_db - 20 * math.log10(cubic.a1)) > MODEL_TOLERANCE_DB:
        fail(f"the model's S21 of {gain_db:.4f} dB does not match a1 = {cubic.a1:.5g}")
    if abs(nf_model - nf_transistor) > MODEL_TOLERANCE_DB:
        fail(f"the model's NF of {nf_model:.4f} dB does not match the fitted {nf_transistor:.4f} dB")

    figures = [
        ("s21_err_db", abs(gain_db - s21_transistor)),
        ("ip1db_dbm", ip1db),
        ("gain_db", gain_db),
        ("s21_transistor_db", s21_transistor),
        ("a1", cubic.a1),
        ("a3", cubic.a3),
        ("nf_transistor_db", nf_transistor),
        ("nf_model_db", nf_model),
        ("code", float(code)),
    ]
    check_finite(figures)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
