"""Writes the small GDS cases of the rule tests."""

import math

import klayout.db as db

# SG13G2 layer and datatype, repeated here so that a wrong number in layout/rules.py shows
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(path, boxes, cell="core", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for layer, left, bottom, right, top_edge in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


# latch-up ties

def tie(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top), (PSD, left, bottom, right, top)]


def n_active(left, bottom, right, top, implant=NSD):
    boxes = [(ACTIV, left, bottom, right, top)]
    if implant:
        boxes.append((implant, left, bottom, right, top))
    return boxes


def tie_and_n_active(path, distance, diagonal=False, implant=NSD):
    """A 1 um tie at the origin and a 1 um N+ square whose far corner or side lies at distance."""
    if diagonal:
        step = distance / math.sqrt(2)
        far = (1 + step, 1 + step)
        boxes = tie(0, 0, 1, 1) + n_active(far[0] - 1, far[1] - 1, far[0], far[1], implant)
    else:
        boxes = tie(0, 0, 1, 1) + n_active(distance, 0, 1 + distance, 1, implant)
    return write(path, boxes)


def n_strip(path, length):
    """An N+ strip that starts beside the tie and runs length um away from it."""
    return write(path, tie(0, 0, 1, 1) + n_active(1.5, 0, 1 + length, 1))


def tie_in_nwell(path):
    """The only P+ near the N+ sits in an NWell, so it is no substrate tie."""
    boxes = tie(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2)] + n_active(5, 0, 6, 1)
    return write(path, boxes)


def n_active_in_nwell(path):
    """N+ far from the tie but inside an NWell, where it is an NWell tie."""
    boxes = tie(0, 0, 1, 1) + [(NWELL, 29, -1, 32, 2)] + n_active(30, 0, 31, 1)
    return write(path, boxes)


def n_active_blocked(path, block):
    """Activ far from the tie, under nSD:block or PWell:block and no nSD."""
    return write(path, tie(0, 0, 1, 1) + [(block, 29, -1, 32, 2)] + n_active(30, 0, 31, 1, implant=None))


def guard_ring(path, inner):
    """A 1 um wide tie ring of inner size inner around N+ that fills it but for 1 um at each side."""
    outer = inner + 2
    boxes = (tie(0, 0, outer, 1) + tie(0, outer - 1, outer, outer)
             + tie(0, 1, 1, outer - 1) + tie(outer - 1, 1, outer, outer - 1)
             + n_active(2, 2, outer - 2, outer - 2))
    return write(path, boxes)


def no_tie(path):
    return write(path, n_active(0, 0, 1, 1))


# wide-metal spacing

def metal_pair(path, metal, wide, narrow, space, run, wide_first=True, stagger=False, turn=False, dbu=0.001):
    """A wide line and a narrow one side by side, facing each other over run um.

    The narrow line is run long beside a longer wide line, or with stagger both are long
    and offset so that they overlap by run."""
    layer = METALS[metal]
    margin = max(1.0, run / 5)
    if stagger:
        length = run + 2 * margin
        wide_box = (0, 0, wide, length)
        narrow_box = (wide + space, length - run, wide + space + narrow, 2 * length - run)
    else:
        wide_box = (0, 0, wide, run + 2 * margin)
        narrow_box = (wide + space, margin, wide + space + narrow, margin + run)

    boxes = []
    for left, bottom, right, top in (wide_box, narrow_box):
        if not wide_first:
            left, right = -right, -left
        if turn:
            left, bottom, right, top = bottom, left, top, right
        boxes.append((layer, left, bottom, right, top))
    return write(path, boxes, dbu=dbu)


def u_shape(path, metal, arm, slot, length):
    """One polygon whose two wide arms face each other across a slot."""
    layer = METALS[metal]
    return write(path, [(layer, 0, 0, 2 * arm + slot, arm),
                        (layer, 0, 0, arm, length),
                        (layer, arm + slot, 0, 2 * arm + slot, length)])


def plate_with_finger(path, gap):
    """A 2 um Metal1 plate with its own 0.2 um finger folded back along its right side."""
    layer = METALS["Metal1"]
    return write(path, [(layer, 0, 0, 2, 3),
                        (layer, 0, 3, 2.2 + gap, 3.3),
                        (layer, 2 + gap, 1, 2.2 + gap, 3.3)])


# hierarchy

def pairs_in_subcells(path, copies):
    """Copies of a Metal1 pair at 0.21 um in a child cell, every other one turned by 90 degrees."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    child = layout.create_cell("pair")
    child.shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(0, 0, 0.31, 3.1))
    child.shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(0.52, 1, 0.72, 2.1))
    for k in range(copies):
        rotation = db.DTrans.R90 if k % 2 else db.DTrans.R0
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10.0 * k, 0)) * rotation))
    layout.write(str(path))
    return path


def two_top_cells(path):
    layout = db.Layout()
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path
