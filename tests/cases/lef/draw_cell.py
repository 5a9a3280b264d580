"""Sample cell for the LEF writer tests"""

import sys
from pathlib import Path

import klayout.db as db

# Put the repository root on the path so the script also runs on its own
ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from estuary import layers

CELL = "SAMPLE_X1"

# Boxes in database units (1 nm), four sites wide and one double row high.
BOUNDARY = (0, 0, 1920, 7560)
VSS_RAILS = [(0, -220, 1920, 220), (0, 7340, 1920, 7780)]
VDD_RAIL = (0, 3560, 1920, 4000)
VDDH_PIECE = (360, 6100, 1560, 6500)
VDDH_VIAS = [(560, 6205, 750, 6395), (1170, 6205, 1360, 6395)]
VDDH_LANDING = (460, 6100, 1460, 6500)
A_PIN = (350, 1000, 610, 2000)
Y_METAL1 = [(1000, 800, 1560, 1060), (1300, 800, 1560, 2600)]
Y_VIAS = [(1345, 2340, 1535, 2530)]
# Y's Metal2 stops on the edge of the VDD rail's keep-out band (3.78 - 0.55 um)
Y_METAL2 = (1300, 2300, 1600, 3230)
# two transistors whose drains on Y hold 0.25 x 0.5 and 0.22 x 0.5 um2; their other
# diffusions have no contact
DEVICE_ACTIV = [(1100, 450, 1700, 950), (1100, 1500, 1700, 2000)]
DEVICE_GATES = [(1350, 300, 1480, 1100), (1350, 1350, 1480, 2150)]
DRAIN_CONTACTS = [(1160, 780, 1320, 940), (1490, 1600, 1550, 1760)]
Y_DRAIN_AREA = 0.25 * 0.5 + 0.22 * 0.5
LOOSE_WIRE = (700, 1300, 900, 3000)
LOOSE_METAL3 = (200, 2000, 1700, 2200)

SHAPES = [
    ("prBoundary.boundary", BOUNDARY),
    ("Metal1.drawing", VDD_RAIL),
    ("Metal2.drawing", VDDH_PIECE),
    ("Metal3.drawing", VDDH_LANDING),
    ("Metal1.drawing", A_PIN),
    ("Metal2.drawing", Y_METAL2),
    ("Metal1.drawing", LOOSE_WIRE),
    ("Metal3.drawing", LOOSE_METAL3),
]
SHAPES += [("Metal1.drawing", rail) for rail in VSS_RAILS]
SHAPES += [("Metal1.drawing", piece) for piece in Y_METAL1]
SHAPES += [("Via1.drawing", via) for via in Y_VIAS]
SHAPES += [("Via2.drawing", via) for via in VDDH_VIAS]
SHAPES += [("Activ.drawing", box) for box in DEVICE_ACTIV]
SHAPES += [("GatPoly.drawing", box) for box in DEVICE_GATES]
SHAPES += [("Cont.drawing", box) for box in DRAIN_CONTACTS]

LABELS = [
    ("Metal1", "VSS", 960, 0),
    ("Metal1", "VSS", 960, 7560),
    ("Metal1", "VDD", 960, 3780),
    ("Metal2", "VDDH", 960, 6300),
    ("Metal1", "A", 480, 1500),
    ("Metal1", "Y", 1440, 1500),
]


def draw(path, labels=LABELS, cell=CELL, shapes=SHAPES):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    # place boxes
    for name, box in shapes:
        top.shapes(layout.layer(*layers.layer(name))).insert(db.Box(*box))

    # place labels
    for metal, name, x, y in labels:
        top.shapes(layout.layer(*layers.layer(f"{metal}.text"))).insert(db.Text(name, db.Trans(x, y)))

    layout.write(str(path))
    return path


if __name__ == "__main__":
    print(f"drawing {CELL} into {sys.argv[1]}")
    draw(sys.argv[1])
