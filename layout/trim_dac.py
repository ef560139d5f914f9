# Trim DAC layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import pcell, put, rect, via, wire  # noqa: E402

# Unit array, top row first, with r for the reference diode, h for the half unit and
# digits for the bits. Every group is point-symmetric about the centre except bit 0 and
# the half unit, which take the two central slots.
ARRAY = [
    "4r34",
    "r4r3",
    "3r4r",
    "42r4",
    "r41r",
    "3024",
    "42h3",
    "r14r",
    "4r24",
    "r4r3",
    "3r4r",
    "43r4",
]
GROUPS = "r43210h"
DRAIN = {"r": "sr", "h": "sh", **{bit: "s" + bit for bit in "01234"}}
HV_FINGERS = {"h": 1, "0": 2, "1": 4, "2": 8, "3": 16, "4": 32, "r": 32}
LV_FINGERS = {"h": 1, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "r": 16}

# Array pitch
COLUMN, ROW = 7.4, 2.6
ARRAY_Y = 4.2

# Rows of the slices
TAP_BOTTOM, TAP_TOP = 3.0, 40.4
INVERTER_N, INVERTER_P, NTAP_Y = 4.4, 6.4, 8.2
SWITCH_U, SWITCH_W = 11.0, 13.6
HV_ROWS = [17.0, 23.0, 29.0, 35.0]
TOP = 43.5
TRACK = 0.8

# Metal4 buses
BUS = {net: 9.9 + 0.8 * i for i, net in enumerate(["sh", "s0", "s1", "s2", "s3", "s4", "sr", "idac"])}
VDD_BUS, VB1_BUS = 41.6, 42.4


def mos(cell, kind, fingers, finger_width, length, x, y):
    """Place one PCell device and return the x of its strips, sources first."""
    device = pcell(cell.layout(), kind, w=f"{fingers * finger_width:g}u", l=f"{length:g}u", ng=str(fingers))
    put(cell, device, x, y)
    return [x + 0.15 + i * (length + 0.38) for i in range(fingers + 1)]


def strap(cell, strips, y, reach, tall=False, width=0.3):
    """Via strips up to a Metal2 strap at y that runs out to the x positions in reach."""
    for x in strips:
        via(cell, "Metal1", "Metal2", x, y, 0.3, 1.1 if tall else 0.3)
    ends = strips + reach
    left, right = min(ends), max(ends)
    wire(cell, "Metal2", left, y, max(right, left + 0.8), y, width)


def gate_rail(cell, x, y, fingers, finger_width, length, reach, hv=False):
    """Join the gates with a poly bar above the device and contact it to a Metal1 rail."""
    pitch = length + 0.38
    rail = y + finger_width + (0.5 if hv else 0.4)
    east = x + 0.34 + (fingers - 1) * pitch + length
    rect(cell, "GatPoly", pya.DBox(x + 0.34, y + finger_width + 0.18, east, rail + 0.15))
    centres = [x + 0.34 + length / 2 + i * pitch for i in range(fingers)]
    for centre in centres:
        via(cell, "GatPoly", "Metal1", centre, rail, 0.3, 0.3)
    ends = centres + reach
    wire(cell, "Metal1", min(ends), rail, max(ends), rail, 0.3 if hv else 0.2)
    return rail


def switch(cell, kind, fingers, finger_width, length, x, y, source, drain, gate):
    """Draw a strapped device whose source, drain and gate reach the given track x; return the strap y."""
    wide = finger_width >= 4
    low, high = (y + 1.0, y + 3.0) if wide else (y + 0.2, y + 0.8)
    strips = mos(cell, kind, fingers, finger_width, length, x, y)
    strap(cell, strips[0::2], low, source, wide, 0.3 if wide else 0.24)
    strap(cell, strips[1::2], high, drain, wide, 0.3 if wide else 0.24)
    gate_rail(cell, x, y, fingers, finger_width, length, gate, kind == "nmosHV")
    return low, high


