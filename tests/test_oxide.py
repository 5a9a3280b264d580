"""Oxide stress deck tests"""

import importlib.util
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES
from estuary import layout, oxide, sizes, template
from estuary.oxide import OxideError
from estuary.topology import topology_for

DRAW = CASES / "oxide" / "draw.rb"
KIT_CELLS = CASES / "oxide" / "kit_cells.py"
KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_INVERTER = "sg13g2_inv_1"
KIT_NAMES = {"ground": "vss", "core": "vdd", "high_supply": "iovdd"}
DRAWN_CELLS = ("LSUP_X1", "LSUP_ISO0_X1")
WORKERS = 2

# Runs that decide, as (GDS, deck options, gate markers, source/drain markers). A GDS
# name in capitals comes from draw.rb or, when it names a change, from kit_cells.py.
DECIDED = {
    "gate_on_vddh": ("GATE_ON_VDDH", {}, 1, 0),
    "drain_on_high": ("DRAIN_ON_HIGH", {}, 0, 1),
    "gate_through_channel": ("GATE_THROUGH_CHANNEL", {}, 1, 0),
    "separate_domains": ("SEPARATE_DOMAINS", {}, 0, 0),
    "shared_ground": ("SHARED_GROUND", {}, 0, 0),
    "declared_pin": ("DECLARED_PIN", {"high": ("P",)}, 2, 0),
    "undeclared_pin": ("DECLARED_PIN", {}, 0, 0),
    "well_on_vddh": ("WELL_ON_VDDH", {}, 0, 1),
    "highest_first": ("HIGHEST_FIRST", {}, 0, 1),
    "highest_last": ("HIGHEST_LAST", {}, 0, 1),
    "hierarchy": ("HIERARCHY", {}, 0, 2),
    "core_only_without_vddh": ("CORE_ONLY", {"vddh": False}, 0, 0),
    "named_top_cell": ("TWO_TOPS", {"cell": "SHARED_GROUND"}, 0, 0),
    "lsup_x1": ("LSUP_X1", {"high": ("Y",)}, 0, 0),
    "kit_inverter": ("kit", {"cell": KIT_INVERTER, "vddh": False}, 0, 0),
    "kit_inverter_input_high": ("kit", {"cell": KIT_INVERTER, "vddh": False, "high": ("A",)}, 2, 0),
    "resistor_chain": ("RESISTOR_CHAIN", {}, 1, 0),
    "resistor_to_supply": ("RESISTOR_TO_SUPPLY", {}, 0, 0),
    "thin_level_down": ("THIN_LEVEL_DOWN", {**KIT_NAMES, "high": ("pad",)}, 2, 0),
    "thick_oxide_beside_gate": ("THICK_BESIDE", {"vddh": False}, 0, 0),
    "kit_level_up": ("sg13g2_LevelUp", KIT_NAMES, 0, 0),
    "kit_level_down": ("sg13g2_LevelDown", {**KIT_NAMES, "high": ("pad",)}, 0, 0),
}

# Runs that cannot decide, as (GDS, deck options, words of the message)
UNDECIDED = {
    "missing_gds": ("NOT_DRAWN", {}, "GDS file is missing"),
    "random_bytes": ("random_bytes", {}, "cannot be read as GDS"),
    "truncated": ("truncated", {}, "cannot be read as GDS"),
    "no_devices": ("NO_DEVICES", {}, "no MOS device was extracted"),
    "no_ground": ("NO_GROUND", {}, "no net is labelled VSS"),
    "no_vddh": ("CORE_ONLY", {}, "no net is labelled VDDH"),
    "unknown_high": ("DECLARED_PIN", {"high": ("P", "NOPE")}, "no net is labelled NOPE"),
    "supply_as_high": ("DECLARED_PIN", {"high": ("VDD",)}, "is the 1.2 V supply"),
    "two_tops": ("TWO_TOPS", {}, "has 2 top cells"),
    "no_such_cell": ("CORE_ONLY", {"cell": "NOPE"}, "has no cell NOPE"),
    "shorted_supplies": ("SHORTED_SUPPLIES", {}, "carries the labels VDD and VDDH"),
    "vddh_label_without_vddh": ("SHORTED_SUPPLIES", {"vddh": False}, "checked without a VDDH supply"),
    "half_thick_gate": ("HALF_THICK_MN2", {"high": ("Y",)}, "2 of 17 gates (GatPoly over Activ) not extracted"),
    "thick_oxide_on_gate_corner": ("THICK_CORNER", {"vddh": False}, "1 of 1 gates (GatPoly over Activ) not extracted"),
    "unknown_resistor": ("UNKNOWN_RESISTOR", {}, "1 of 1 GatPoly pieces under PolyRes or RES not extracted"),
    "kit_default_names": ("sg13g2_LevelUp", {}, "no net is labelled VSS"),
    "empty_ground": ("sg13g2_LevelUp", {**KIT_NAMES, "ground": ""}, "ground is empty, it must name the 0 V supply net"),
    "garbled_core": ("sg13g2_LevelUp", {**KIT_NAMES, "core": "vdd,vss"}, "core must name one net, not 'vdd,vss'"),
    "same_supply_twice": ("sg13g2_LevelUp", {**KIT_NAMES, "core": "vss"}, "must name three nets"),
}


