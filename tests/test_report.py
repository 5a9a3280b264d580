"""Area report tests"""

import json
import os
import random
from pathlib import Path

import pytest

from conftest import sample_drawing
from estuary import report
from estuary.errors import EstuaryError
from estuary.template import DEFAULT_PATH

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"

drawing = sample_drawing()
CELL = drawing.CELL


@pytest.fixture(scope="module", autouse=True)
def kit():
    """Fail every test here, never skip, when the kit cannot be found."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the report tests need the IHP SG13G2 kit (PDK_ROOT=/opt/pdk)", pytrace=False)


def with_boundaries(*boxes):
    shapes = [shape for shape in drawing.SHAPES if shape[0] != "prBoundary.boundary"]
    return shapes + [("prBoundary.boundary", box) for box in boxes]


# Area

def test_area_of_drawn_cell(tmp_path):
    drawing.draw(tmp_path / f"{CELL}.gds", shapes=with_boundaries((0, 0, 3360, 7560)))
    width, height = report.area(CELL, tmp_path)
    print(f"{CELL}: {width} by {height} um")

    # seven 0.48 um sites by one double row
    assert (width, height) == pytest.approx((3.36, 7.56), abs=1e-9)
    assert width * height == pytest.approx(25.4016, abs=1e-9)


def test_table_line(tmp_path):
    drawing.draw(tmp_path / f"{CELL}.gds")
    lines = report.table([CELL], tmp_path)
    print("\n".join(lines))
    assert lines[1].split() == [CELL, "4", "1.92", "7.56", "14.52", "2.0"]


def test_table_takes_site_width_from_template(tmp_path):
    drawing.draw(tmp_path / f"{CELL}.gds")
    data = json.loads(DEFAULT_PATH.read_text(encoding="utf-8"))
    data["site"]["width"] = 0.96
    wide = tmp_path / "wide_site.json"
    wide.write_text(json.dumps(data), encoding="utf-8")
    lines = report.table([CELL], tmp_path, wide)
    print("\n".join(lines))
    assert lines[1].split()[1] == "2"


def test_missing_template_fails(tmp_path):
    drawing.draw(tmp_path / f"{CELL}.gds")
    with pytest.raises(EstuaryError, match="absent.json: file is missing"):
        report.table([CELL], tmp_path, tmp_path / "absent.json")


# Refused layouts

def test_missing_gds_fails(tmp_path):
    with pytest.raises(EstuaryError, match=f"{CELL}.gds: GDS is missing"):
        report.area(CELL, tmp_path)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / f"{CELL}.gds").write_bytes(random.Random(5).randbytes(4096))
    with pytest.raises(EstuaryError, match=f"{CELL}.gds: cannot be read as GDS"):
        report.area(CELL, tmp_path)


def test_missing_cell_fails(tmp_path):
    drawing.draw(tmp_path / f"{CELL}.gds", cell="OTHER_X1")
    with pytest.raises(EstuaryError, match=f"{CELL}.gds: has no cell {CELL}"):
        report.area(CELL, tmp_path)


def test_two_boundary_boxes_fail(tmp_path):
    drawing.draw(tmp_path / f"{CELL}.gds", shapes=with_boundaries((0, 0, 1920, 7560), (1920, 0, 2400, 7560)))
    with pytest.raises(EstuaryError, match=f"{CELL} has 2 prBoundary shape"):
        report.area(CELL, tmp_path)


def test_missing_boundary_fails(tmp_path):
    drawing.draw(tmp_path / f"{CELL}.gds", shapes=with_boundaries())
    with pytest.raises(EstuaryError, match=f"{CELL} has 0 prBoundary shape"):
        report.area(CELL, tmp_path)
