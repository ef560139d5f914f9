# Rielna macro layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import bias_replica  # noqa: E402
import lna_core  # noqa: E402
import trim_dac  # noqa: E402

GAP = 12.0
TRUNK_PITCH = 6.0
TRUNK_WIDTH = {"gnd": 4.0, "vcc_rf": 4.0}
DECAP_SIZE = 30.0

# Nets that leave the macro, labelled where each block faces the macro's edge
MACRO_PORTS = [
    ("lna_core", "north", ["rf_in", "rf_out", "g1", "b1", "t1", "e1", "edc", "c1", "mid", "b2",
                           "t2", "c2", "o2", "vcc_rf"]),
    ("bias_replica", "west", ["vsense", "vref", "iref"]),
    ("trim_dac", "south", ["idac", "d0", "d1", "d2", "d3", "d4", "dh", "vdd_lo", "gnd"]),
]

# Nets joined in the channel under the core, from the top down
CHANNEL_NETS = ["vcc_rf", "vb2", "edc", "vb1", "vdd_lo", "gnd"]


def side(box, bounds):
    """Which edge of its block a port box touches."""
    if abs(box.top - bounds.top) < 1e-3:
        return "north"
    if abs(box.bottom - bounds.bottom) < 1e-3:
        return "south"
    if abs(box.left - bounds.left) < 1e-3:
        return "west"
    return "east"


def moved(ports, bounds, x, y):
    """Port boxes of a block placed at (x, y), with the edge each one faces."""
    placed = {}
    for net, boxes in ports.items():
        placed[net] = [(box.moved(x, y), side(box, bounds)) for box in boxes]
    return placed


