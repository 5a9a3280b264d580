"""LEF writer tests"""

import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
SCHEMATIC = CASES / "SAMPLE_X1.spice"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# load the drawing script
spec = importlib.util.spec_from_file_location("draw_cell", CASES / "draw_cell.py")
drawing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drawing)
CELL = drawing.CELL


def microns(box):
    return tuple(round(value / 1000, 3) for value in box)


def run_lef(*arguments):
    command = [sys.executable, "-m", "estuary.lef", *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"$ {' '.join(command[1:])} -> exit {result.returncode}")
    return result


def write_cell(folder, gds, schematic=SCHEMATIC):
    result = run_lef(CELL, "--gds", gds, "--schematic", schematic, "--to", folder)
    return result, folder / f"{CELL}.lef"


def parse_macro(text):
    macro = {"pins": {}, "obstruction": {}}
    pin = None
    section = None
    rects = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif keyword in ("SITE", "SYMMETRY", "CLASS") and pin is None and section is None:
            macro[keyword] = words[1]
        elif keyword == "PIN":
            pin = macro["pins"].setdefault(words[1], {"layers": {}})
            section = pin["layers"]
        elif keyword == "OBS":
            section = macro["obstruction"]
        elif keyword == "LAYER" and section is not None:
            rects = section.setdefault(words[1], [])
        elif keyword == "RECT":
            rects.append(tuple(float(word) for word in words[1:5]))
        elif keyword in ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL") and pin is not None:
            pin[keyword] = words[1]
        elif keyword == "ANTENNAGATEAREA":
            pin[keyword] = (float(words[1]), words[3])
        elif keyword == "END" and len(words) > 1:
            pin = None
            section = None
    return macro


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sample")
    gds = drawing.draw(folder / f"{CELL}.gds")
    result, lef = write_cell(folder / "first", gds)
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    return {"folder": folder, "gds": gds, "lef": lef, "text": text, "macro": parse_macro(text)}


# Macro contents

def test_first_line_names_command(sample):
    assert sample["text"].splitlines()[0] == f"# made by: python3 -m estuary.lef {CELL}"
    assert "VERSION 5.8 ;" in sample["text"]
    assert sample["text"].endswith("END LIBRARY\n")


def test_pin_order(sample):
    assert list(sample["macro"]["pins"]) == ["A", "Y", "VDD", "VDDH", "VSS"]


def test_use_direction_and_shape(sample):
    pins = sample["macro"]["pins"]
    expected = {
        "A": ("INPUT", "SIGNAL", None),
        "Y": ("OUTPUT", "SIGNAL", None),
        "VDD": ("INOUT", "POWER", "ABUTMENT"),
        "VDDH": ("INOUT", "POWER", "ABUTMENT"),
        "VSS": ("INOUT", "GROUND", "ABUTMENT"),
    }
    for name, (direction, use, shape) in expected.items():
        assert (pins[name]["DIRECTION"], pins[name]["USE"], pins[name].get("SHAPE")) == (direction, use, shape), name


def test_vddh_on_metal2(sample):
    layers = sample["macro"]["pins"]["VDDH"]["layers"]
    assert layers == {"Metal2": [microns(drawing.VDDH_TRACK)]}


def test_rails_on_metal1(sample):
    pins = sample["macro"]["pins"]
    assert pins["VDD"]["layers"] == {"Metal1": [microns(drawing.VDD_RAIL)]}
    assert pins["VSS"]["layers"] == {"Metal1": sorted(microns(rail) for rail in drawing.VSS_RAILS)}


def test_y_holds_metal1_and_metal2(sample):
    layers = sample["macro"]["pins"]["Y"]["layers"]
    assert layers["Metal2"] == [microns(drawing.Y_METAL2)]

    # the L-shaped piece is merged and cut into slabs
    assert layers["Metal1"] == [(1.0, 0.8, 1.66, 1.06), (1.4, 1.06, 1.66, 2.6), (1.4, 4.8, 1.66, 5.4)]


def test_loose_wire_in_obstruction(sample):
    assert sample["macro"]["obstruction"] == {"Metal1": [microns(drawing.LOOSE_WIRE)]}


def test_size_equals_boundary(sample):
    macro = sample["macro"]
    assert macro["size"] == microns(drawing.BOUNDARY)[2:]
    assert (macro["SITE"], macro["SYMMETRY"], macro["CLASS"]) == ("CoreSiteDouble", "Y", "CORE")


