"""Cell area report"""

import klayout.db as db

from estuary import layers, lef, template
from estuary.errors import EstuaryError
from estuary.layout import GDS_DIR
from estuary.units import shown_path

BOUNDARY = "prBoundary.boundary"

# sg13g2_buf_1 is 1.92 by 3.78 um, the nearest kit cell for scale
KIT_BUFFER_UM2 = 7.2576


def area(cell, folder=GDS_DIR):
    """(width, height) of the cell's prBoundary in um."""
    path = folder / f"{cell}.gds"
    layout, top = lef.read_layout(path, cell)

    # find the one boundary box
    index = layout.find_layer(*layers.layer(BOUNDARY))
    boxes = [] if index is None else list(db.Region(top.begin_shapes_rec(index)).each())
    if len(boxes) != 1 or not boxes[0].is_box():
        number, datatype = layers.layer(BOUNDARY)
        raise EstuaryError(f"{shown_path(path)}: {cell} has {len(boxes)} prBoundary shape(s) on {number}/{datatype}, "
                           f"needs exactly one box")
    box = boxes[0].bbox().to_dtype(layout.dbu)
    return box.width(), box.height()


def table(cells, folder=GDS_DIR, template_path=template.DEFAULT_PATH):
    site_width = template.read(template_path).value("site.width")
    lines = [f"{'cell':<14} {'sites':>5} {'width um':>9} {'height um':>9} {'area um2':>9} {'x buf_1':>8}"]
    for cell in cells:
        width, height = area(cell, folder)
        lines.append(f"{cell:<14} {round(width / site_width):>5} {width:>9.2f} {height:>9.2f} "
                     f"{width * height:>9.2f} {width * height / KIT_BUFFER_UM2:>8.1f}")
    return lines
