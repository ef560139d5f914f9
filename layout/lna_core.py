# LNA core

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import pcell, put, rect, via, wire  # noqa: E402

# RF passives, as cmim side or rppd length in um
CIN_SIDE = 6.2
CT1_SIDE = 6.1
CC_SIDE = 16.0
CT2_SIDE = 5.65
COUT_SIDE = 5.03
RLS_LENGTH = 3.0
RLC_LENGTH = 3.0

# Sizes that the floorplan leaves room for
SIZE_LIMITS = {
    "CIN_SIDE": (4.0, 7.0), "CT1_SIDE": (4.0, 7.0), "CC_SIDE": (8.0, 16.0), "CT2_SIDE": (4.0, 7.0),
    "COUT_SIDE": (4.0, 7.0), "RLS_LENGTH": (1.0, 3.0), "RLC_LENGTH": (1.0, 3.0),
}

HEIGHT = 121.7
PAD = 2.0
PITCH = 5.8
ROW_Y = 112.5
Q1_X = 33.0
Q2_X = 112.6
Q1_FINGERS = 8
Q2_FINGERS = 4
PLANE_TOP = 106.4
STRAP_Y = 107.6
CHANNEL_Y = 118.8
VIA_HEIGHT = 0.61

# Fixed corners of the variable capacitors' Metal5 plates
# The cmim PCell insets its TopMetal1 plate by 0.075 to 0.51 um from the MIM, depending on the
# size, so every tap onto a top plate is kept 0.51 um inside the MIM.
CIN_RIGHT, CIN_TOP = 18.3, 115.8
CT1_RIGHT, CT1_TOP = 28.98, 114.3
CC_LEFT, CC_TOP = 83.4, 116.0
CT2_LEFT = 101.0
COUT_LEFT, COUT_BOTTOM = 144.07, 108.5

# Output ports
VCC_X = 134.5
C2_X = 140.0
RF_OUT_X = 153.5

# Finger currents, and the DC limits of Metal2 to Metal5 in the kit's technology LEF
# The stages are stacked, so both carry the same current.
Q1_FINGER_MA = 0.375
Q2_FINGER_MA = 0.75
STAGE_MA = Q1_FINGERS * Q1_FINGER_MA
METAL_MA = 2.0
TRUNK = STAGE_MA / METAL_MA
BASE_BUS = 0.3
EMITTER_BUS = 0.8


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


def outline(side):
    """The width of a cmim's Metal5 plate."""
    return side + 1.2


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


def plate_stack(cell, bottom, x, y):
    """Place a 3 x 3 via stack with four TopVia1 cuts, for an RF path into a MIM top plate."""
    device = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer="TopMetal1",
                   vn_columns=3, vn_rows=3, vt1_columns=2, vt1_rows=2)
    centre = device.dbbox().center()
    put(cell, device, x - centre.x, y - centre.y)


def riser(cell, x, y1, y2, width=0.5, metal="Metal3"):
    rect(cell, metal, box(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))


def row(cell, x0, fingers, mirror):
    """Place the fingers of one stage; return the finger centres."""
    device = pcell(cell.layout(), "npn13G2")
    centres = [x0 + PITCH * index for index in range(fingers)]
    for x in centres:
        put(cell, device, x, ROW_Y, 0, mirror)
    return centres


def collector_bus(cell, centres, finger_ma, stripe, side, exit_x):
    """Lift every collector stripe to a Metal2 bus that widens with the current it gathers; return its height."""
    y = stripe + side * 1.0
    for index, x in enumerate(centres):
        rect(cell, "Metal1", box(x - 0.4, min(stripe, y), x + 0.4, max(stripe, y)))
        via(cell, "Metal1", "Metal2", x, y, 1.1, 0.6)
        end = centres[index + 1] if index + 1 < len(centres) else exit_x
        width = max(BASE_BUS, math.ceil((index + 1) * finger_ma / METAL_MA * 100) / 100)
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


def strap(cell, plate, x, bottom="Metal3", y=STRAP_Y):
    """Bring a large top plate up to height y and down to bottom."""
    stack(cell, bottom, "TopMetal1", x, y)
    rect(cell, "TopMetal1", box(x - 0.82, plate.top - 0.5, x + 0.82, y))


