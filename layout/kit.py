# KLayout steps around layout/core.tcl, run as klayout -b -r layout/kit.py -rd step=cells|finish
import os
import sys

import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def fail(message):
    # klayout -b exits with 0 on SystemExit("text"), so give it a number
    print(f"kit.py: {message}", file=sys.stderr)
    sys.exit(1)


def cells(target):
    # Magic's own SVaricap generator fails the kit's DRC, so the varactor is the kit's KLayout PCell
    library = os.path.join(PDK, "libs.tech/klayout/python")
    sys.path += [library, os.path.join(library, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("svaricap_unit")
    varactor = layout.create_cell("SVaricap", "SG13_dev", {"model": "sg13_hv_svaricap", "w": "3.74u", "l": "0.8u", "Nx": 10})
    unit.insert(pya.CellInstArray(varactor.cell_index(), pya.Trans()))

    # NW.e wants 0.1 um more NWell at the finger ends of a 3.74 um varactor
    well = pya.Region(unit.begin_shapes_rec(layout.layer(31, 0))).bbox()
    unit.shapes(layout.layer(31, 0)).insert(well.enlarged(0, 100))
    unit.flatten(True)
    layout.write(target)


def finish(source, target):
    # Magic writes rppd without EXTBlock, which the kit's LVS deck needs to see the resistor
    layout = pya.Layout()
    layout.read(source)
    block = layout.layer(111, 0)
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = pya.Region(cell.shapes(layout.layer(14, 0))) + pya.Region(cell.shapes(layout.layer(28, 0)))
        if body.is_empty():
            fail(f"{cell.name} has no pSD or SalBlock")
        cell.shapes(block).insert(body.bbox())
        found += 1
    if not found:
        fail(f"no rppd cell in {source}")
    layout.write(target)
    print(f"EXTBlock added to {found} rppd cells")


if step == "cells":  # noqa: F821, step and the paths come from -rd
    cells(output)  # noqa: F821
elif step == "finish":  # noqa: F821
    finish(source, output)  # noqa: F821
else:
    fail(f"unknown step {step}")  # noqa: F821