def track(cell, x, y1, y2):
    wire(cell, "Metal3", x, min(y1, y2), x, max(y1, y2), 0.3)


def drop(cell, x, y):
    via(cell, "Metal2", "Metal3", x, y, 0.3, 0.3)


def lift(cell, x, y, tall=False):
    # Widen the Metal2 landing, which alone is under the minimum area
    via(cell, "Metal1", "Metal3", x, y, 0.3 if tall else 1.1, 1.1 if tall else 0.3)
    half_x, half_y = (0.15, 0.35) if tall else (0.35, 0.15)
    rect(cell, "Metal2", pya.DBox(x - half_x, y - half_y, x + half_x, y + half_y))


def bus_via(cell, x, y):
    via(cell, "Metal3", "Metal4", x, y, 0.3, 0.3)


def box(x, y):
    return pya.DBox(x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def unit(cell, x, y, width, dummy):
    """Draw one unit centred in its slot, with its gate contact at the same height for every width."""
    bottom = y + (1.6 - width) / 2
    put(cell, pcell(cell.layout(), "nmos", w=f"{width:g}u", l="6u", ng="1"), x, bottom)
    rect(cell, "GatPoly", pya.DBox(x + 0.34, bottom + width + 0.1, x + 6.34, y + 2.11))
    via(cell, "GatPoly", "Metal1", x + 3.34, y + 1.96, 5.0, 0.3)
    via(cell, "Metal1", "Metal2", x + 0.15, y + 0.8, 0.3, 1.1 if width > 1 else 0.3)

    # Tie a dummy's gate and drain to its source
    if dummy:
        rect(cell, "Metal1", pya.DBox(x + 0.07, y + 1.81, x + 6.61, y + 2.11))
        rect(cell, "Metal1", pya.DBox(x + 0.07, y + 1.6, x + 0.23, y + 1.81))
        rect(cell, "Metal1", pya.DBox(x + 6.45, y + 1.6, x + 6.61, y + 1.81))
    else:
        via(cell, "Metal1", "Metal2", x + 6.53, y + 0.8, 0.3, 1.1 if width > 1 else 0.3)


def array_track(x0, column, key):
    return x0 + column * COLUMN + 0.8 + (GROUPS + "i").index(key) * 0.74


def draw_array(cell, x0):
    """Draw the units in a ring of dummies; return the east edge and how far east each bus must run."""
    columns, rows = len(ARRAY[0]) + 2, len(ARRAY) + 2
    reach = {}

    # Place units and dummies
    for row in range(rows):
        y = ARRAY_Y + row * ROW
        for column in range(columns):
            x = x0 + column * COLUMN
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            group = ARRAY[rows - 2 - row][column - 1] if inner else None
            unit(cell, x, y, 0.8 if group == "h" else 1.6, group is None)
            if group:
                tx = array_track(x0, column, group)
                wire(cell, "Metal2", tx, y + 0.8, x + 6.53, y + 0.8, 0.3)
                drop(cell, tx, y + 0.8)
                reach.setdefault((column, group), []).append(y + 0.8)

        # Join the active gates to idac
        if 0 < row < rows - 1:
            rail = y + 1.96
            wire(cell, "Metal1", x0 + COLUMN + 0.07, rail, x0 + (columns - 2) * COLUMN + 6.61, rail, 0.3)
            for column in range(1, columns - 1):
                lift(cell, array_track(x0, column, "i"), rail)
                reach.setdefault((column, "i"), []).append(rail)

    # Tie sources to both tap strips
    for column in range(columns):
        x = x0 + column * COLUMN + 0.15
        wire(cell, "Metal2", x, TAP_BOTTOM + 0.3, x, TAP_TOP + 0.3, 0.3)
        via(cell, "Metal1", "Metal2", x, TAP_BOTTOM + 0.3, 0.3, 0.3)
        via(cell, "Metal1", "Metal2", x, TAP_TOP + 0.3, 0.3, 0.3)

    # Run tracks to the buses
    ends = {}
    for (column, key), ys in reach.items():
        net = "idac" if key == "i" else DRAIN[key]
        tx = array_track(x0, column, key)
        track(cell, tx, min(ys + [BUS[net]]), max(ys + [BUS[net]]))
        bus_via(cell, tx, BUS[net])
        ends[net] = max(ends.get(net, tx), tx)
    return x0 + columns * COLUMN, ends


def inverter(cell, x, d, b):
    """Draw a dump-gate inverter at x with its input on the d track and its output on the b track."""
    layout = cell.layout()
    put(cell, pcell(layout, "nmos", w="0.5u", l="0.13u", ng="1"), x, INVERTER_N)
    put(cell, pcell(layout, "pmos", w="1u", l="0.13u", ng="1"), x, INVERTER_P)

    # Contact the shared gate west of the devices
    gate = INVERTER_N + 1.2
    rect(cell, "GatPoly", pya.DBox(x + 0.34, INVERTER_N + 0.68, x + 0.47, INVERTER_P - 0.18))
    rect(cell, "GatPoly", pya.DBox(x - 0.6, gate - 0.15, x + 0.47, gate + 0.15))
    via(cell, "GatPoly", "Metal1", x - 0.45, gate, 0.3, 0.3)
    wire(cell, "Metal1", d, gate, x - 0.45, gate, 0.2)
    lift(cell, d, gate, tall=True)

    # Join the drains and run the sources to the taps
    rect(cell, "Metal1", pya.DBox(x + 0.58, INVERTER_N, x + 0.74, INVERTER_P + 1.0))
    lift(cell, b, gate, tall=True)
    rect(cell, "Metal1", pya.DBox(x + 0.07, TAP_BOTTOM + 0.3, x + 0.23, INVERTER_N))
    rect(cell, "Metal1", pya.DBox(x + 0.07, INVERTER_P + 1.0, x + 0.23, NTAP_Y + 0.5))


def draw_group(cell, group, x0):
    """Draw one group's switches, cascode, dump device and inverter; return the right edge and track x."""
    hv, lv = HV_FINGERS[group], LV_FINGERS[group]
    d, b, s, z, w, vdd, vb1 = (x0 + 0.5 + i * TRACK for i in range(7))

    # Stack each group in one column, except for bit 4's dump device
    split = group == "4"
    if split:
        z, vdd = x0 + 8.5, x0 + 9.3
    per_row = min(hv, 8)
    count = hv // per_row
    hv_width = 0.3 + per_row * 0.83
    hv_x = x0 if per_row == 8 else x0 + 2.6
    dump_x = x0 + 7.94 if split else hv_x
    cascode_rows = HV_ROWS if split else HV_ROWS[4 - count:]
    dump_rows = HV_ROWS if split else HV_ROWS[4 - 2 * count:4 - count]

    # Draw the cascode and dump devices
    for y in cascode_rows:
        low, high = switch(cell, "nmosHV", per_row, 4.0, 0.45, hv_x, y, [w], [vb1], [])
        drop(cell, w, low)
        drop(cell, vb1, high)
    for y in dump_rows:
        low, high = switch(cell, "nmosHV", per_row, 4.0, 0.45, dump_x, y, [z], [vdd], [])
        drop(cell, z, low)
        drop(cell, vdd, high)

    # Draw the switch pair
    lv_x = x0 + 1.6
    u_low, u_high = switch(cell, "nmos", lv, 1.0, 0.13, lv_x, SWITCH_U, [s], [z], [b])
    lift(cell, b, SWITCH_U + 1.4)
    drop(cell, s, u_low)
    drop(cell, z, u_high)
    w_low, w_high = switch(cell, "nmos", lv, 1.0, 0.13, lv_x, SWITCH_W, [s], [w], [d])
    lift(cell, d, SWITCH_W + 1.4)
    drop(cell, s, w_low)
    drop(cell, w, w_high)

    inverter(cell, b - 0.66, d, b)

    # Run the tracks
    net = DRAIN[group]
    track(cell, d, 1.0, SWITCH_W + 1.4)
    track(cell, b, INVERTER_N + 1.2, SWITCH_U + 1.4)
    track(cell, s, min(u_low, BUS[net]), max(w_low, BUS[net]))
    bus_via(cell, s, BUS[net])
    track(cell, z, u_high, max(dump_rows) + 1.0)
    track(cell, w, w_high, max(cascode_rows) + 1.0)
    track(cell, vb1, min(cascode_rows) + 3.0, VB1_BUS)
    bus_via(cell, vb1, VB1_BUS)
    track(cell, vdd, NTAP_Y + 0.5, VDD_BUS)
    bus_via(cell, vdd, VDD_BUS)
    lift(cell, vdd, NTAP_Y + 0.5)
    for y in HV_ROWS:
        lift(cell, vdd, y + 4.5)

    right = max(vb1 + 0.5, hv_x + hv_width, lv_x + 0.3 + lv * 0.51, dump_x + hv_width)
    return right, {"d": d, "s": s, "vdd": vdd, "vb1": vb1}


def draw_reference(cell, x0):
    """Draw xmcr, xmwr and the PMOS xmpr; return the right edge and track x."""
    layout = cell.layout()
    sr, idac, wr, vdd = (x0 + 0.5 + i * TRACK for i in range(4))

    # Draw the cascode and switch
    for y in HV_ROWS:
        low, high = switch(cell, "nmosHV", 8, 4.0, 0.45, x0, y, [wr], [idac], [])
        drop(cell, wr, low)
        drop(cell, idac, high)
    w_low, w_high = switch(cell, "nmos", 16, 1.0, 0.13, x0, SWITCH_W, [sr], [wr], [vdd])
    lift(cell, vdd, SWITCH_W + 1.4)
    drop(cell, sr, w_low)
    drop(cell, wr, w_high)

    # Put xmpr in its own well, tied to idac
    px, py = x0 + 3.6, INVERTER_N + 0.3
    strips = mos(cell, "pmos", 2, 4.0, 0.13, px, py)
    put(cell, pcell(layout, "ntap1", w="1u", l="4u"), px + 2.1, py)
    rect(cell, "NWell", pya.DBox(px - 0.31, py - 0.31, px + 3.34, py + 4.31))
    strap(cell, strips[0::2], py + 1.0, [idac, px + 2.6], True)
    via(cell, "Metal1", "Metal2", px + 2.6, py + 1.0, 0.3, 1.1)
    strap(cell, strips[1::2], py + 3.0, [sr], True)
    drop(cell, idac, py + 1.0)
    drop(cell, sr, py + 3.0)
    gate_rail(cell, px, py, 2, 4.0, 0.13, [vdd])
    lift(cell, vdd, py + 4.4)

    # Run the tracks
    track(cell, sr, py + 3.0, max(w_low, BUS["sr"]))
    bus_via(cell, sr, BUS["sr"])
    track(cell, idac, 1.0, HV_ROWS[-1] + 3.0)
    bus_via(cell, idac, BUS["idac"])
    track(cell, wr, w_high, HV_ROWS[-1] + 1.0)
    track(cell, vdd, py + 4.4, VDD_BUS)
    bus_via(cell, vdd, VDD_BUS)
    for y in HV_ROWS:
        lift(cell, vdd, y + 4.5)
    return x0 + 0.3 + 16 * 0.51, {"s": sr, "idac": idac, "vdd": vdd}


def draw(layout):
    """Draw the block into a new cell named trim_dac; return (cell, ports)."""
    cell = layout.create_cell("trim_dac")
    tracks = {}

    # Draw the slices from the west edge, then the array
    x = 6.5
    for group in "h01234":
        right, tracks[group] = draw_group(cell, group, x)
        x = right + 1.0
    right, tracks["r"] = draw_reference(cell, x)
    array_x = right + 1.5
    east, ends = draw_array(cell, array_x)

    # Tap the substrate along both edges
    for y in (TAP_BOTTOM, TAP_TOP):
        put(cell, pcell(layout, "ptap1", w=f"{east - 0.2:.2f}u", l="0.6u"), 0.1, y)

    # Tie the inverter well to vdd_lo
    west, well_east = 3.2, tracks["4"]["vdd"] + 0.6
    rect(cell, "NWell", pya.DBox(west - 0.24, INVERTER_P - 0.31, well_east + 0.24, NTAP_Y + 1.24))
    put(cell, pcell(layout, "ntap1", w=f"{well_east - west:.2f}u", l="1u"), west, NTAP_Y)

    # Join the hv gates and merge their thick oxide
    # Each row gets one oxide box, because the devices' own boxes sit closer than the oxide spacing.
    oxide = layout.layer(44, 0)
    for y in HV_ROWS:
        wire(cell, "Metal1", 6.5, y + 4.5, right, y + 4.5, 0.3)
        cell.shapes(oxide).insert(pya.DBox(6.5, y - 0.52, right + 0.27, y + 4.52))

    # Draw the buses
    wire(cell, "Metal4", 0.5, VB1_BUS, tracks["4"]["vb1"], VB1_BUS, 0.4)
    wire(cell, "Metal4", tracks["h"]["vdd"], VDD_BUS, tracks["r"]["vdd"], VDD_BUS, 0.4)
    for group in GROUPS:
        net = DRAIN[group]
        wire(cell, "Metal4", tracks[group]["s"], BUS[net], ends[net], BUS[net], 0.4)
    wire(cell, "Metal4", tracks["r"]["idac"], BUS["idac"], ends["idac"], BUS["idac"], 0.4)

    # Add the west ports
    ports = {"vb1": [rect(cell, "Metal3", pya.DBox(0, 38.0, 2.0, 40.0))]}
    rect(cell, "Metal3", pya.DBox(0, 38.0, 2.0, VB1_BUS + 0.3))
    bus_via(cell, 1.0, VB1_BUS)
    ports["gnd"] = [rect(cell, "Metal3", pya.DBox(0, 20.0, 2.0, 22.0))]
    rect(cell, "Metal3", pya.DBox(0, TAP_BOTTOM - 0.4, 2.0, 22.0))
    lift(cell, 1.0, TAP_BOTTOM + 0.3)

    # Add the south ports
    for group in "h01234":
        ports["dh" if group == "h" else "d" + group] = [rect(cell, "Metal3", box(tracks[group]["d"], 1.0))]
    ports["idac"] = [rect(cell, "Metal3", box(tracks["r"]["idac"], 1.0))]
    ports["vdd_lo"] = [rect(cell, "Metal3", box(3.8, 1.0))]
    track(cell, 3.8, 1.0, NTAP_Y + 0.5)
    lift(cell, 3.8, NTAP_Y + 0.5)
    ground = array_x + 2.5 * COLUMN
    ports["gnd"].append(rect(cell, "Metal3", box(ground, 1.0)))
    track(cell, ground, 1.0, TAP_BOTTOM + 0.3)
    lift(cell, ground, TAP_BOTTOM + 0.3)

    # Add the north ports
    ports["vb1"].append(rect(cell, "Metal3", box(tracks["4"]["vb1"], TOP - 1.0)))
    ports["vdd_lo"].append(rect(cell, "Metal3", box(tracks["4"]["vdd"], TOP - 1.0)))
    ports["gnd"].append(rect(cell, "Metal3", box(ground, TOP - 1.0)))
    track(cell, ground, TAP_TOP + 0.3, TOP - 1.0)
    lift(cell, ground, TAP_TOP + 0.3)
    return cell, ports