def kit_cells():
    """The recipes that copy and change kit and drawn cells, loaded as a module."""
    spec = importlib.util.spec_from_file_location("kit_cells", KIT_CELLS)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the oxide tests need the IHP SG13G2 kit (PDK_ROOT=/opt/pdk)", pytrace=False)
    path = Path(root) / KIT_GDS
    if not path.is_file():
        pytest.fail(f"{path} is missing; PDK_ROOT={root} holds no IHP SG13G2 kit", pytrace=False)
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("oxide_cases")

    # Draw the cases and clean LSUP_X1 and LSUP_ISO0_X1 side by side
    print(f"drawing the oxide cases, {' and '.join(DRAWN_CELLS)}")
    cell_template = template.read(template.DEFAULT_PATH)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(layout.klayout, DRAW, {"out": folder}, "drawing the oxide cases")]
        for cell in DRAWN_CELLS:
            vector = sizes.read(cell, cell_template, CASES / "sizes" / f"{cell}.json")
            jobs.append(pool.submit(layout.draw, cell, topology_for(cell), vector.sizes, template.DEFAULT_PATH, folder))
        for job in jobs:
            job.result()

    # Copy the kit's level shifters and make the review's two broken cells
    recipes = kit_cells()
    for cell in ("sg13g2_LevelUp", "sg13g2_LevelDown"):
        recipes.kit_cell(cell, folder / f"{cell}.gds")
    recipes.thin_level_down(folder / "THIN_LEVEL_DOWN.gds")
    recipes.half_thick_gate(folder / "LSUP_ISO0_X1.gds", "LSUP_ISO0_X1", 1, folder / "HALF_THICK_MN2.gds")

    # Spoil two files, one with bytes of no format and one cut in half
    (folder / "random_bytes.gds").write_bytes(bytes((index * 97 + 13) % 256 for index in range(2048)))
    whole = (folder / "GATE_ON_VDDH.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    return folder


@pytest.fixture(scope="module")
def outcomes(drawn, kit_gds):
    # Share the runs out between a few KLayout sessions
    runs = {}
    for name, (gds, options, *_) in {**DECIDED, **UNDECIDED}.items():
        path = kit_gds if gds == "kit" else drawn / f"{gds}.gds"
        runs[name] = {"gds": path, "report": drawn / "reports" / f"{name}.lyrdb", **options}
    names = list(runs)
    shares = [names[start::WORKERS] for start in range(WORKERS)]
    print(f"running the deck on {len(runs)} cases in {WORKERS} KLayout sessions")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(oxide.check_all, [runs[name] for name in share]) for share in shares]
        found = {}
        for share, future in zip(shares, futures):
            found.update(zip(share, future.result()))
    return found


def decided(outcomes, name):
    outcome = outcomes[name]
    if isinstance(outcome, Exception):
        pytest.fail(f"{name}: the deck did not decide: {outcome}", pytrace=False)
    return outcome


@pytest.mark.parametrize("name", DECIDED)
def test_case_gives_its_markers(outcomes, name):
    outcome = decided(outcomes, name)
    gate, source_drain = DECIDED[name][2:]
    print(f"{name}: {outcome.summary}")
    assert len(outcome.markers["gate"]) == gate
    assert len(outcome.markers["source_drain"]) == source_drain


