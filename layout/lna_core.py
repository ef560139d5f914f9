# LNA core

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import pcell, put, rect, via, wire  # noqa: E402

HEIGHT = 121.7
PAD = 2.0
PITCH = 5.8
FINGERS = 8
ROW_Y = 112.5
Q1_X = 33.0
Q2_X = 103.0
PLANE_TOP = 106.4
STRAP_Y = 107.6
CHANNEL_Y = 118.8
VIA_HEIGHT = 0.61

# Stage current, and the DC limits of Metal2 to Metal5 in the kit's technology LEF
FINGER_MA = 0.375
STAGE_MA = FINGERS * FINGER_MA
METAL_MA = 2.0
TRUNK = STAGE_MA / METAL_MA
BASE_BUS = 0.3
EMITTER_BUS = 0.8


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


def capacitor(cell, size, x, y):
    """Place a cmim with its Metal5 plate's lower left corner at (x, y); return its TopMetal1 plate."""
    device = pcell(cell.layout(), "cmim", w=f"{size}u", l=f"{size}u")
    put(cell, device, x + 0.6, y + 0.6)
    return device.dbbox(cell.layout().layer(126, 0)).moved(x + 0.6, y + 0.6)


def resistor(cell, width, length, x, y, rotation=0):
    """Place an rppd with its body's lower left corner at (x, y) before rotation."""
    put(cell, pcell(cell.layout(), "rppd", w=f"{width}u", l=f"{length}u"), x, y, rotation)


def stack(cell, bottom, top, x, y):
    via(cell, bottom, top, x, y, 1.1, 1.1)


def trunk_stack(cell, bottom, top, x, y):
    """Place a 3 x 3 via stack, whose 0.4 mA cuts carry the whole stage current."""
    via(cell, bottom, top, x, y, 1.6, 1.6)


def riser(cell, x, y1, y2, width=0.5, metal="Metal3"):
    rect(cell, metal, box(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))


def row(cell, x0, mirror):
    """Place the fingers of one stage; return the finger centres."""
    device = pcell(cell.layout(), "npn13G2")
    centres = [x0 + PITCH * index for index in range(FINGERS)]
    for x in centres:
        put(cell, device, x, ROW_Y, 0, mirror)
    return centres


def collector_bus(cell, centres, stripe, side, exit_x):
    """Lift every collector stripe to a Metal2 bus that widens with the current it gathers; return its height."""
    y = stripe + side * 1.0
    for index, x in enumerate(centres):
        rect(cell, "Metal1", box(x - 0.4, min(stripe, y), x + 0.4, max(stripe, y)))
        via(cell, "Metal1", "Metal2", x, y, 1.1, 0.6)
        end = centres[index + 1] if index + 1 < len(centres) else exit_x
        width = max(BASE_BUS, math.ceil((index + 1) * FINGER_MA / METAL_MA * 100) / 100)
        rect(cell, "Metal2", box(x, y - width / 2, end, y + width / 2))
    return y


def ring_tap(cell, centres, y, drops):
    """Tie a row's bottom guard ring to the Metal5 plane."""
    # Keep the tap as narrow as the ring, because the ring's pSD must enclose its Activ by 0.2 um.
    left, right = centres[0] - 2.8, centres[-1] + 2.8
    tap = pcell(cell.layout(), "ptap1", w="0.5u", l=f"{right - left:.2f}u")
    put(cell, tap, right, y - 0.25, 90)
    wire(cell, "Metal1", left, y, right, y, 0.4)
    for x in drops:
        drop(cell, x, y)


def drop(cell, x, y):
    """Tie Metal1 at height y down to the Metal5 plane."""
    stack(cell, "Metal1", "Metal5", x, STRAP_Y)
    wire(cell, "Metal1", x, STRAP_Y, x, y, 0.5)
    wire(cell, "Metal5", x, PLANE_TOP, x, STRAP_Y, 0.7)


