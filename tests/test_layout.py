"""Generator driver tests"""

import dataclasses
import json

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from estuary import layers, layout, template
from estuary.layout import LayoutError
from estuary.topology import data, topology_for

LSUP = json.loads((CASES / "sizes" / "LSUP_X1.json").read_text())["sizes"]
LSDN = json.loads((CASES / "sizes" / "LSDN_X1.json").read_text())["sizes"]
ISOLATED = {
    name: json.loads((CASES / "sizes" / f"{cell}.json").read_text())["sizes"]
    for name, cell in (("LSUP_ISO0", "LSUP_ISO0_X1"), ("ISO_AND", "ISO_AND_X1"))
}

# One device of each slot, as (topology, size entry)
SLOTS = {
    "inv_n": ("LSUP", "inv_n_w"),
    "inv_p": ("LSUP", "inv_p_w"),
    "n_row": ("LSUP", "in_n_w"),
    "p_row": ("LSUP", "out_p_w"),
    "p_load": ("LSUP", "load_p_w"),
    "band_p": ("LSDN", "second_p_w"),
}


@pytest.fixture(scope="module")
def limits():
    print("asking the generators for their slot limits")
    return layout.slot_limits(template.read(CASES / "template" / "double_row.json").path)


def plan(points):
    return layout.plan(points, CASES / "template" / "double_row.json")["cells"]


def test_every_slot_has_a_limit(limits):
    used = {device.slot for topology in data().TOPOLOGIES.values() for device in topology.devices}
    assert used == set(limits)
    assert set(SLOTS) == set(limits)


def test_limits_follow_the_template(tmp_path, limits):
    # Raise the upper row's top by one grid step and only the upper-row slots grow
    values = json.loads((CASES / "template" / "double_row.json").read_text())
    values["rows"]["p_y1"] = round(values["rows"]["p_y1"] + 0.005, 3)
    path = tmp_path / "double_row.json"
    path.write_text(json.dumps(values))
    grown = layout.slot_limits(template.read(path).path)
    changed = {slot for slot in limits if abs(grown[slot] - limits[slot]) > 1e-9}
    assert changed == {"p_row", "p_load"}
    assert grown["p_row"] == pytest.approx(limits["p_row"] + 0.005)


def test_generator_refuses_past_each_slot(limits):
    points = []
    for slot, (name, entry) in SLOTS.items():
        base = LSUP if name == "LSUP" else LSDN
        topology = data().TOPOLOGIES[name]
        points.append((f"{slot}_AT", topology, {**base, entry: limits[slot]}))
        points.append((f"{slot}_PAST", topology, {**base, entry: round(limits[slot] + 0.005, 3)}))
    cells = {cell["name"]: cell for cell in plan(points)}
    for slot in SLOTS:
        print(f"{slot}: {limits[slot]} drawn, one step more refused")
        assert "error" not in cells[f"{slot}_AT"], cells[f"{slot}_AT"]
        assert cells[f"{slot}_AT"]["sites"] >= 21
        assert f"slot {slot}" in cells[f"{slot}_PAST"]["error"]


@pytest.mark.parametrize("name", sorted(ISOLATED))
def test_isolation_gate_refuses_past_each_slot(limits, name):
    topology = data().TOPOLOGIES[name]
    entries = {"nand_n_w": "inv_n", "nand_p_w": "inv_p", "inv_n_w": "inv_n", "inv_p_w": "inv_p"}
    points = []
    for entry, slot in entries.items():
        points.append((f"{entry}_AT", topology, {**ISOLATED[name], entry: limits[slot]}))
        points.append((f"{entry}_PAST", topology, {**ISOLATED[name], entry: round(limits[slot] + 0.005, 3)}))
    cells = {cell["name"]: cell for cell in plan(points)}
    for entry, slot in entries.items():
        print(f"{name} {entry}: {limits[slot]} drawn, one step more refused")
        assert "error" not in cells[f"{entry}_AT"], cells[f"{entry}_AT"]
        assert f"slot {slot}" in cells[f"{entry}_PAST"]["error"]


def test_lengths_come_from_the_topology(tmp_path):
    # Draw LSUP_X1 with every hv length at 0.5 and find 0.5 um gates in the GDS
    topology = topology_for("LSUP_X1")
    devices = tuple(dataclasses.replace(device, l=0.5) if device.model.startswith("sg13_hv") and device.l == 0.45 else device
                    for device in topology.devices)
    longer = dataclasses.replace(topology, devices=devices)
    gds = tmp_path / "LONG_X1.gds"
    assert "error" not in plan([("LONG_X1", longer, {**LSUP, "load_p_l": 0.5}, gds)])[0]

    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    activ = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("Activ.drawing"))))
    poly = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("GatPoly.drawing"))))
    widths = sorted({round(gate.bbox().width() * drawn.dbu, 3) for gate in (activ & poly).each()})
    print(f"gate lengths drawn: {widths}")
    assert widths == [0.13, 0.5]


def test_fingers_are_drawn(tmp_path):
    gds = tmp_path / "FOLD_X1.gds"
    sizes = {**LSUP, "out_nf": 3, "out_n_w": 2.1, "out_p_w": 4.5}
    assert "error" not in plan([("FOLD_X1", data().TOPOLOGIES["LSUP"], sizes, gds)])[0]
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    activ = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("Activ.drawing"))))
    poly = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("GatPoly.drawing"))))
    heights = [round(gate.bbox().height() * drawn.dbu, 3) for gate in (activ & poly).each()]
    print(f"gate widths drawn: {sorted(heights)}")
    assert heights.count(1.5) == 3 and heights.count(0.7) == 3


def test_missing_template_fails(tmp_path):
    with pytest.raises(LayoutError) as failure:
        layout.plan([], tmp_path / "double_row.json")
    print(failure.value)
    assert "plan.rb" in str(failure.value)


def test_missing_klayout_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        layout.plan([], ROOT / "template" / "double_row.json")


def test_drawn_cell_is_named(tmp_path):
    cell_template = template.read(ROOT / "template" / "double_row.json")
    gds = layout.draw("LSDN_X1", topology_for("LSDN_X1"), LSDN, cell_template.path, tmp_path)
    drawn = db.Layout()
    drawn.read(str(gds))
    assert drawn.top_cell().name == "LSDN_X1"