def main(out):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("rielna_macro")

    # Draw the blocks
    blocks = {}
    for module in (lna_core, bias_replica, trim_dac):
        cell, ports = module.draw(layout)
        blocks[cell.name] = (cell, ports, cell.dbbox())

    # Place the replica and the DAC in a row, the core and the decoupling above the channel
    _, _, replica_box = blocks["bias_replica"]
    _, _, dac_box = blocks["trim_dac"]
    _, _, core_box = blocks["lna_core"]
    row_top = max(replica_box.height(), dac_box.height())
    channel = GAP * 2 + TRUNK_PITCH * len(CHANNEL_NETS)
    origins = {
        "bias_replica": (0.0, 0.0),
        "trim_dac": (replica_box.width() + GAP, 0.0),
        "lna_core": (0.0, row_top + channel),
    }
    placed = {}
    for name, (cell, ports, bounds) in blocks.items():
        x, y = origins[name]
        draw.put(top, cell, x, y)
        placed[name] = moved(ports, bounds, x, y)

    # Decouple vdd_lo beside the core
    # Each plate is brought out on a tab for its via, the bottom plate (Metal5)
    # to the west and the top plate (TopMetal1) to the east, because a via
    # stack through the plates would short them.
    decap = draw.pcell(layout, "cmim", w=f"{DECAP_SIZE}u", l=f"{DECAP_SIZE}u")
    placed["decap"] = {"vdd_lo": [], "gnd": []}
    for index in range(2):
        x = core_box.width() + GAP + 6.0
        y = origins["lna_core"][1] + 0.6 + index * (DECAP_SIZE + 1.2 + GAP)
        draw.put(top, decap, x, y)
        bottom_tab = draw.rect(top, "Metal5", pya.DBox(x - 6.0, y + 2.0, x, y + 6.0))
        draw.via(top, "Metal3", "Metal5", bottom_tab.left + 1.5, bottom_tab.center().y, 3.0, 3.0)
        stub = pya.DBox(bottom_tab.left, bottom_tab.bottom + 0.5, bottom_tab.left + 3.0, bottom_tab.top - 0.5)
        placed["decap"]["gnd"].append((stub, "south"))
        top_tab = draw.rect(top, "TopMetal1", pya.DBox(x + DECAP_SIZE - 2.0, y + DECAP_SIZE - 6.0, x + DECAP_SIZE + 8.0, y + DECAP_SIZE - 2.0))
        draw.via(top, "Metal3", "TopMetal1", top_tab.right - 2.5, top_tab.center().y, 3.0, 3.0)
        stub = pya.DBox(top_tab.right - 4.0, top_tab.bottom + 0.5, top_tab.right - 1.0, top_tab.top - 0.5)
        placed["decap"]["vdd_lo"].append((stub, "south"))

    # Join the blocks through trunks on Metal4 and stubs on Metal3
    channel_bottom = row_top + GAP
    drawn_stubs = []
    for index, net in enumerate(reversed(CHANNEL_NETS)):
        trunk_y = channel_bottom + TRUNK_PITCH * (index + 0.5)
        width = TRUNK_WIDTH.get(net, 2.0)
        stubs = []
        for name, ports in placed.items():
            for box, facing in ports.get(net, []):
                if facing == "south" and box.bottom > trunk_y:
                    stubs.append((box, box.bottom))
                elif facing == "north" and box.top < trunk_y:
                    stubs.append((box, box.top))
        if len(stubs) < 2 and net != "vb1":
            raise RuntimeError(f"net {net} has {len(stubs)} ports facing the channel")
        left = min(box.left for box, _ in stubs)
        right = max(box.right for box, _ in stubs)
        if net in ("vb1", "gnd"):
            left = 0.0
        draw.wire(top, "Metal4", left, trunk_y, right, trunk_y, width)
        vias = []
        for box, end in stubs:
            x = box.center().x
            stub = draw.wire(top, "Metal3", x, end, x, trunk_y, box.width())
            for other_net, other in drawn_stubs:
                if other_net != net and stub.enlarged(1.0, 1.0).overlaps(other):
                    raise RuntimeError(f"stubs of {net} and {other_net} touch at x = {x:.2f} um")
            drawn_stubs.append((net, stub))

            # Skip a via where stubs of one net overlap, so that via arrays never merge
            if any(abs(x - other) < box.width() + 1.0 for other in vias):
                continue
            vias.append(x)
            draw.via(top, "Metal3", "Metal4", x, trunk_y, box.width(), width)
        if net in ("vb1", "gnd"):
            pad = pya.DBox(0.0, trunk_y - width / 2, 2.0, trunk_y + width / 2)
            draw.rect(top, "Metal4", pad)
            draw.label(top, "Metal4", net, pad.center().x, pad.center().y)

    # Join the replica's east ports to the DAC's west ports across the gap
    # A second gnd path keeps the replica's local ground within a few mV of
    # the DAC's while the core's 3 mA returns through the replica.
    gap_left = replica_box.width()
    for step, net in enumerate(("vb1", "gnd")):
        west = next(box for box, edge in placed["bias_replica"][net] if edge == "east")
        east = next(box for box, edge in placed["trim_dac"][net] if edge == "west")
        x = gap_left + 3.0 + 6.0 * step
        draw.wire(top, "Metal3", west.left, west.center().y, x + 1.0, west.center().y, 2.0)
        draw.wire(top, "Metal3", x - 1.0, east.center().y, east.right, east.center().y, 2.0)
        draw.wire(top, "Metal4", x, west.center().y, x, east.center().y, 2.0)
        draw.via(top, "Metal3", "Metal4", x, west.center().y, 2.0, 2.0)
        draw.via(top, "Metal3", "Metal4", x, east.center().y, 2.0, 2.0)

    # Label the macro's ports
    for name, facing, nets in MACRO_PORTS:
        for net in nets:
            box = next(box for box, edge in placed[name][net] if edge == facing)
            draw.label(top, "Metal3", net, box.center().x, box.center().y)

    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    bounds = top.dbbox()
    print(f"rielna_macro: {bounds.width():.1f} x {bounds.height():.1f} um, written to {out}")


main(globals().get("out", "build/gds/rielna_macro.gds"))