def north(ports, name, x):
    ports.setdefault(name, []).append(box(x - PAD / 2, HEIGHT - PAD, x + PAD / 2, HEIGHT))


def south(ports, name, x):
    ports.setdefault(name, []).append(box(x - PAD / 2, 0, x + PAD / 2, PAD))


def check_sizes():
    """Refuse a passive size that the floorplan has no room for."""
    for name, (low, high) in SIZE_LIMITS.items():
        value = globals()[name]
        if not low <= value <= high:
            raise ValueError(f"{name} = {value} um is outside the {low} to {high} um that lna_core has room for")


def draw(layout):
    """Draw the block into a new cell named lna_core; return (cell, ports)."""
    check_sizes()
    cell = layout.create_cell("lna_core")
    ports = {}

    # Place the supply decoupling row
    supply = [capacitor(cell, 50, 51.2 * index, 4.0) for index in range(4)]
    for left, right in zip(supply, supply[1:]):
        rect(cell, "TopMetal1", box(left.right - 0.5, 20, right.left + 0.5, 40))

    # Place the feed, emitter and mid decoupling row
    # Cm sits low between the two CE plates, so that Cc has room above it to grow to 16 um. The CE
    # plates are joined by a TopMetal1 bridge under Cm. Cb1 sits low to leave room for Rst1 under Ct1.
    feed1 = capacitor(cell, 30, 0, 55.2)
    emitter = [capacitor(cell, 50, 31.2, 55.2), capacitor(cell, 50, 122.4, 55.2)]
    middle = capacitor(cell, 35.5, 85.7, 59.92)
    feed2 = capacitor(cell, 30, 173.6, 75.2)
    rect(cell, "TopMetal1", box(emitter[0].right - 0.5, 56.1, emitter[1].left + 0.5, middle.bottom - 1.7))

    # Place the stages and tie their rings down
    # The fingers share their guard rings at a 5.8 um pitch, which keeps each row short. Q1 is
    # mirrored so that its bases face the input ports and its collectors face Cc.
    q1 = row(cell, Q1_X, Q1_FINGERS, True)
    q2 = row(cell, Q2_X, Q2_FINGERS, False)
    ring_tap(cell, q1, ROW_Y - 3.33, [q1[0] + 2.9, q1[2] + 2.9, q1[6] + 2.9])
    ring_tap(cell, q2, ROW_Y - 2.88, [q2[2] + 2.9, q2[3] + 2.9])
    b1_y = ROW_Y + 1.02 + BASE_BUS / 2
    b2_y = ROW_Y - 1.02 - BASE_BUS / 2

    # Connect the input capacitor, which grows west and south from its north-east corner
    cin = capacitor(cell, CIN_SIDE, CIN_RIGHT - outline(CIN_SIDE), CIN_TOP - outline(CIN_SIDE))
    rf_in_x = 16.36
    strap(cell, cin, rf_in_x, "Metal3", 117.5)
    riser(cell, rf_in_x, 117.5, HEIGHT)
    north(ports, "rf_in", rf_in_x)
    stack(cell, "Metal3", "Metal5", 22.9, 115.5)
    wire(cell, "Metal5", 17.6, 115.5, 22.9, 115.5, VIA_HEIGHT)
    riser(cell, 22.9, 115.5, HEIGHT)
    north(ports, "g1", 22.9)

    # Join the first stage's bases to Ct1, which grows west and south from its north-east corner
    ct1 = capacitor(cell, CT1_SIDE, CT1_RIGHT - outline(CT1_SIDE), CT1_TOP - outline(CT1_SIDE))
    stack(cell, "Metal1", "Metal5", 28.9, b1_y)
    wire(cell, "Metal1", 28.9, b1_y, q1[-1] + 0.8, b1_y, BASE_BUS)
    riser(cell, 28.9, b1_y, HEIGHT)
    north(ports, "b1", 28.9)

    # Connect the first feed, with Rst1 between Ct1 and Cb1
    strap(cell, ct1, 27.02, "Metal4", 115.6)
    wire(cell, "Metal4", 27.02, 115.6, 34.9, 115.6, 0.5)
    stack(cell, "Metal3", "Metal4", 34.9, 115.6)
    riser(cell, 34.9, 115.6, HEIGHT)
    north(ports, "t1", 34.9)
    stack(cell, "Metal1", "TopMetal1", 26.5, 104.8)
    rect(cell, "TopMetal1", box(25.68, 104.8, 27.32, ct1.bottom + 0.5))
    resistor(cell, 1, 3.47, 26.0, 101.05)
    strap(cell, feed1, 26.5, "Metal1", 100.5)
    strap(cell, feed1, 20.0, "Metal3", 88.0)
    riser(cell, 20.0, 0, 88.0)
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

    # Gather the first stage's collectors into Cc, which grows east and south from its north-west corner
    c1_x = 78.0
    c1_y = collector_bus(cell, q1, Q1_FINGER_MA, ROW_Y - 1.01, -1, c1_x)
    plate_stack(cell, "Metal2", c1_x, c1_y)
    riser(cell, c1_x, c1_y, HEIGHT, TRUNK)
    north(ports, "c1", c1_x)
    cc = capacitor(cell, CC_SIDE, CC_LEFT, CC_TOP - outline(CC_SIDE))
    rect(cell, "TopMetal1", box(c1_x, c1_y - 0.82, cc.left + 0.5, c1_y + 0.82))

    # Join Cc to Ct2 along their north edges, and Ct2's east edge to the second stage's bases
    ct2 = capacitor(cell, CT2_SIDE, CT2_LEFT, CC_TOP - outline(CT2_SIDE))
    b2_x = CT2_LEFT + outline(SIZE_LIMITS["CT2_SIDE"][1]) + 0.35
    rect(cell, "Metal5", box(89.5, CC_TOP - 0.5, CT2_LEFT + 0.5, CC_TOP + 0.5))
    wire(cell, "Metal5", CT2_LEFT + outline(CT2_SIDE) - 0.3, b2_y, b2_x, b2_y, VIA_HEIGHT)
    stack(cell, "Metal1", "Metal5", b2_x, b2_y)
    wire(cell, "Metal1", b2_x, b2_y, q2[-1] + 0.8, b2_y, BASE_BUS)
    stack(cell, "Metal3", "Metal5", 90.0, 116.6)
    riser(cell, 90.0, 116.6, HEIGHT)
    north(ports, "b2", 90.0)

    # Connect the second feed, with Rst2 under Ct2 and vb2 brought under Cm to Cb2
    t2_x = CT2_LEFT + 1.93
    rect(cell, "TopMetal1", box(t2_x - 0.82, ct2.top - 0.5, t2_x + 0.82, 121.52))
    rect(cell, "TopMetal1", box(95.18, 119.88, t2_x + 0.82, 121.52))
    stack(cell, "Metal3", "TopMetal1", 96.0, 120.7)
    north(ports, "t2", 96.0)
    stack(cell, "Metal1", "TopMetal1", t2_x, 104.3)
    rect(cell, "TopMetal1", box(t2_x - 0.82, 104.3, t2_x + 0.82, ct2.bottom + 0.5))
    resistor(cell, 1, 0.72, t2_x - 0.5, 103.0)
    stack(cell, "Metal1", "Metal3", t2_x, 102.4)
    riser(cell, t2_x, 80.0, 102.4)
    wire(cell, "Metal3", 96.0, 80.0, t2_x, 80.0, 0.5)
    riser(cell, 96.0, 0, 80.0)
    south(ports, "vb2", 96.0)
    stack(cell, "Metal3", "Metal4", 96.0, 80.0)
    wire(cell, "Metal4", 96.0, 80.0, 186.0, 80.0, 0.5)
    stack(cell, "Metal3", "Metal4", 186.0, 80.0)
    riser(cell, 186.0, 80.0, STRAP_Y)
    strap(cell, feed2, 186.0)

    # Tie the second stage's emitters down to Cm and across to the mid port beside c1
    # Cm holds mid at RF ground, so its long DC route along the north edge costs little. The
    # trunk sits 0.8 um west of the row's centre, so that Cm's tab keeps its TopMetal1 space to CE.
    mid_x = q2[1] + 2.1
    wire(cell, "Metal2", q2[0] - 0.5, ROW_Y, q2[-1] + 0.5, ROW_Y, EMITTER_BUS)
    for x in (q2[0] + 2.9, mid_x):
        wire(cell, "Metal2", x, STRAP_Y, x, ROW_Y, 1.0)
        plate_stack(cell, "Metal2", x, STRAP_Y)
    rect(cell, "TopMetal1", box(q2[0] + 1.85, middle.top - 0.5, mid_x + 1.0, STRAP_Y))
    trunk_stack(cell, "Metal2", "Metal4", mid_x, ROW_Y)
    riser(cell, mid_x, ROW_Y, CHANNEL_Y, TRUNK, "Metal4")
    wire(cell, "Metal4", 84.0, CHANNEL_Y, mid_x, CHANNEL_Y, TRUNK)
    trunk_stack(cell, "Metal1", "Metal4", 84.0, CHANNEL_Y - 0.3)
    riser(cell, 84.0, CHANNEL_Y - 0.3, HEIGHT, TRUNK)
    north(ports, "mid", 84.0)

    # Place Rls between the c1 and mid risers, growing west from its mid end
    resistor(cell, 0.5, RLS_LENGTH, 81.8, 117.65, 90)
    stack(cell, "Metal1", "Metal3", c1_x, 117.9)
    wire(cell, "Metal1", c1_x, 117.9, 81.52 - RLS_LENGTH, 117.9, 0.46)
    wire(cell, "Metal1", 82.1, 117.9, 84.0, 117.9, 0.46)

    # Gather the second stage's collectors
    c2_y = collector_bus(cell, q2, Q2_FINGER_MA, ROW_Y + 1.01, 1, C2_X)
    trunk_stack(cell, "Metal2", "Metal3", C2_X, c2_y)
    riser(cell, C2_X, c2_y, HEIGHT, TRUNK)
    north(ports, "c2", C2_X)

    # Connect Rlc, growing west from its c2 end, and bring vcc_rf under CE and up past the c2 bus on Metal4
    rlc_x = VCC_X + 3.2
    resistor(cell, 0.5, RLC_LENGTH, rlc_x, 115.7, 90)
    stack(cell, "Metal1", "Metal2", rlc_x + 0.28, c2_y + 0.5)
    wire(cell, "Metal1", rlc_x + 0.28, c2_y + 0.5, rlc_x + 0.28, 115.95, 0.3)
    stack(cell, "Metal1", "Metal4", VCC_X, 115.95)
    wire(cell, "Metal1", VCC_X, 115.95, rlc_x - RLC_LENGTH - 0.28, 115.95, 0.46)
    stack(cell, "Metal3", "TopMetal1", 147.5, 2.0)
    rect(cell, "TopMetal1", box(146.68, 1.18, 148.32, supply[2].bottom + 0.5))
    riser(cell, 147.5, 0, 104.0)
    stack(cell, "Metal3", "Metal4", 147.5, 104.0)
    wire(cell, "Metal4", VCC_X, 104.0, 147.5, 104.0, 0.5)
    riser(cell, VCC_X, 104.0, HEIGHT - 1.0, 0.5, "Metal4")
    stack(cell, "Metal3", "Metal4", VCC_X, HEIGHT - 1.0)
    north(ports, "vcc_rf", VCC_X)
    south(ports, "vcc_rf", 147.5)

    # Connect the output capacitor, which grows east and north from its south-west corner, and Rout
    cout = capacitor(cell, COUT_SIDE, COUT_LEFT, COUT_BOTTOM)
    o2_x = COUT_LEFT + 1.93
    strap(cell, cout, o2_x, "Metal3", 117.5)
    riser(cell, o2_x, 117.5, HEIGHT)
    north(ports, "o2", o2_x)
    stack(cell, "Metal1", "Metal5", RF_OUT_X, 113.0)
    wire(cell, "Metal5", cout.right, 113.0, RF_OUT_X, 113.0, VIA_HEIGHT)
    riser(cell, RF_OUT_X, 113.0, HEIGHT)
    north(ports, "rf_out", RF_OUT_X)
    resistor(cell, 0.5, 4.62, RF_OUT_X - 0.25, 108.1)
    drop(cell, RF_OUT_X, 107.8)

    # Bring the Metal5 plane out to the gnd port
    stack(cell, "Metal3", "Metal5", 130.0, 2.0)
    wire(cell, "Metal5", 130.0, 2.0, 130.0, 4.5, 0.7)
    south(ports, "gnd", 130.0)

    # Draw the port boxes
    for boxes in ports.values():
        for port in boxes:
            rect(cell, "Metal3", port)
    return cell, ports
