#!/usr/bin/env python3
# Bias reference loop gain

import math
import os
import re
import subprocess
import sys

CELL = "bias_reference"
MASTER = "pb"
SLAVE_DRAIN = "a2"
BROKEN = "pb_loop"
FIGURES = ("loop_gain_dc", "loop_gain_max", "loop_gain_max_hz")
RUNNING_UA = 100


def fail(message):
    print(f"reference_loop: {message}", file=sys.stderr)
    sys.exit(1)


def cell_lines(netlist):
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{CELL}\s", line, re.I)), None)
    if start is None:
        fail(f"no .subckt {CELL} in the netlist")
    end = next((i for i in range(start, len(lines))
                if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        fail(f"no .ends for {CELL}")
    return lines[start:end + 1]


def break_loop(lines):
    # Move the gate of the mirror slave that feeds the diode stack onto its own
    # net, held at the master's DC voltage through 1 TH and driven through 1 F.
    moved = []
    out = []
    for line in lines:
        fields = line.split()
        if (len(fields) >= 6 and fields[5].lower() == "sg13_hv_pmos"
                and fields[1] == SLAVE_DRAIN and fields[2] == MASTER):
            fields[2] = BROKEN
            moved.append(fields[0])
            line = " ".join(fields)
        if re.match(rf"\.subckt\s+{CELL}\s", line, re.I):
            line = re.sub(rf"\.subckt\s+{CELL}", f".subckt {CELL}_loop", line, flags=re.I)
        if re.match(r"\.ends\b", line, re.I):
            out += [f"lbreak {MASTER} {BROKEN} 1T",
                    f"cbreak {BROKEN} loop_inject 1",
                    "vbreak loop_inject gnd dc 0 ac 1"]
        out.append(line)
    if len(moved) != 1:
        fail(f"expected one mirror slave with gate {MASTER} and drain {SLAVE_DRAIN}, found {len(moved)}")
    return out, moved


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        fail(f"{missing} is not set")

    # copy the cell with its loop broken
    with open(netlist_path) as handle:
        lines, moved = break_loop(cell_lines(handle.read()))
    print(f"reference_loop: corner {corner}, loop broken at the gate of {moved[0]}")
    broken_path = os.path.join(workdir, "bias_reference_loop.spice")
    with open(broken_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # write the deck
    here = os.path.dirname(os.path.abspath(__file__))
    with open(os.path.join(here, "reference_loop.sp")) as handle:
        deck = handle.read()
    deck = (deck.replace("@HEADER@", header).replace("@NETLIST@", broken_path)
            .replace("@RETURN@", MASTER).replace("@BROKEN@", BROKEN))
    deck_path = os.path.join(workdir, "reference_loop.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)

    # run the operating point and the AC sweep
    print("reference_loop: running ngspice")
    try:
        run = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir,
                             capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail("ngspice timed out")
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, "reference_loop.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"aborted|could not be simulated|Error", log):
        fail("ngspice failed, see reference_loop.log")

    # pass on the figures, each read and finite
    values = {}
    for name, text in re.findall(r"^(loop_\w+) = (\S+)\s*$", log, re.M):
        values[name] = float(text)

    # a loop broken at the zero-current state says nothing
    if not values.get("loop_ibias_ua", 0) > RUNNING_UA:
        fail(f"the operating point has ibias {values.get('loop_ibias_ua')} uA, not the running state")
    for name in FIGURES:
        if name not in values or not math.isfinite(values[name]):
            fail(f"{name} was not printed, see reference_loop.log")
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main()