def strap(cell, plate, x, bottom="Metal3"):
    """Bring a large top plate up to the strap row and down to bottom."""
    stack(cell, bottom, "TopMetal1", x, STRAP_Y)
    rect(cell, "TopMetal1", box(x - 0.82, plate.top - 0.5, x + 0.82, STRAP_Y))


def north(ports, name, x):
    ports.setdefault(name, []).append(box(x - PAD / 2, HEIGHT - PAD, x + PAD / 2, HEIGHT))


def south(ports, name, x):
    ports.setdefault(name, []).append(box(x - PAD / 2, 0, x + PAD / 2, PAD))


def draw(layout):
    """Draw the block into a new cell named lna_core; return (cell, ports)."""
    cell = layout.create_cell("lna_core")
    ports = {}

    # Place the supply decoupling row
    supply = [capacitor(cell, 50, 51.2 * index, 4.0) for index in range(4)]
    for left, right in zip(supply, supply[1:]):
        rect(cell, "TopMetal1", box(left.right - 0.5, 20, right.left + 0.5, 40))

    # Place the feed, emitter and mid decoupling row
    feed1 = capacitor(cell, 30, 0, 75.2)
    emitter = [capacitor(cell, 50, 31.2, 55.2), capacitor(cell, 50, 82.4, 55.2)]
    rect(cell, "TopMetal1", box(emitter[0].right - 0.5, 70, emitter[1].left + 0.5, 90))
    middle = capacitor(cell, 35.5, 133.6, 69.7)
    feed2 = capacitor(cell, 30, 170.3, 75.2)

    # Place the stages and tie their rings down
    # The fingers share their guard rings at a 5.8 um pitch, which keeps each row short. Q1 is
    # mirrored so that its bases face the input ports and its collectors face Cc.
    q1 = row(cell, Q1_X, True)
    q2 = row(cell, Q2_X, False)
    ring_tap(cell, q1, ROW_Y - 3.33, [q1[0] + 2.9, q1[2] + 2.9, q1[6] + 2.9])
    ring_tap(cell, q2, ROW_Y - 2.88, [q2[0] + 2.9, q2[3] + 2.9, q2[6] + 2.9])
    b1_y = ROW_Y + 1.02 + BASE_BUS / 2
    b2_y = ROW_Y - 1.02 - BASE_BUS / 2

    # Connect the input capacitor
    cin = capacitor(cell, 5.8, 11.0, 107.4)
    stack(cell, "Metal3", "TopMetal1", cin.right - 0.82, 117.0)
    rect(cell, "TopMetal1", box(cin.right - 1.64, cin.top - 0.5, cin.right, 117.0))
    riser(cell, cin.right - 0.82, 117.0, HEIGHT)
    north(ports, "rf_in", cin.right - 0.82)
    rect(cell, "Metal5", box(17.3, 114.0, 18.0, 115.8))
    stack(cell, "Metal3", "Metal5", 22.9, 115.5)
    wire(cell, "Metal5", 17.6, 115.5, 22.9, 115.5, VIA_HEIGHT)
    riser(cell, 22.9, 115.5, HEIGHT)
    north(ports, "g1", 22.9)

    # Join the first stage's bases to Ct1
    ct1 = capacitor(cell, 5.38, 22.4, 107.2)
    stack(cell, "Metal1", "Metal5", 28.9, b1_y)
    wire(cell, "Metal1", 28.9, b1_y, q1[-1] + 0.8, b1_y, BASE_BUS)
    riser(cell, 28.9, b1_y, HEIGHT)
    north(ports, "b1", 28.9)

    # Connect the first feed
    stack(cell, "Metal4", "TopMetal1", 27.3, 115.0)
    rect(cell, "TopMetal1", box(26.48, ct1.top - 0.5, 28.12, 115.0))
    wire(cell, "Metal4", 27.3, 115.0, 34.9, 115.0, 0.5)
    stack(cell, "Metal3", "Metal4", 34.9, 115.0)
    riser(cell, 34.9, 115.0, HEIGHT)
    north(ports, "t1", 34.9)
    stack(cell, "Metal1", "TopMetal1", 21.5, 111.5)
    rect(cell, "TopMetal1", box(21.5, 110.68, ct1.left + 0.5, 112.32))
    resistor(cell, 1, 3.47, 19.5, 107.75)
    rect(cell, "Metal1", box(20.0, 111.35, 21.5, 111.65))
    strap(cell, feed1, 20.0, "Metal1")
    riser(cell, 20.0, 0, STRAP_Y)
    south(ports, "vb1", 20.0)

    # Feed the first stage's emitters from the middle of the row
    e1_x = q1[3] + 2.9
    wire(cell, "Metal2", q1[0] - 0.5, ROW_Y, q1[-1] + 0.5, ROW_Y, EMITTER_BUS)
    trunk_stack(cell, "Metal2", "Metal3", e1_x, ROW_Y)
    riser(cell, e1_x, ROW_Y, HEIGHT, TRUNK)
    north(ports, "e1", e1_x)

    # Run edc from its north port past CE to its south port, with the stage current for RE
    edc_x = e1_x + 6.0
    strap(cell, emitter[0], edc_x)
    riser(cell, edc_x, 0, HEIGHT, TRUNK)
    north(ports, "edc", edc_x)
    south(ports, "edc", edc_x)

    # Gather the first stage's collectors into Cc
    c1_x = 78.0
    c1_y = collector_bus(cell, q1, ROW_Y - 1.01, -1, c1_x)
    trunk_stack(cell, "Metal2", "TopMetal1", c1_x, c1_y)
    riser(cell, c1_x, c1_y, HEIGHT, TRUNK)
    north(ports, "c1", c1_x)
    cc = capacitor(cell, 8.0, 78.9, 107.4)
    rect(cell, "TopMetal1", box(c1_x, c1_y - 0.82, cc.left + 0.5, c1_y + 0.82))

    # Join the second stage's bases to Cc and Ct2
    ct2 = capacitor(cell, 4.92, 88.4, 110.48)
    rect(cell, "Metal5", box(87.7, 110.48, 88.6, 116.6))
    stack(cell, "Metal3", "Metal5", 90.0, 117.3)
    wire(cell, "Metal5", 90.0, 116.0, 90.0, 117.3, 0.7)
    riser(cell, 90.0, 117.3, HEIGHT)
    north(ports, "b2", 90.0)
    stack(cell, "Metal1", "Metal5", 95.0, b2_y)
    wire(cell, "Metal5", 94.0, b2_y, 95.0, b2_y, VIA_HEIGHT)
    wire(cell, "Metal1", 95.0, b2_y, q2[-1] + 0.8, b2_y, BASE_BUS)

    # Connect the second feed, with vb2 under the capacitors to Cb2
    rect(cell, "TopMetal1", box(ct2.right - 1.64, ct2.top - 0.5, ct2.right, 118.32))
    rect(cell, "TopMetal1", box(ct2.right - 1.64, 116.68, 96.82, 118.32))
    stack(cell, "Metal1", "TopMetal1", 96.0, 117.5)
    riser(cell, 96.0, 117.5, HEIGHT)
    north(ports, "t2", 96.0)
    resistor(cell, 1, 0.72, 95.5, 114.6)
    wire(cell, "Metal1", 96.0, 115.6, 96.0, 117.5, 0.4)
    stack(cell, "Metal1", "Metal3", 96.0, 114.3)
    riser(cell, 96.0, 0, 114.3)
    south(ports, "vb2", 96.0)
    stack(cell, "Metal3", "Metal4", 96.0, 60.0)
    wire(cell, "Metal4", 96.0, 60.0, 186.0, 60.0, 0.5)
    stack(cell, "Metal3", "Metal4", 186.0, 60.0)
    riser(cell, 186.0, 60.0, STRAP_Y)
    strap(cell, feed2, 186.0)

    # Bring the second stage's emitters across to the mid port beside c1
    # Cm holds mid at RF ground, so its long route costs little and keeps c1 short. Rls sits
    # between the c1 and mid risers.
    mid_x = q2[3] + 2.9
    wire(cell, "Metal2", q2[0] - 0.5, ROW_Y, 149.0, ROW_Y, EMITTER_BUS)
    trunk_stack(cell, "Metal2", "Metal4", mid_x, ROW_Y)
    riser(cell, mid_x, ROW_Y, CHANNEL_Y, TRUNK, "Metal4")
    wire(cell, "Metal4", 84.0, CHANNEL_Y, mid_x, CHANNEL_Y, TRUNK)
    trunk_stack(cell, "Metal1", "Metal4", 84.0, CHANNEL_Y - 0.3)
    riser(cell, 84.0, CHANNEL_Y - 0.3, HEIGHT, TRUNK)
    north(ports, "mid", 84.0)
    resistor(cell, 0.5, 2.04, 81.8, 117.65, 90)
    stack(cell, "Metal1", "Metal3", c1_x, 117.9)
    wire(cell, "Metal1", c1_x, 117.9, 79.5, 117.9, 0.46)
    wire(cell, "Metal1", 82.1, 117.9, 84.0, 117.9, 0.46)
    wire(cell, "Metal2", 149.0, STRAP_Y, 149.0, ROW_Y, 0.6)
    strap(cell, middle, 149.0, "Metal2")

    # Gather the second stage's collectors
    c2_x = 153.5
    c2_y = collector_bus(cell, q2, ROW_Y + 1.01, 1, c2_x)
    trunk_stack(cell, "Metal2", "Metal3", c2_x, c2_y)
    riser(cell, c2_x, c2_y, HEIGHT, TRUNK)
    north(ports, "c2", c2_x)

    # Connect Rlc and bring vcc_rf up past the c2 bus on Metal4
    resistor(cell, 0.5, 1.61, 150.7, 115.7, 90)
    stack(cell, "Metal1", "Metal2", 150.98, c2_y + 0.5)
    wire(cell, "Metal1", 150.98, c2_y + 0.5, 150.98, 115.95, 0.3)
    stack(cell, "Metal1", "Metal4", 147.5, 115.95)
    wire(cell, "Metal1", 147.5, 115.95, 148.8, 115.95, 0.46)
    stack(cell, "Metal3", "TopMetal1", 147.5, 2.0)
    rect(cell, "TopMetal1", box(146.68, 1.18, 148.32, supply[2].bottom + 0.5))
    riser(cell, 147.5, 0, 104.0)
    stack(cell, "Metal3", "Metal4", 147.5, 104.0)
    riser(cell, 147.5, 104.0, HEIGHT - 1.0, 0.5, "Metal4")
    stack(cell, "Metal3", "Metal4", 147.5, HEIGHT - 1.0)
    north(ports, "vcc_rf", 147.5)
    south(ports, "vcc_rf", 147.5)

    # Connect the output capacitor and Rout
    cout = capacitor(cell, 4.85, 156.5, 108.5)
    rect(cell, "TopMetal1", box(158.68, cout.top - 0.5, 160.32, 116.4))
    stack(cell, "Metal3", "TopMetal1", 159.5, 116.4)
    riser(cell, 159.5, 116.4, HEIGHT)
    north(ports, "o2", 159.5)
    stack(cell, "Metal1", "Metal5", 165.5, 113.0)
    wire(cell, "Metal5", 162.0, 113.0, 165.5, 113.0, VIA_HEIGHT)
    riser(cell, 165.5, 113.0, HEIGHT)
    north(ports, "rf_out", 165.5)
    resistor(cell, 0.5, 4.62, 165.25, 108.1)
    drop(cell, 165.5, 107.8)

    # Bring the Metal5 plane out to the gnd port
    stack(cell, "Metal3", "Metal5", 130.0, 2.0)
    wire(cell, "Metal5", 130.0, 2.0, 130.0, 4.5, 0.7)
    south(ports, "gnd", 130.0)

    # Draw the port boxes
    for boxes in ports.values():
        for port in boxes:
            rect(cell, "Metal3", port)
    return cell, ports
