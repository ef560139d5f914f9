# Transistor power sweep

import math

from model.fit import compression_point

# Levels of the sweep
# The model's own sweep takes its gain reference at -40 dBm, so this one
# starts there too.
SWEEP_DBM = [-40.0] + [step / 2 for step in range(-60, -19)]


def transistor_compression(run_transistors):
    """Input 1 dB compression point of the transistors and the run's trim code, one tone a level."""
    tones = [(f"sweep{index:02d}", power) for index, power in enumerate(SWEEP_DBM)]
    run = run_transistors("compression_transistor", tones)

    # Gain against the lowest level
    powers = [run.tones[name].available_dbm for name, _ in tones]
    gains = [20 * math.log10(run.tones[name].outgoing / run.tones[name].incident) for name, _ in tones]
    return compression_point(powers, gains), run.code