@pytest.mark.parametrize("name", UNDECIDED)
def test_undecided_run_fails(outcomes, name):
    outcome = outcomes[name]
    print(f"{name}: {outcome}")
    assert isinstance(outcome, OxideError), f"{name} was decided: {getattr(outcome, 'summary', outcome)}"
    assert UNDECIDED[name][2] in str(outcome)


def test_marker_names_device_and_nets(outcomes):
    texts = {name: [marker.text for kind in oxide.KINDS for marker in decided(outcomes, name).markers[kind]]
             for name in ("gate_on_vddh", "drain_on_high", "gate_through_channel", "well_on_vddh")}
    assert texts["gate_on_vddh"] == ["sg13_lv_nmos $1: gate on VDDH"]
    assert texts["drain_on_high"][0].endswith("drain on X")
    assert texts["gate_through_channel"][0].endswith("gate on X")
    assert texts["well_on_vddh"][0].endswith("well on VDDH")
    assert "drain" not in texts["well_on_vddh"][0] and "source" not in texts["well_on_vddh"][0]


def test_highest_level_wins_in_either_order(outcomes):
    # X is joined to VDD by a thin PMOS and to VDDH by an hv PMOS, listed in both orders
    for name in ("highest_first", "highest_last"):
        [marker] = decided(outcomes, name).markers["source_drain"]
        print(f"{name}: {marker.text}")
        assert marker.text.startswith("sg13_lv_pmos") and "drain on X" in marker.text


def test_marker_covers_the_gate(outcomes):
    [marker] = decided(outcomes, "gate_on_vddh").markers["gate"]
    assert marker.box == db.DBox(0.935, 0.0, 1.065, 0.6)


def test_markers_follow_the_placed_cell(outcomes):
    # Only the inverter turned by 180 degrees at x = 20 um sits on VDDH
    markers = decided(outcomes, "hierarchy").markers["source_drain"]
    boxes = sorted((marker.box.left, marker.box.bottom, marker.box.right, marker.box.top) for marker in markers)
    assert boxes == [pytest.approx((14.935, 3.4, 15.065, 4.0)), pytest.approx((18.935, 3.4, 19.065, 4.0))]


def test_level_crosses_resistor_bodies(outcomes):
    # VDDH reaches C through an rppd, an rsil and an rhigh body in series
    [marker] = decided(outcomes, "resistor_chain").markers["gate"]
    print(f"resistor_chain: {marker.text}")
    assert marker.text.endswith("gate on C")

    # The pad reaches the thinned first inverter of sg13g2_LevelDown through its rppd body
    markers = decided(outcomes, "thin_level_down").markers["gate"]
    for marker in markers:
        print(f"thin_level_down: {marker.text} at {marker.box}")
    assert sorted(marker.text.split()[0] for marker in markers) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert {(round(marker.box.left, 3), round(marker.box.right, 3)) for marker in markers} == {(1.795, 2.245)}


def test_level_stops_at_a_supply_behind_a_resistor(outcomes):
    outcome = decided(outcomes, "resistor_to_supply")
    print(outcome.summary)
    assert "2 devices (2 thin), 1 nets at 3.3 V" in outcome.summary


def test_unextracted_gate_is_counted_and_placed(outcomes, drawn, tmp_path):
    gate = kit_cells().half_thick_gate(drawn / "LSUP_ISO0_X1.gds", "LSUP_ISO0_X1", 1, tmp_path / "cut.gds")
    message = str(outcomes["half_thick_gate"])
    print(message)
    assert f"2 of 17 gates (GatPoly over Activ) not extracted as MOS devices, the first at " \
           f"({gate.center().x:.3f}, {gate.center().y:.3f}) um" in message


def test_kit_cell_decides_with_its_supply_names(outcomes):
    print(outcomes["kit_default_names"])
    assert isinstance(outcomes["kit_default_names"], OxideError)
    outcome = decided(outcomes, "kit_level_up")
    print(outcome.summary)
    assert "8 devices (2 thin), 4 nets at 3.3 V, 0 gate and 0 source/drain markers" in outcome.summary