def test_antenna_gate_area(sample):
    pin = sample["macro"]["pins"]["A"]
    area, layer = pin["ANTENNAGATEAREA"]

    # XMNI, XMPI and XMPO have their gates on A
    assert area == pytest.approx(0.5 * 0.13 + 0.8 * 0.13 + 1.0 * 0.45, abs=1e-9)
    assert (layer, pin["ANTENNAMODEL"]) == ("Metal1", "OXIDE1")
    assert "ANTENNAGATEAREA" not in sample["macro"]["pins"]["Y"]


def test_two_runs_byte_equal(sample):
    result, again = write_cell(sample["folder"] / "second", sample["gds"])
    assert result.returncode == 0, result.stderr
    assert again.read_bytes() == sample["lef"].read_bytes()


# Site

def test_site_lef(tmp_path):
    outputs = []
    for name in ("first", "second"):
        result = run_lef("--site", "--to", tmp_path / name)
        assert result.returncode == 0, result.stderr
        outputs.append((tmp_path / name / "estuary_site.lef").read_bytes())
    assert outputs[0] == outputs[1]

    text = outputs[0].decode()
    assert text.splitlines()[0] == "# made by: python3 -m estuary.lef --site"
    words = " ".join(text.split())
    assert "SITE CoreSiteDouble CLASS CORE ; SYMMETRY Y ; SIZE 0.48 BY 7.56 ; END CoreSiteDouble" in words


def test_openroad_reads_lef(sample, tmp_path):
    result = run_lef("--site", "--to", tmp_path)
    assert result.returncode == 0, result.stderr
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {TECH_LEF}\n"
        f"read_lef {tmp_path / 'estuary_site.lef'}\n"
        f"read_lef {sample['lef']}\n"
        f"set master [[ord::get_db] findMaster {CELL}]\n"
        'puts "macro [$master getWidth] [$master getHeight] [llength [$master getMTerms]] [[$master getSite] getName]"\n'
    )
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    assert not [line for line in output.splitlines() if "[ERROR" in line or "[WARNING" in line]
    assert "macro 1920 7560 5 CoreSiteDouble" in output


# Refused inputs

def test_label_naming_no_port_fails(tmp_path):
    labels = drawing.LABELS + [("Metal1", "B", 700, 2000)]
    gds = drawing.draw(tmp_path / "extra.gds", labels=labels)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode != 0
    assert "label B" in result.stderr and "names no port" in result.stderr
    assert not lef.exists()


def test_port_without_label_fails(tmp_path):
    labels = [label for label in drawing.LABELS if label[1] != "A"]
    gds = drawing.draw(tmp_path / "unlabelled.gds", labels=labels)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode != 0
    assert "port A" in result.stderr and "no label" in result.stderr
    assert not lef.exists()


def test_label_off_metal_fails(tmp_path):
    labels = drawing.LABELS + [("Metal2", "A", 330, 1500)]
    gds = drawing.draw(tmp_path / "floating.gds", labels=labels)
    result, _ = write_cell(tmp_path, gds)
    assert result.returncode != 0
    assert "label A" in result.stderr and "no Metal2 shape" in result.stderr


def test_two_ports_on_one_net_fail(tmp_path):
    labels = drawing.LABELS + [("Metal1", "A", 1530, 5000)]
    gds = drawing.draw(tmp_path / "short.gds", labels=labels)
    result, _ = write_cell(tmp_path, gds)
    assert result.returncode != 0
    assert "sit on one net" in result.stderr


def test_missing_gds_fails(tmp_path):
    gds = tmp_path / "absent.gds"
    result, _ = write_cell(tmp_path, gds)
    assert result.returncode != 0
    assert str(gds) in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(5).randbytes(4096))
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode != 0
    assert str(gds) in result.stderr
    assert not lef.exists()


def test_missing_top_cell_fails(tmp_path):
    gds = drawing.draw(tmp_path / "other.gds", cell="OTHER_X1")
    result, _ = write_cell(tmp_path, gds)
    assert result.returncode != 0
    assert f"has no cell {CELL}" in result.stderr


def test_schematic_without_subckt_fails(tmp_path):
    gds = drawing.draw(tmp_path / f"{CELL}.gds")
    schematic = tmp_path / "empty.spice"
    schematic.write_text("* no subcircuit here\n.end\n")
    result, _ = write_cell(tmp_path, gds, schematic)
    assert result.returncode != 0
    assert str(schematic) in result.stderr and ".subckt" in result.stderr
