# Drawing steps shared by the block scripts

import pya

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
    "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "NWell": 31, "PWell": 46,
}
PIN, LABEL = 2, 25


def layer(layout, name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def pcell(layout, name, **params):
    """Make a variant of one of the kit's PCells; values are strings such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    return cell


def put(parent, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um, rotated in steps of 90 degrees."""
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(pya.DCellInstArray(child.cell_index(), trans))


def pins(instance, metal="Metal1"):
    """The pin boxes that a PCell draws on metal (datatype 2), in the parent's um."""
    layout = instance.cell.layout()
    child = instance.cell_inst.cell_index
    region = pya.Region(layout.cell(child).begin_shapes_rec(layer(layout, metal, PIN)))
    trans = instance.dcplx_trans
    boxes = [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    return sorted(boxes, key=lambda box: (round(box.center().y, 3), round(box.center().x, 3)))


def rect(cell, metal, box):
    """Draw one box in um on a drawing layer."""
    cell.shapes(layer(cell.layout(), metal)).insert(box)
    return box


def wire(cell, metal, x1, y1, x2, y2, width):
    """Draw a straight wire from point to point; it must be horizontal or vertical."""
    if x1 != x2 and y1 != y2:
        raise ValueError(f"wire on {metal} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    half = width / 2
    box = pya.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    return rect(cell, metal, box)


def via(cell, bottom, top, x, y, width=1.0, height=1.0):
    """Place the kit's via stack from bottom to top metal, centred at (x, y), filling width by height um."""
    columns = max(1, int((width - 0.1) / 0.48))
    rows = max(1, int((height - 0.1) / 0.48))
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1)
    box = stack.dbbox()
    return put(cell, stack, x - box.center().x, y - box.center().y)


def label(cell, metal, text, x, y):
    """Label a net on a metal with datatype 25, which the extraction reads as a port."""
    cell.shapes(layer(cell.layout(), metal, LABEL)).insert(pya.DText(text, x, y))
