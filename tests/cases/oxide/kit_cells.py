"""Oxide cases made from kit and drawn cells"""

import os
from pathlib import Path

import klayout.db as db

from estuary.layers import layer

IO_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds")


def io_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set, so the kit's I/O cells cannot be read")
    path = Path(root) / IO_GDS
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's I/O library is missing")
    return path


def index(drawing, name):
    return drawing.layer(*layer(name))


def write_cell(drawing, cell, out):
    """Write cell and the cells below it, nothing else, to out."""
    options = db.SaveLayoutOptions()
    options.select_cell(drawing.cell(cell).cell_index())
    drawing.write(str(out), options)
    print(f"wrote {out}")
    return out


def kit_cell(cell, out):
    drawing = db.Layout()
    drawing.read(str(io_library()))
    if not drawing.has_cell(cell):
        raise KeyError(f"{io_library()}: has no cell {cell}")
    return write_cell(drawing, cell, out)


def thin_level_down(out):
    """sg13g2_LevelDown with its first inverter thin and PolyRes over the rppd body."""
    drawing = db.Layout()
    drawing.read(str(io_library()))
    top = drawing.cell("sg13g2_LevelDown")
    protection = drawing.cell("sg13g2_SecondaryProtection")

    # Take the thick oxide off the first inverter, the only device it covers
    thick = index(drawing, "ThickGateOx.drawing")
    if top.shapes(thick).is_empty():
        raise ValueError("sg13g2_LevelDown: no thick oxide to take off")
    top.shapes(thick).clear()

    # Draw PolyRes where the silicide block lies over the resistor body
    salicide = db.Region(protection.shapes(index(drawing, "SalBlock.drawing")))
    body = salicide & db.Region(protection.shapes(index(drawing, "GatPoly.drawing")))
    if body.count() != 1:
        raise ValueError(f"sg13g2_SecondaryProtection: {body.count()} resistor bodies under SalBlock, 1 expected")
    protection.shapes(index(drawing, "PolyRes.drawing")).insert(salicide)
    return write_cell(drawing, "sg13g2_LevelDown", out)


def half_thick_gate(source, cell, position, out):
    """source with the thick oxide taken off the right half of an hv NMOS gate.

    position counts the hv NMOS gates from the left, from 0. Each half of the cut gate
    touches one diffusion only, so neither half can be extracted as a device."""
    drawing = db.Layout()
    drawing.read(str(source))
    top = drawing.cell(cell)

    def region(name):
        return db.Region(top.begin_shapes_rec(index(drawing, name)))

    # Find the hv NMOS gates from the left
    thick = region("ThickGateOx.drawing")
    gates = (region("GatPoly.drawing") & region("Activ.drawing") & thick) - region("NWell.drawing")
    gates = sorted(gates.each(), key=lambda polygon: polygon.bbox().left)
    if position >= len(gates):
        raise ValueError(f"{cell}: {len(gates)} hv NMOS gates, none at position {position}")
    box = gates[position].bbox()

    # Cut the thick oxide from the middle of the gate to past its right edge
    hole = db.Box(box.center().x, box.bottom - 500, box.right + 500, box.top + 500)
    kept = thick - db.Region(hole)
    top.flatten(True)
    top.shapes(index(drawing, "ThickGateOx.drawing")).clear()
    top.shapes(index(drawing, "ThickGateOx.drawing")).insert(kept)
    write_cell(drawing, cell, out)
    return box.to_dtype(drawing.dbu)
