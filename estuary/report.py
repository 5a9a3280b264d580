"""Cell area report"""

import klayout.db as db

from estuary.errors import EstuaryError
from estuary.layout import GDS_DIR
from estuary.units import shown_path

BOUNDARY = (189, 4)
SITE_WIDTH = 0.48

# sg13g2_buf_1 is 1.92 by 3.78 um, the nearest kit cell for scale
KIT_BUFFER_UM2 = 7.2576


def area(cell, folder=GDS_DIR):
    """(width, height) of the cell's prBoundary in um."""
    path = folder / f"{cell}.gds"
    if not path.exists():
        raise EstuaryError(f"{shown_path(path)}: GDS is missing; run make build")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise EstuaryError(f"{shown_path(path)}: cannot be read ({failure})") from None
    if not layout.has_cell(cell):
        raise EstuaryError(f"{shown_path(path)}: no cell {cell}")
    index = layout.find_layer(*BOUNDARY)
    boxes = [] if index is None else list(db.Region(layout.cell(cell).begin_shapes_rec(index)).each())
    if len(boxes) != 1 or not boxes[0].is_box():
        raise EstuaryError(f"{shown_path(path)}: {cell} needs exactly one prBoundary box")
    box = boxes[0].bbox().to_dtype(layout.dbu)
    return box.width(), box.height()


def table(cells, folder=GDS_DIR):
    lines = [f"{'cell':<14} {'sites':>5} {'width um':>9} {'height um':>9} {'area um2':>9} {'x buf_1':>8}"]
    for cell in cells:
        width, height = area(cell, folder)
        lines.append(f"{cell:<14} {round(width / SITE_WIDTH):>5} {width:>9.2f} {height:>9.2f} "
                     f"{width * height:>9.2f} {width * height / KIT_BUFFER_UM2:>8.1f}")
    return lines
