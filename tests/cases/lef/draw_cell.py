"""Sample cell for the LEF writer tests"""

import sys

import klayout.db as db

CELL = "SAMPLE_X1"

LAYERS = {
    "prBoundary": (189, 4),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
}

# Boxes in database units (1 nm), four sites wide and one double row high.
BOUNDARY = (0, 0, 1920, 7560)
VSS_RAILS = [(0, -220, 1920, 220), (0, 7340, 1920, 7780)]
VDD_RAIL = (0, 3560, 1920, 4000)
VDDH_TRACK = (0, 6100, 1920, 6500)
A_PIN = (200, 1000, 460, 2000)
Y_METAL1 = [(1000, 800, 1660, 1060), (1400, 800, 1660, 2600), (1400, 4800, 1660, 5400)]
Y_VIAS = [(1440, 2340, 1630, 2530), (1440, 4870, 1630, 5060)]
Y_METAL2 = (1400, 2300, 1700, 5100)
LOOSE_WIRE = (650, 1300, 900, 3000)

LABELS = [
    ("Metal1", "VSS", 960, 0),
    ("Metal1", "VSS", 960, 7560),
    ("Metal1", "VDD", 960, 3780),
    ("Metal2", "VDDH", 960, 6300),
    ("Metal1", "A", 330, 1500),
    ("Metal1", "Y", 1530, 1500),
]


def draw(path, labels=LABELS, cell=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    # place boxes
    boxes = [("prBoundary", BOUNDARY), ("Metal1", VDD_RAIL), ("Metal2", VDDH_TRACK),
             ("Metal1", A_PIN), ("Metal2", Y_METAL2), ("Metal1", LOOSE_WIRE)]
    boxes += [("Metal1", rail) for rail in VSS_RAILS]
    boxes += [("Metal1", piece) for piece in Y_METAL1]
    boxes += [("Via1", via) for via in Y_VIAS]
    for layer, box in boxes:
        top.shapes(index[layer]).insert(db.Box(*box))

    # place labels
    for metal, name, x, y in labels:
        top.shapes(index[metal + ".text"]).insert(db.Text(name, db.Trans(x, y)))

    layout.write(str(path))
    return path


if __name__ == "__main__":
    print(f"drawing {CELL} into {sys.argv[1]}")
    draw(sys.argv[1])
