"""LEF writer tests"""

import json
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import sample_drawing
from estuary import layers, template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
SCHEMATIC = CASES / "SAMPLE_X1.spice"
TECH_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

drawing = sample_drawing()
CELL = drawing.CELL


@pytest.fixture(scope="module", autouse=True)
def kit():
    """Fail every test here, never skip, when the kit cannot be found."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the LEF tests need the IHP SG13G2 kit (PDK_ROOT=/opt/pdk)", pytrace=False)
    tech_lef = Path(root) / TECH_LEF
    if not tech_lef.is_file():
        pytest.fail(f"{tech_lef} is missing; PDK_ROOT={root} holds no IHP SG13G2 kit", pytrace=False)
    return {"root": Path(root), "tech_lef": tech_lef}


@pytest.fixture(scope="module")
def grid():
    """Routing grid and rails of the template, in nm."""
    values = template.read()

    def nm(key):
        return round(values.value(key) * 1000)

    return {
        "x_pitch": nm("routing_grid.x_pitch"),
        "y_pitch": nm("routing_grid.y_pitch"),
        "landing": nm("routing_grid.landing"),
        "vss_y": [round(y * 1000) for y in values.value("rails.vss_y")],
        "vdd_y": nm("rails.vdd_y"),
    }


def microns(box):
    return tuple(round(value / 1000, 3) for value in box)


def shown_box(box):
    left, bottom, right, top = microns(box)
    return f"({left:g}, {bottom:g}) to ({right:g}, {top:g}) um"


def run_lef(*arguments):
    command = [sys.executable, "-m", "estuary.lef", *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"$ {' '.join(command[1:])} -> exit {result.returncode}")
    return result


def write_cell(folder, gds, schematic=SCHEMATIC, *options):
    result = run_lef(CELL, "--gds", gds, "--schematic", schematic, "--to", folder, *options)
    return result, folder / f"{CELL}.lef"


def replaced(shapes, old, new):
    assert old in shapes
    return [new if shape == old else shape for shape in shapes]


def with_pin_a(layer, box):
    """Sample shapes and labels with pin A moved to one box on layer."""
    shapes = replaced(drawing.SHAPES, ("Metal1.drawing", drawing.A_PIN), (f"{layer}.drawing", box))
    labels = [label for label in drawing.LABELS if label[1] != "A"]
    labels.append((layer, "A", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
    return shapes, labels


def landing(grid, column, y):
    half = grid["landing"] // 2
    x = column * grid["x_pitch"]
    return (x - half, y - half, x + half, y + half)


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
        elif keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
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
        "VDDH": ("INOUT", "POWER", None),
        "VSS": ("INOUT", "GROUND", "ABUTMENT"),
    }
    for name, (direction, use, shape) in expected.items():
        assert (pins[name]["DIRECTION"], pins[name]["USE"], pins[name].get("SHAPE")) == (direction, use, shape), name


def test_vddh_holds_piece_cuts_and_landing(sample):
    assert sample["macro"]["pins"]["VDDH"]["layers"] == {
        "Metal2": [microns(drawing.VDDH_PIECE)],
        "Via2": sorted(microns(via) for via in drawing.VDDH_VIAS),
        "Metal3": [microns(drawing.VDDH_LANDING)],
    }
    assert "SHAPE" not in sample["macro"]["pins"]["VDDH"]


def test_rails_on_metal1(sample):
    # every crossing on a rail is a skipped track, so the sample passes only because power pins are exempt
    pins = sample["macro"]["pins"]
    assert pins["VDD"]["layers"] == {"Metal1": [microns(drawing.VDD_RAIL)]}
    assert pins["VSS"]["layers"] == {"Metal1": sorted(microns(rail) for rail in drawing.VSS_RAILS)}


def test_y_holds_metal1_and_metal2(sample):
    layers = sample["macro"]["pins"]["Y"]["layers"]
    assert layers["Metal2"] == [microns(drawing.Y_METAL2)]

    # the L-shaped piece is merged and cut into slabs
    assert layers["Metal1"] == [(1.0, 0.8, 1.56, 1.06), (1.3, 1.06, 1.56, 2.6)]


def test_loose_metal_in_obstruction(sample):
    assert sample["macro"]["obstruction"] == {
        "Metal1": [microns(drawing.LOOSE_WIRE)],
        "Metal3": [microns(drawing.LOOSE_METAL3)],
    }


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


def test_antenna_diffusion_area(sample):
    pin = sample["macro"]["pins"]["Y"]

    # the two contacted drains on Y, by hand; gates and the uncontacted diffusions do not count
    assert pin["ANTENNADIFFAREA"] == (pytest.approx(drawing.Y_DRAIN_AREA, abs=5e-5), "Metal1")
    assert pin["ANTENNADIFFAREA"][0] == 0.235
    assert "ANTENNADIFFAREA" not in sample["macro"]["pins"]["A"]
    text = sample["text"]
    assert text.index("ANTENNADIFFAREA 0.235 LAYER Metal1 ;") < text.index("PIN VDD")


def test_output_without_drain_fails(tmp_path):
    shapes = [shape for shape in drawing.SHAPES if shape[0] != "Cont.drawing"]
    gds = drawing.draw(tmp_path / "no_drain.gds", shapes=shapes)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 1
    assert "output Y of SAMPLE_X1 reaches no source or drain diffusion" in result.stderr
    assert not lef.exists()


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


def test_openroad_reads_lef(sample, kit, tmp_path):
    result = run_lef("--site", "--to", tmp_path)
    assert result.returncode == 0, result.stderr
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {kit['tech_lef']}\n"
        f"read_lef {tmp_path / 'estuary_site.lef'}\n"
        f"read_lef {sample['lef']}\n"
        f"set master [[ord::get_db] findMaster {CELL}]\n"
        'puts "macro [$master getWidth] [$master getHeight] [llength [$master getMTerms]] [[$master getSite] getName]"\n'
        "set vddh [$master findMTerm VDDH]\n"
        "set names {}\n"
        "foreach pin [$vddh getMPins] { foreach shape [$pin getGeometry] { lappend names [[$shape getTechLayer] getName] } }\n"
        'puts "vddh [lsort -unique $names]"\n'
    )
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    assert not [line for line in output.splitlines() if "[ERROR" in line or "[WARNING" in line]
    assert "macro 1920 7560 5 CoreSiteDouble" in output
    assert "vddh Metal2 Metal3 Via2" in output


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
    labels = drawing.LABELS + [("Metal1", "A", 1440, 2000)]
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


def test_bad_width_in_schematic_fails(tmp_path):
    gds = drawing.draw(tmp_path / f"{CELL}.gds")
    schematic = CASES / "SAMPLE_X1_bad_width.spice"
    result, lef = write_cell(tmp_path, gds, schematic)
    assert result.returncode == 1
    assert f"{schematic}:3" in result.stderr and "'garbage'" in result.stderr
    assert not lef.exists()


# Boundary

@pytest.mark.parametrize("name, boundary, words", [
    ("narrow", (0, 0, 485, 7560), "is 0.485 by 7.56 um, not a whole number of CoreSiteDouble sites"),
    ("shifted", (480, 0, 2400, 7560), "starts at (0.48, 0), not at the origin"),
])
def test_bad_boundary_fails(tmp_path, name, boundary, words):
    shapes = replaced(drawing.SHAPES, ("prBoundary.boundary", drawing.BOUNDARY), ("prBoundary.boundary", boundary))
    gds = drawing.draw(tmp_path / f"{name}.gds", shapes=shapes)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 1
    assert words in result.stderr
    assert not lef.exists()


# Template and kit layers

def test_missing_template_fails(tmp_path):
    gds = drawing.draw(tmp_path / f"{CELL}.gds")
    missing = tmp_path / "absent.json"
    result, lef = write_cell(tmp_path, gds, SCHEMATIC, "--template", missing)
    assert result.returncode == 1
    assert "absent.json: file is missing" in result.stderr
    assert not lef.exists()


def test_broken_template_fails(tmp_path):
    result = run_lef("--site", "--template", CASES / "broken_template.json", "--to", tmp_path)
    assert result.returncode == 1
    assert "broken_template.json: is not valid JSON" in result.stderr
    assert not (tmp_path / "estuary_site.lef").exists()


def test_layer_numbers_come_from_kit():
    assert layers.layer("Metal1.drawing") == (8, 0)
    assert layers.layer("Metal1.text") == (8, 25)
    assert layers.layer("Via2.drawing") == (29, 0)
    assert layers.layer("Metal3.drawing") == (30, 0)
    assert layers.layer("prBoundary.boundary") == (189, 4)


def test_unknown_layer_name_fails():
    with pytest.raises(layers.LayerError, match="sg13g2.lyp: has no layer named Metal9.drawing"):
        layers.layer("Metal9.drawing")


def test_garbled_layer_file_fails():
    with pytest.raises(layers.LayerError, match="truncated.lyp: cannot be read as a layer file"):
        layers.table(str(CASES / "truncated.lyp"))


def test_writer_without_pdk_root_fails(tmp_path):
    gds = drawing.draw(tmp_path / f"{CELL}.gds")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    command = [sys.executable, "-m", "estuary.lef", CELL, "--gds", str(gds), "--schematic", str(SCHEMATIC), "--to", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)
    print(f"$ {' '.join(command[1:])} without PDK_ROOT -> exit {result.returncode}")
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / f"{CELL}.lef").exists()


def test_kit_without_layer_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(layers.LayerError, match="sg13g2.lyp: kit layer file is missing"):
        layers.layer("Metal1.drawing")


# Pin landings

def test_pin_holding_landing_exactly_passes(tmp_path, grid):
    box = landing(grid, 1, 3 * grid["y_pitch"])
    shapes, labels = with_pin_a("Metal1", box)
    gds = drawing.draw(tmp_path / "exact.gds", labels=labels, shapes=shapes)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 0, result.stderr
    assert parse_macro(lef.read_text())["pins"]["A"]["layers"] == {"Metal1": [microns(box)]}


@pytest.mark.parametrize("side", ["x", "y"])
def test_pin_short_of_landing_fails(tmp_path, grid, side):
    left, bottom, right, top = landing(grid, 1, 3 * grid["y_pitch"])
    box = (left, bottom, right - 5, top) if side == "x" else (left, bottom, right, top - 5)
    shapes, labels = with_pin_a("Metal1", box)
    gds = drawing.draw(tmp_path / f"short_{side}.gds", labels=labels, shapes=shapes)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 1
    assert f"pin A on Metal1 at {shown_box(box)} holds no 0.19 um landing" in result.stderr
    assert not lef.exists()


def rail_tracks(grid):
    """Metal1 tracks next to a rail, where a landing does not count."""
    return [grid["vss_y"][0] + grid["y_pitch"], grid["vdd_y"] - grid["y_pitch"],
            grid["vdd_y"] + grid["y_pitch"], grid["vss_y"][1] - grid["y_pitch"]]


@pytest.mark.parametrize("track", range(4))
def test_metal1_pin_on_rail_track_fails(tmp_path, grid, track):
    box = landing(grid, 1, rail_tracks(grid)[track])
    shapes, labels = with_pin_a("Metal1", box)
    gds = drawing.draw(tmp_path / "rail_track.gds", labels=labels, shapes=shapes)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 1
    assert f"pin A on Metal1 at {shown_box(box)} holds no 0.19 um landing" in result.stderr
    assert "within 0.42 um of a rail do not count" in result.stderr
    assert not lef.exists()


def test_metal1_pin_one_track_further_passes(tmp_path, grid):
    box = landing(grid, 1, grid["vss_y"][0] + 2 * grid["y_pitch"])
    shapes, labels = with_pin_a("Metal1", box)
    gds = drawing.draw(tmp_path / "clear.gds", labels=labels, shapes=shapes)
    result, _ = write_cell(tmp_path, gds)
    assert result.returncode == 0, result.stderr


def test_metal2_pin_on_rail_track_fails_for_keep_out(tmp_path, grid):
    # Metal2 has no rail tracks of its own, but the track next to a rail lies in the keep-out band
    box = landing(grid, 1, rail_tracks(grid)[0])
    shapes, labels = with_pin_a("Metal2", box)
    gds = drawing.draw(tmp_path / "metal2.gds", labels=labels, shapes=shapes)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 1
    assert f"Metal2 from {shown_box(box).removesuffix(' um')} um lies within 0.55 um of the VSS rail" in result.stderr
    assert "holds no 0.19 um landing" not in result.stderr
    assert not lef.exists()


def test_metal2_pin_two_tracks_from_rail_passes(tmp_path, grid):
    box = landing(grid, 1, grid["vss_y"][0] + 2 * grid["y_pitch"])
    shapes, labels = with_pin_a("Metal2", box)
    gds = drawing.draw(tmp_path / "metal2.gds", labels=labels, shapes=shapes)
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 0, result.stderr
    assert parse_macro(lef.read_text())["pins"]["A"]["layers"] == {"Metal2": [microns(box)]}


# Rail keep-out band: 0.55 um either side of each rail's centre line

# (rail, band edge in nm, side of the rail the shape stands on)
BAND_EDGES = [
    ("VDD", 4330, "above"),
    ("VDD", 3230, "below"),
    ("VSS", 550, "above"),
    ("VSS", 7010, "below"),
]


def band_box(edge, side, inside):
    """A 0.19 um square that ends on the band edge, or 5 nm inside it."""
    step = 5 if inside else 0
    if side == "above":
        return (300, edge - step, 490, edge - step + 190)
    return (300, edge + step - 190, 490, edge + step)


@pytest.mark.parametrize("layer", ["Metal2", "Via3"])
@pytest.mark.parametrize("rail, edge, side", BAND_EDGES)
def test_shape_inside_keep_out_fails(tmp_path, layer, rail, edge, side):
    box = band_box(edge, side, inside=True)
    gds = drawing.draw(tmp_path / "inside.gds", shapes=drawing.SHAPES + [(f"{layer}.drawing", box)])
    result, lef = write_cell(tmp_path, gds)
    assert result.returncode == 1
    rail_y = {"VDD": "3.78", "VSS": "0" if edge < 3780 else "7.56"}[rail]
    assert f"{layer} from ({microns(box)[0]:g}, " in result.stderr
    assert f"lies within 0.55 um of the {rail} rail at y = {rail_y} um" in result.stderr
    assert not lef.exists()


@pytest.mark.parametrize("layer", ["Metal2", "Via3"])
@pytest.mark.parametrize("rail, edge, side", BAND_EDGES)
def test_shape_on_keep_out_edge_passes(tmp_path, layer, rail, edge, side):
    box = band_box(edge, side, inside=False)
    gds = drawing.draw(tmp_path / "edge.gds", shapes=drawing.SHAPES + [(f"{layer}.drawing", box)])
    result, _ = write_cell(tmp_path, gds)
    assert result.returncode == 0, result.stderr


def test_every_offending_layer_is_named(tmp_path):
    shapes = drawing.SHAPES + [("Metal3.drawing", (300, 3700, 500, 3900)), ("Via1.drawing", (700, 7400, 890, 7590))]
    gds = drawing.draw(tmp_path / "two.gds", shapes=shapes)
    result, _ = write_cell(tmp_path, gds)
    assert result.returncode == 1
    assert "Metal3 from (0.3, 3.7) to (0.5, 3.9) um lies within 0.55 um of the VDD rail" in result.stderr
    assert "Via1 from (0.7, 7.4) to (0.89, 7.59) um lies within 0.55 um of the VSS rail at y = 7.56" in result.stderr


def test_unknown_keep_out_layer_fails(tmp_path):
    values = json.loads(template.DEFAULT_PATH.read_text(encoding="utf-8"))
    values["rail_keep_out"]["layers"].append("Metal9")
    changed = tmp_path / "double_row.json"
    changed.write_text(json.dumps(values), encoding="utf-8")
    gds = drawing.draw(tmp_path / f"{CELL}.gds")
    result, lef = write_cell(tmp_path, gds, SCHEMATIC, "--template", changed)
    assert result.returncode == 1
    assert "has no layer named Metal9.drawing" in result.stderr
    assert not lef.exists()


# An end diffusion is 0.07 + 0.16 + 0.11 um long and one between two gates 0.11 + 0.16 + 0.11 um
END_DIFF = 0.07 + 0.16 + 0.11
MID_DIFF = 0.11 + 0.16 + 0.11

# Y's drains by hand: ISO_AND_X1's output inverter ends both rows, and LSUP_X1's output NMOS
# ends the lower row while its PMOS drain sits between the column's two fingers, reached
# through the poly column that carries Y over the VDD rail
HAND_SUMS = {
    "ISO_AND_X1": lambda sizes: END_DIFF * sizes["inv_n_w"] + END_DIFF * sizes["inv_p_w"],
    "LSUP_X1": lambda sizes: END_DIFF * sizes["out_n_w"] + MID_DIFF * sizes["out_p_w"] / 2,
}


@pytest.mark.parametrize("cell", sorted(HAND_SUMS))
def test_antenna_diffusion_area_of_a_drawn_cell(tmp_path, cell):
    from estuary import layout, schematic, sizes
    from estuary.topology import topology_for

    cell_template = template.read()
    vector = sizes.read(cell, cell_template)
    topology = topology_for(cell)
    gds = layout.draw(cell, topology, vector.sizes, cell_template.path, tmp_path)
    spice = schematic.write(cell, topology, vector.sizes, tmp_path)
    result = run_lef(cell, "--gds", gds, "--schematic", spice, "--to", tmp_path)
    assert result.returncode == 0, result.stderr

    by_hand = HAND_SUMS[cell](vector.sizes)
    pins = parse_macro((tmp_path / f"{cell}.lef").read_text())["pins"]
    print(f"{cell}: ANTENNADIFFAREA {pins['Y']['ANTENNADIFFAREA']}, by hand {by_hand:.4f}")
    assert pins["Y"]["ANTENNADIFFAREA"] == (pytest.approx(by_hand, abs=5e-5), "Metal1")
