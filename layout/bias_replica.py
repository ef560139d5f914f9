# Bias mirror and replica

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import pcell, pins, put, rect, via, wire  # noqa: E402

WIDTH, HEIGHT = 120.6, 77.0
PORT = 2.2
TRACK = 0.4
NARROW = 0.3
RISER = 0.6
CROSS = 1.0

# Ten columns of rppd units at a 3 um pitch from X0, with four HBTs (dummy, QD,
# QR1, dummy) between the two rows of matched units.
#   high row, west to east: Rref RE Rs Rref Rref RD RE Rref
#   low row, west to east:  Rref RE RD Rref Rref Rs RE Rref
# Each group is point-symmetric about the array's centre. Column -1, column 8
# and the rows below and above hold dummies shorted to the substrate ring.
X0 = 52.0
PITCH = 3.0
Y_DUMMY_LOW, Y_LOW, Y_HBT, Y_HIGH, Y_DUMMY_HIGH = 3.0, 8.76, 15.91, 20.71, 25.27

# Metal2 tracks between the rows
RS1_TRACK, RD1_TRACK, LOW_TRACK = 6.6, 7.25, 7.9
ES_TRACK, MID_TRACK = 13.57, 14.17
VB1_TRACK, HIGH_TRACK = 17.64, 18.24
TOP_TRACK = 24.39

# Replica stack and vb2 divider
Y_STACK = 40.0
QV1_X, QV2_X, QR2_X = 57.5, 65.0, 76.0

# vb2's cap: 30 um by 43 um (1.9 pF) between vb2 and vcc_rf, with its supply
# tap west of the plate, clear of the edc sheet on Metal4
VB2_CAP_L = 43.0
VB2_CAP_VIA_X, VB2_CAP_TAP_Y = 89.0, 70.0

# Metal3 spines and the cap vias beside the array
ES_X, GND_X = 45.4, 55.5
CR1_X, VB1_X = 85.8, 86.4
WEST_VIA_X, EAST_VIA_X = 42.0, 88.2
EDC_X = 60.7


def column(c):
    """Centre of a unit in column c."""
    return X0 + 1.5 + PITCH * (c + 1)


def low_end(y):
    return y - 0.28


def high_end(y):
    return y + 3.08


def hbt(k):
    return X0 + 3.75 + 7.5 * k


def collector(y):
    return y + 1.13


def base(y):
    return y - 1.14


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


def centre(pin):
    return pin.center().x, pin.center().y


def end(cell, x, y):
    """Four vias from a unit's contact strip up to Metal3."""
    via(cell, "Metal1", "Metal3", x, y, 2.1, 0.3)


def junction(cell, x, y):
    """Four vias between a Metal3 stub and a Metal2 track."""
    via(cell, "Metal2", "Metal3", x, y, 2.1, 0.3)


def stub(cell, x, y_end, y_track):
    """Take a unit's end to a Metal2 track on a Metal3 stub."""
    end(cell, x, y_end)
    wire(cell, "Metal3", x, y_end, x, y_track, NARROW)
    junction(cell, x, y_track)


def riser(cell, x, y1, y2):
    """Join two unit ends on Metal3."""
    end(cell, x, y1)
    end(cell, x, y2)
    wire(cell, "Metal3", x, y1, x, y2, RISER)


def up(cell, x, y):
    """Stack one via from Metal1 to Metal3 on an HBT strip."""
    via(cell, "Metal1", "Metal3", x, y, NARROW, NARROW)
    # Grow the lone Metal2 pad to its minimum area (M2.d).
    rect(cell, "Metal2", box(x - 0.35, y - 0.11, x + 0.35, y + 0.11))


def m1_m2(cell, x, y):
    via(cell, "Metal1", "Metal2", x, y, NARROW, NARROW)


def m2_m3(cell, x, y):
    via(cell, "Metal2", "Metal3", x, y, NARROW, NARROW)


