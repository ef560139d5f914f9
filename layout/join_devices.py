#!/usr/bin/env python3
# Parallel fingers joined
#
# Magic gives every finger of a drawn MOS its own instance, which made the
# extracted macro's trim deck two and a half times slower to simulate. This
# joins the fingers that share all four nets, model, length and finger width
# into one instance of m copies, and keeps every wiring capacitor.
#
# Join with m, not ng. The kit passes m to the model as its multiplier, so the
# copies carry exactly the fingers' current and admittance, whereas one device
# of 32 fingers drawn as ng=32 had 0.62 times their drain susceptance at
# 60 GHz. The kit's mismatch model divides the threshold and mobility sigmas
# by the square root of m, and only the 3 to 4 nm width draw is shared.

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([munpf]?)", text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_device(fields, where):
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for token in fields[6:]:
        key, sep, text = token.partition("=")
        if not sep:
            raise NetlistError(f"{where}: unexpected token {token!r}")
        params[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    if "ng" in params or "m" in params:
        raise NetlistError(f"{where}: {name} already has ng or m")
    return name, drain, gate, source, bulk, model, params


def join(text, cell):
    lines = logical_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise NetlistError(f"no .subckt {cell}")
    end = next((i for i in range(start, len(lines))
                if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise NetlistError(f"no .ends for {cell}")

    # Group the fingers by nets, model, length and width
    groups = {}
    kept = []
    for number in range(start + 1, end):
        line = lines[number]
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = mos_device(fields, f"line {number + 1}")
            key = (frozenset((drain, source)), gate, bulk, model, params["l"], params["w"])
            groups.setdefault(key, []).append((name, drain, source, params))
        else:
            kept.append(line)

    # Write one instance for each group
    joined = []
    for (_, gate, bulk, model, length, width), fingers in groups.items():
        name, drain, source, params = fingers[0]
        count = len(fingers)
        sums = dict.fromkeys(SUMMED, 0.0)
        for _, finger_drain, _, finger_params in fingers:
            # Swap a reversed finger's drain and source areas
            swap = finger_drain != drain
            for key in SUMMED:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swap else key
                sums[key] += value(finger_params[other], name)
        extra = " ".join(f"{key}={text}" for key, text in params.items()
                         if key not in ("w", "l") + SUMMED)
        joined.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                      f"w={width} l={length} m={count} "
                      + " ".join(f"{key}={sums[key] / count:.6g}" for key in SUMMED)
                      + (f" {extra}" if extra else ""))

    fingers = sum(len(group) for group in groups.values())
    out = lines[:start + 1] + joined + kept + lines[end:]
    return "\n".join(out) + "\n", fingers, len(joined)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: join_devices.py CELL IN.spice OUT.spice")
    cell, source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            text = handle.read()
        result, fingers, devices = join(text, cell)
    except (OSError, NetlistError) as error:
        sys.exit(f"join_devices: {error}")
    with open(target, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, parallel fingers joined by layout/join_devices.py\n")
        handle.write(result)
    print(f"join_devices: {cell}: {fingers} fingers joined into {devices} devices")


if __name__ == "__main__":
    main()