def track(cell, y, x1, x2, width=TRACK):
    wire(cell, "Metal2", x1, y, x2, y, width)


def top_plate(cell, x_via, y, x_plate, port=False):
    """Bring a MIM top plate out to Metal3 beside the cap."""
    size = PORT if port else 1.2
    via(cell, "Metal3", "TopMetal1", x_via, y, size, size)
    rect(cell, "TopMetal1", box(min(x_via, x_plate) - 0.82, y - 0.9, max(x_via, x_plate) + 0.82, y + 0.9))


def port_box(x, y, width=PORT):
    return box(x - width / 2, y - PORT / 2, x + width / 2, y + PORT / 2)


def draw(layout):
    """Draw the block into a new cell named bias_replica; return (cell, ports)."""
    cell = layout.create_cell("bias_replica")
    unit = pcell(layout, "rppd", w="2u", l="2.8u")
    npn = pcell(layout, "npn13G2")
    filter_unit = pcell(layout, "rppd", w="0.5u", l="1.7u")

    # Place the matched units and dummies
    for y in (Y_DUMMY_LOW, Y_LOW, Y_HIGH, Y_DUMMY_HIGH):
        for c in range(-1, 9):
            put(cell, unit, column(c) - 1.0, y)
    for k in range(4):
        put(cell, npn, hbt(k), Y_HBT)

    # Ring the array with substrate taps
    west_ring, east_ring = X0 - 0.7, X0 + 30.7
    strip = pcell(layout, "ptap1", w="32.4u", l="1u")
    put(cell, strip, X0 - 1.2, 1.0)
    put(cell, strip, X0 - 1.2, 29.07)
    side = pcell(layout, "ptap1", w="1u", l="26.27u")
    put(cell, side, X0 - 1.2, 2.4)
    put(cell, side, X0 + 30.2, 2.4)
    for x in (west_ring, east_ring):
        rect(cell, "Metal1", box(x - 0.42, 1.5, x + 0.42, 29.6))
    for y in (1.5, 29.6):
        rect(cell, "Metal1", box(west_ring, y - 0.42, east_ring, y + 0.42))

    # Short the dummy units to the ring
    rect(cell, "Metal1", box(column(-1) - 0.98, 1.5, column(8) + 0.98, high_end(Y_DUMMY_LOW) + 0.15))
    rect(cell, "Metal1", box(column(-1) - 0.98, low_end(Y_DUMMY_HIGH) - 0.15, column(8) + 0.98, 29.6))
    for y in (Y_LOW, Y_HIGH):
        for c, x_ring in ((-1, west_ring), (8, east_ring)):
            rect(cell, "Metal1", box(column(c) - 0.98, low_end(y) - 0.15, column(c) + 0.98, high_end(y) + 0.15))
            rect(cell, "Metal1", box(min(column(c), x_ring), y + 1.0, max(column(c), x_ring), y + 1.8))

    # Short the dummy HBTs to the ring
    for k, x_ring in ((0, west_ring), (3, east_ring)):
        x = hbt(k)
        for y in (collector(Y_HBT), base(Y_HBT)):
            m1_m2(cell, x, y)
            wire(cell, "Metal1", x, y, x_ring, y, 0.24)
        wire(cell, "Metal2", x, base(Y_HBT) + 0.15, x, collector(Y_HBT) - 0.15, 0.6)

    # Take RE up to the edc sheet and down to gnd
    for c in (1, 6):
        x = column(c)
        riser(cell, x, low_end(Y_HIGH), high_end(Y_LOW))
        rect(cell, "Metal3", box(x - 0.55, Y_HBT - 0.6, x + 0.55, Y_HBT + 1.0))
        via(cell, "Metal3", "Metal4", x, Y_HBT + 0.2, 1.1, 1.6)
        # Take gnd through the same stacks as every other unit end, so the RE
        # units carry as much terminal resistance as the Rs and Rref units.
        for y_end, y_plate in ((high_end(Y_HIGH), Y_DUMMY_HIGH + 1.2), (low_end(Y_LOW), Y_DUMMY_LOW + 1.4)):
            end(cell, x, y_end)
            wire(cell, "Metal3", x, y_end, x, y_plate, RISER)
            via(cell, "Metal1", "Metal3", x, y_plate, 2.1, 1.1)
    rect(cell, "Metal4", box(X0 + 1.0, Y_LOW + 0.7, X0 + 30.0, HEIGHT))
    rect(cell, "Metal3", port_box(EDC_X, HEIGHT - PORT / 2, 2 * PORT))
    via(cell, "Metal3", "Metal4", EDC_X, HEIGHT - PORT / 2, 2 * PORT, PORT)

    # Chain the Rref units
    for a, b in ((0, 3), (4, 7)):
        stub(cell, column(a), high_end(Y_HIGH), TOP_TRACK)
        stub(cell, column(b), high_end(Y_HIGH), TOP_TRACK)
        track(cell, TOP_TRACK, column(a), column(b), 0.5)
        stub(cell, column(a), low_end(Y_LOW), LOW_TRACK)
        stub(cell, column(b), low_end(Y_LOW), LOW_TRACK)
        track(cell, LOW_TRACK, column(a), column(b))
    for c in (3, 4):
        stub(cell, column(c), low_end(Y_HIGH), HIGH_TRACK)
        stub(cell, column(c), high_end(Y_LOW), MID_TRACK)
    track(cell, HIGH_TRACK, column(3), column(4))
    track(cell, MID_TRACK, column(3), column(4))
    riser(cell, column(7), low_end(Y_HIGH), high_end(Y_LOW))

    # End Rref on its line copy
    rref_line = put(cell, pcell(layout, "rppd", w="10u", l="1.35u"), 49.8, 5.0, 90)
    rr8, line_gnd = pins(rref_line)
    stub(cell, column(0), high_end(Y_LOW), MID_TRACK)
    track(cell, MID_TRACK, rr8.center().x, column(0))
    rect(cell, "Metal2", box(rr8.left, MID_TRACK - 0.2, rr8.right, MID_TRACK + 0.8))
    via(cell, "Metal1", "Metal2", rr8.center().x, MID_TRACK + 0.3, NARROW, 1.1)
    rect(cell, "Metal1", box(line_gnd.left, 9.0, west_ring, 9.6))

    # Bring iref in and sense vref at its first unit
    stub(cell, column(0), low_end(Y_HIGH), HIGH_TRACK)
    track(cell, HIGH_TRACK, PORT / 2, column(0))
    m2_m3(cell, PORT / 2, HIGH_TRACK)
    sense_filter = put(cell, filter_unit, 49.5, low_end(Y_HIGH) - 0.25, 90)
    vref, iref_sense = pins(sense_filter)
    wire(cell, "Metal3", iref_sense.center().x, low_end(Y_HIGH), column(0), low_end(Y_HIGH), NARROW)
    up(cell, *centre(iref_sense))
    m1_m2(cell, *centre(vref))
    track(cell, low_end(Y_HIGH), WEST_VIA_X, vref.center().x, NARROW)
    m2_m3(cell, WEST_VIA_X, low_end(Y_HIGH))

    # Wire QD and RD
    x = hbt(1)
    riser_x, cross_x = column(5) + 1.5, column(1) + 1.5
    up(cell, x + 0.8, collector(Y_HBT))
    up(cell, x + 0.8, base(Y_HBT))
    wire(cell, "Metal3", x + 0.8, base(Y_HBT), x + 0.8, collector(Y_HBT), NARROW)
    wire(cell, "Metal2", x + 0.8, collector(Y_HBT) + 0.05, x + 0.8, VB1_TRACK, NARROW)
    via(cell, "Metal2", "Metal3", x, Y_HBT, 1.1, 1.1)
    wire(cell, "Metal3", x, Y_HBT, x, high_end(Y_LOW), RISER)
    end(cell, column(2), high_end(Y_LOW))
    stub(cell, column(2), low_end(Y_LOW), RD1_TRACK)
    track(cell, RD1_TRACK, column(2), riser_x)
    junction(cell, riser_x, RD1_TRACK)
    wire(cell, "Metal3", riser_x, RD1_TRACK, riser_x, low_end(Y_HIGH), CROSS)
    wire(cell, "Metal3", column(5), low_end(Y_HIGH), riser_x, low_end(Y_HIGH), RISER)
    end(cell, column(5), low_end(Y_HIGH))

    # Wire QR1 and Rs
    x = hbt(2)
    via(cell, "Metal2", "Metal3", x, Y_HBT, 1.1, 1.1)
    wire(cell, "Metal3", x, Y_HBT, x, high_end(Y_LOW), RISER)
    end(cell, column(5), high_end(Y_LOW))
    m2_m3(cell, x, ES_TRACK)
    stub(cell, column(5), low_end(Y_LOW), RS1_TRACK)
    track(cell, RS1_TRACK, cross_x, column(5))
    junction(cell, cross_x, RS1_TRACK)
    wire(cell, "Metal3", cross_x, RS1_TRACK, cross_x, low_end(Y_HIGH), CROSS)
    wire(cell, "Metal3", cross_x, low_end(Y_HIGH), column(2), low_end(Y_HIGH), RISER)
    end(cell, column(2), low_end(Y_HIGH))
    up(cell, x + 0.8, collector(Y_HBT))
    wire(cell, "Metal3", x + 0.8, collector(Y_HBT), x + 0.8, HIGH_TRACK, NARROW)
    m2_m3(cell, x + 0.8, HIGH_TRACK)
    m1_m2(cell, x + 0.6, base(Y_HBT))
    wire(cell, "Metal2", x + 0.6, base(Y_HBT) - 0.05, x + 0.6, MID_TRACK, NARROW)

    # Filter es to vsense
    track(cell, ES_TRACK, ES_X, hbt(2), NARROW)
    m2_m3(cell, ES_X, ES_TRACK)
    wire(cell, "Metal3", ES_X, ES_TRACK, ES_X, 41.5, NARROW)
    m2_m3(cell, ES_X, 41.5)
    sense = put(cell, filter_unit, 43.6, 41.78)
    es, vsense = pins(sense)
    track(cell, es.center().y, es.center().x, ES_X, NARROW)
    m1_m2(cell, *centre(es))
    up(cell, *centre(vsense))
    wire(cell, "Metal3", vsense.center().x, vsense.center().y, WEST_VIA_X, vsense.center().y, NARROW)

    # Place the Rs and RD line copies
    line_copy = pcell(layout, "rppd", w="20u", l="0.54u")
    rd_gnd, rd2 = pins(put(cell, line_copy, 60.0, 31.1))
    rs_gnd, rs2 = pins(put(cell, line_copy, 54.0, 33.3))
    for x, pin in ((column(2), rs2), (column(5), rd2)):
        end(cell, x, high_end(Y_HIGH))
        wire(cell, "Metal3", x, high_end(Y_HIGH), x, pin.center().y, RISER)
        via(cell, "Metal1", "Metal3", x, pin.center().y, 4.0, NARROW)

    # Return the line copies to gnd beside the RE units
    rect(cell, "Metal1", box(column(6) - 0.5, 29.6, column(6) + 0.5, rd_gnd.top))
    rect(cell, "Metal1", box(column(1) - 1.7, 29.6, column(1) - 0.7, rs_gnd.top))

    # Tie the ring and the stack's substrate strip to the gnd port
    put(cell, pcell(layout, "ptap1", w="27u", l="1u"), 53.0, 35.1)
    via(cell, "Metal1", "Metal3", GND_X, 27.5, 2.1, 2.1)
    via(cell, "Metal1", "Metal3", GND_X, 35.6, 1.6, NARROW)
    wire(cell, "Metal3", GND_X, 27.5, GND_X, HEIGHT - 1.0, 2.0)

    # Feed br1 from vb1
    feed = put(cell, pcell(layout, "rppd", w="1u", l="29.8u"), 84.0, MID_TRACK + 0.28)
    br1, vb1 = pins(feed)
    track(cell, MID_TRACK, hbt(2) + 0.6, br1.center().x)
    m1_m2(cell, *centre(br1))
    m1_m2(cell, *centre(vb1))
    track(cell, vb1.center().y, vb1.center().x, VB1_X, NARROW)
    m2_m3(cell, VB1_X, vb1.center().y)

    # Take vb1 east and north
    track(cell, VB1_TRACK, hbt(1) + 0.8, VB1_X, NARROW)
    m2_m3(cell, VB1_X, VB1_TRACK)
    wire(cell, "Metal3", VB1_X, VB1_TRACK, VB1_X, HEIGHT - 1.0, NARROW)

    # Take cr1 up to QR2
    track(cell, HIGH_TRACK, hbt(2) + 0.8, CR1_X)
    m2_m3(cell, CR1_X, HIGH_TRACK)
    wire(cell, "Metal3", CR1_X, HIGH_TRACK, CR1_X, Y_STACK, NARROW)
    m2_m3(cell, CR1_X, Y_STACK)
    track(cell, Y_STACK, QR2_X, CR1_X, NARROW)

    # Place QV1, QV2 and QR2
    for x in (QV1_X, QV2_X, QR2_X):
        put(cell, npn, x, Y_STACK)
    for x in (QV1_X, QV2_X):
        up(cell, x + 0.6, collector(Y_STACK))
        up(cell, x + 0.6, base(Y_STACK))
        wire(cell, "Metal3", x + 0.6, base(Y_STACK), x + 0.6, collector(Y_STACK), NARROW)
        m2_m3(cell, x, Y_STACK)
    wire(cell, "Metal3", GND_X, Y_STACK, QV1_X, Y_STACK, NARROW)
    wire(cell, "Metal3", QV1_X + 0.6, Y_STACK, QV2_X, Y_STACK, NARROW)

    # Divide vcc_rf down to vb2
    lower = put(cell, pcell(layout, "rppd", w="0.5u", l="12.3u"), QV2_X - 0.25, 46.0)
    upper = put(cell, pcell(layout, "rppd", w="0.5u", l="4.7u"), QV2_X - 0.25, 60.0)
    dv2, vb2 = pins(lower)
    vb2_upper, vcc_rf = pins(upper)
    rect(cell, "Metal1", box(dv2.left, collector(Y_STACK), dv2.right, dv2.top))
    rect(cell, "Metal1", box(vb2.left, vb2.bottom, vb2.right, vb2_upper.top))
    vb2_y = (vb2.top + vb2_upper.bottom) / 2
    m1_m2(cell, QV2_X, vb2_y)
    track(cell, vb2_y, QV2_X, EAST_VIA_X, NARROW)
    m2_m3(cell, EAST_VIA_X, vb2_y)
    m2_m3(cell, 70.0, vb2_y)
    wire(cell, "Metal3", 70.0, vb2_y, 70.0, HEIGHT - 1.0, NARROW)

    # Feed br2 from vb2
    feed = put(cell, pcell(layout, "rppd", w="1u", l="7.8u"), QR2_X - 0.5, 46.0)
    br2, vb2_feed = pins(feed)
    up(cell, QR2_X + 0.3, base(Y_STACK))
    up(cell, QR2_X + 0.3, br2.center().y)
    wire(cell, "Metal3", QR2_X + 0.3, base(Y_STACK), QR2_X + 0.3, br2.center().y, NARROW)
    m1_m2(cell, QR2_X, vb2_feed.center().y)
    wire(cell, "Metal2", QR2_X, vb2_feed.center().y, QR2_X, vb2_y, NARROW)

    # Take vcc_rf to QR2 and the divider
    up(cell, QR2_X - 0.6, collector(Y_STACK))
    wire(cell, "Metal3", QR2_X - 0.6, collector(Y_STACK), QR2_X - 0.6, HEIGHT - 1.0, NARROW)
    m1_m2(cell, *centre(vcc_rf))
    track(cell, vcc_rf.center().y, QV2_X, QR2_X - 0.6, NARROW)
    m2_m3(cell, QR2_X - 0.6, vcc_rf.center().y)

    # Place the filter caps on the west edge
    filter_cap = pcell(layout, "cmim", w="36.5u", l="36.5u")
    put(cell, filter_cap, 3.0, 0.6)
    put(cell, filter_cap, 3.0, 39.5)
    top_plate(cell, PORT / 2, 10.0, 5.0, port=True)
    top_plate(cell, WEST_VIA_X, low_end(Y_HIGH), 38.0)
    top_plate(cell, PORT / 2, 60.0, 5.0, port=True)
    top_plate(cell, WEST_VIA_X, vsense.center().y, 38.0)
    rect(cell, "Metal5", box(20.0, 37.6, 30.0, 39.0))
    rect(cell, "Metal5", box(39.5, 4.5, west_ring + 0.4, 5.5))
    via(cell, "Metal1", "Metal5", west_ring, 5.0, 1.2, 1.2)

    # Place the vb1 and vb2 caps on the east edge
    # vb1's cap returns to gnd. vb2's returns to vcc_rf, so that vb2 follows a
    # fast supply step and holds Q2's Vce; its bottom plate takes vcc_rf on
    # Metal2 under the vb1 spine and up a via stack west of the plate.
    put(cell, pcell(layout, "cmim", w="30u", l="30u"), 90.0, 0.6)
    put(cell, pcell(layout, "cmim", w="30u", l=f"{VB2_CAP_L}u"), 90.0, 32.4)
    top_plate(cell, EAST_VIA_X, 20.0, 91.0)
    top_plate(cell, EAST_VIA_X, vb2_y, 91.0)
    wire(cell, "Metal3", VB1_X + 0.3, 20.0, WIDTH - 0.3, 20.0, 0.6)
    m2_m3(cell, QR2_X - 0.6, VB2_CAP_TAP_Y)
    track(cell, VB2_CAP_TAP_Y, QR2_X - 0.6, VB2_CAP_VIA_X)
    via(cell, "Metal2", "Metal5", VB2_CAP_VIA_X, VB2_CAP_TAP_Y, 1.1, 1.1)
    rect(cell, "Metal5", box(VB2_CAP_VIA_X - 0.55, VB2_CAP_TAP_Y - 0.55, 91.0, VB2_CAP_TAP_Y + 0.55))
    rect(cell, "Metal5", box(east_ring - 0.4, 4.5, 90.0, 5.5))
    rect(cell, "Metal1", box(column(8) + 0.9, 3.9, east_ring + 0.42, 6.1))
    via(cell, "Metal1", "Metal5", east_ring - 0.4, 5.0, 1.6, 2.1)
    wire(cell, "Metal3", east_ring, 5.0, WIDTH - 0.8, 5.0, 1.6)

    # Collect the ports
    north = HEIGHT - PORT / 2
    east = WIDTH - PORT / 2
    ports = {
        "vb1": [port_box(VB1_X, north), port_box(east, 20.0)],
        "gnd": [port_box(GND_X, north), port_box(east, 5.0)],
        "vb2": [port_box(70.0, north)],
        "edc": [port_box(EDC_X, north, 2 * PORT)],
        "vcc_rf": [port_box(QR2_X - 0.6, north)],
        "vsense": [port_box(PORT / 2, 60.0)],
        "vref": [port_box(PORT / 2, 10.0)],
        "iref": [port_box(PORT / 2, HIGH_TRACK)],
    }
    for boxes in ports.values():
        for port in boxes:
            rect(cell, "Metal3", port)
    return cell, ports
