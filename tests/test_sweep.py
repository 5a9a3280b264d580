"""Sizing loop tests"""

import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, ROOT
from estuary import grid, sweep
from estuary.sweep import ERROR, FAIL, PASS, Outcome, Point
from estuary.topology import data

LSUP = data().TOPOLOGIES["LSUP"]
ORDER = sweep.entry_order(LSUP)
GRID_CASE = CASES / "sweep" / "lsup_grid.toml"
TYP = "typ_1p20V_3p30V_25C"


def point(name, sites, gate_area, in_n_w=2.0, load_p_w=0.3, verdict=PASS, tpd=1.0):
    vector = {entry: 1 for entry in LSUP.entries}
    vector.update(in_n_w=in_n_w, load_p_w=load_p_w, load_p_l=0.45)
    return Point(name, vector, sites=sites, area=sites * 0.48 * 7.56, gate_area=gate_area,
                 outcome=Outcome(verdict, "", {"typ": {"tpd_ns": tpd}}))


# The picker

@pytest.mark.parametrize(
    "first, second, expected",
    [
        (point("fewer_sites", 21, 3.4), point("more_sites", 22, 3.0), "fewer_sites"),
        (point("less_gate", 21, 3.1), point("more_gate", 21, 3.3), "less_gate"),
        (point("narrow_input", 21, 3.319, in_n_w=1.9, load_p_w=0.4), point("wide_input", 21, 3.319), "narrow_input"),
        (point("faster", 21, 3.3, tpd=1.2), point("slower", 21, 3.3, tpd=1.4), "faster"),
    ],
    ids=["sites", "gate_area", "equal_area_input_first", "tpd_last"],
)
def test_picker_in_both_orders(first, second, expected):
    for points in ([first, second], [second, first]):
        chosen = sweep.pick(points, ORDER)
        print(f"{[one.name for one in points]} -> {chosen.name}")
        assert chosen.name == expected


def test_picker_takes_only_passing_points():
    points = [
        point("failed", 21, 3.0, verdict=FAIL),
        point("errored", 21, 2.9, verdict=ERROR),
        point("passed", 21, 3.3),
    ]
    for ordered in (points, points[::-1]):
        assert sweep.pick(ordered, ORDER).name == "passed"
    assert sweep.pick(points[:2], ORDER) is None
    assert sweep.pick([], ORDER) is None


def test_entry_order_puts_the_input_first():
    for topology in data().TOPOLOGIES.values():
        order = sweep.entry_order(topology)
        assert order[0] == topology.input
        assert sorted(order) == sorted(topology.entries)


# The grid reader

@pytest.fixture(scope="module")
def cell_template():
    from estuary import template

    return template.read(CASES / "template" / "double_row.json")


def test_committed_grids_read(cell_template):
    for topology in ("LSUP", "LSDN", "LSUP_ISO0", "ISO_AND"):
        read = grid.read(grid.path_for(topology), topology, cell_template)
        print(f"{topology}: {read.size()} points, searched {', '.join(read.searched)}")
        assert read.input == data().TOPOLOGIES[topology].input
        assert len(read.searched) <= 3


def test_case_grid_vectors(cell_template):
    read = grid.read(GRID_CASE, "LSUP", cell_template)
    vectors = list(read.vectors())
    assert read.searched["in_n_w"] == (1.8, 1.9, 2.0, 2.1, 2.2)
    assert len(vectors) == 10
    assert all(list(vector) == list(LSUP.entries) for vector in vectors)


def edited(tmp_path, old, new):
    text = GRID_CASE.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "grid.toml"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path


BROKEN = [
    ("from = 1.8, to = 2.2", "from = 1.805, to = 2.205", "above 2.2, the max_w of slot n_row"),
    ("from = 1.8", "from = 0.2", "below 0.3, the narrowest finger"),
    ("to = 2.2", "to = 2.25", "no whole number of steps"),
    ("load_p_w = [0.3, 0.4]", "load_p_w = [0.295, 0.4]", "below 0.3, the narrowest finger"),
    ("load_p_w = [0.3, 0.4]", "load_p_w = [0.3, 1.065]", "above 1.06, the max_w of slot p_load"),
    ("step = 0.1", "step = 0.103", "not a number on the 0.005 um grid"),
    ("step = 0.1", "step = 0.15", "no whole number of steps"),
    ("step = 0.1", "step = 0", "must be above 0"),
    ("from = 1.8, to = 2.2", "from = 2.2, to = 1.8", "is below from"),
    ("load_p_w = [0.3, 0.4]", "load_p_w = [0.4, 0.3]", "values must rise"),
    ("load_p_w = [0.3, 0.4]", "load_p_w = []", "must be a list"),
    ("load_p_w = [0.3, 0.4]", 'load_p_w = ["0.3"]', "not a number"),
    ("out_nf = 1", "out_nf = 1.5", "finger count"),
    ('topology = "LSUP"', 'topology = "LSDN"', "does not match LSUP"),
    ("load_p_l = 0.45\n", "", "load_p_l must be either searched or fixed"),
    ("load_p_w = [0.3, 0.4]", "load_p_w = [0.3, 0.4]\nload_p_l = [0.45]", "load_p_l must be either searched or fixed"),
    ("load_p_w = [0.3, 0.4]\n\n[fixed]\nload_p_l = 0.45\nout_n_w = 0.8\n",
     "load_p_w = [0.3, 0.4]\nload_p_l = [0.45]\nout_n_w = [0.8]\n\n[fixed]\n", "at most 3"),
    ("load_p_w = [0.3, 0.4]", "load_p_w = [0.3, 0.4]\nnokit_w = [0.3]", "nokit_w is no entry of LSUP"),
    ("[searched]\nin_n_w = {from = 1.8, to = 2.2, step = 0.1}\nload_p_w = [0.3, 0.4]",
     "[searched]\nload_p_w = [0.3, 0.4]\nin_n_w = {from = 1.8, to = 2.2, step = 0.1}", "must be in_n_w"),
    ("in_n_w = {from = 1.8, to = 2.2, step = 0.1}", "in_n_w = {from = 1.8, to = 2.2}", "exactly from, to and step"),
    ('topology = "LSUP"', 'topology = "LSUP"\nabout = "x"', "unknown key about"),
    ("[fixed]", "[fixed]\n[fixed]", "is not valid TOML"),
]


@pytest.mark.parametrize("old, new, message", BROKEN, ids=[case[2] for case in BROKEN])
def test_broken_grid_fails(tmp_path, cell_template, old, new, message):
    with pytest.raises(grid.GridError) as failure:
        grid.read(edited(tmp_path, old, new), "LSUP", cell_template)
    print(failure.value)
    assert message in str(failure.value)


def test_values_at_the_limits_read(tmp_path, cell_template):
    path = edited(tmp_path, "load_p_w = [0.3, 0.4]", "load_p_w = [0.3, 1.06]")
    assert grid.read(path, "LSUP", cell_template).searched["load_p_w"] == (0.3, 1.06)


def test_missing_grid_fails(tmp_path, cell_template):
    with pytest.raises(grid.GridError, match="grid file is missing"):
        grid.read(tmp_path / "lsup.toml", "LSUP", cell_template)


def test_missing_key_fails(tmp_path, cell_template):
    path = tmp_path / "grid.toml"
    path.write_text('topology = "LSUP"\n[searched]\nin_n_w = [2.0]\n', encoding="utf-8")
    with pytest.raises(grid.GridError, match="key fixed is missing"):
        grid.read(path, "LSUP", cell_template)


# Verdicts from signoff sim's output

ROWS = [
    sweep.Row("lsup_x1_tpd", "lsup_x1.tpd_ns", False, 0, ()),
    sweep.Row("lsup_x1_leak", "lsup_x1.leak_nw", False, 0, ()),
    sweep.Row("lsup_x1_tpd_stretch", "lsup_x1.tpd_ns", True, 0, (TYP,)),
]
WANTED = {"lsup_x1_tpd", "lsup_x1_leak"}
RUNS = (
    f"lsup_x1 {TYP} temp=-40: cin_ff=7.2, switched=1, tpd_ns=0.61, energy_fj=700, leak_nw=0.01\n"
    f"lsup_x1 {TYP} temp=125: cin_ff=7.3, switched=1, tpd_ns=0.75, energy_fj=710, leak_nw=3.1\n"
)
MET = "row lsup_x1_tpd, met: 0.75 ns (at most 1.8) at x\nrow lsup_x1_leak, met: 3.1 nW (at most 60) at x\n"


@pytest.mark.parametrize(
    "output, verdict, reason",
    [
        (RUNS + MET, PASS, ""),
        (RUNS + MET.replace("tpd, met", "tpd, missed"), FAIL, "lsup_x1_tpd missed"),
        (RUNS.replace("switched=1, tpd_ns=0.75, ", "switched=0, ") + MET, FAIL, "switched = 0"),
        (RUNS + MET.replace("tpd, met", "tpd, not measured"), ERROR, "lsup_x1_tpd not measured"),
        (RUNS + MET.splitlines(keepends=True)[0], ERROR, "row lsup_x1_leak was not reported"),
        (MET, ERROR, "printed no run"),
        (RUNS.replace("tpd_ns=0.61", "tpd_ns=fast") + MET, ERROR, "is not a number"),
        (RUNS.replace("switched=1, ", "") + MET, ERROR, "no switched figure"),
        (RUNS + MET.replace("leak, met", "leak, met on the schematic"), PASS, ""),
    ],
    ids=["met", "missed", "stuck", "unmeasured", "unreported", "no_run", "garbled", "no_switched", "schematic"],
)
def test_judge(output, verdict, reason):
    outcome = sweep.judge(output, ROWS, WANTED)
    print(f"{outcome.verdict}: {outcome.reason}")
    assert outcome.verdict == verdict
    assert reason in outcome.reason


def test_a_stretch_row_does_not_gate():
    output = RUNS + MET + "row lsup_x1_tpd_stretch, missed: 0.75 ns (at most 0.45) at x\n"
    assert sweep.judge(output, ROWS, WANTED).verdict == PASS


def test_mismatch_sample_that_does_not_switch_is_a_fail():
    rows = [sweep.Row("lsup_x1_tpd_mismatch", "lsup_x1.tpd_ns", False, 30, ("sf",))]
    output = (RUNS + "lsup_x1 sf temp=125 mismatch: cin_ff=7.1..7.4(sigma 0.05), switched=0..1, tpd_ns=1.2..1.9(sigma 0.1)\n"
              "row lsup_x1_tpd_mismatch, not measured: 1 of 30 samples gave no value\n")
    outcome = sweep.judge(output, rows, {"lsup_x1_tpd_mismatch"})
    assert outcome.verdict == FAIL
    assert "did not switch" in outcome.reason


# Runs through signoff, on the schematic

def signoff_present():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")


def test_a_bench_that_errors_is_an_error(tmp_path):
    signoff_present()
    command = ["signoff", "sim", "tests/cases/sweep/broken.toml", "lsup_x1", "--schematic", "--corner", TYP,
               "--samples", "0", "--out", str(tmp_path / "sim"), "-j", "1"]
    print("$ " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = sweep.rows_for("LSUP_X1")
    wanted = {row.name for row in rows if row.figure.startswith("lsup_x1.") and not row.stretch and not row.samples}
    outcome = sweep.judge(done.stdout, rows, wanted)
    print(f"{outcome.verdict}: {outcome.reason}")
    assert outcome.verdict == ERROR


@pytest.fixture
def runner():
    made = sweep.Runner("LSUP_X1", 2, say=lambda line: None)
    names = ["pytest_narrow", "pytest_wide"]
    for name in names:
        shutil.rmtree(made.root / name, ignore_errors=True)
    yield made
    for name in names:
        shutil.rmtree(made.root / name, ignore_errors=True)


def test_two_points_at_once_share_no_file(runner):
    signoff_present()
    base = dict(tomllib.loads(GRID_CASE.read_text())["fixed"])
    base.update(load_p_w=0.3)
    narrow = Point("pytest_narrow", {**base, "in_n_w": 0.5})
    wide = Point("pytest_wide", {**base, "in_n_w": 2.0})
    corner = sweep.sf_corner()

    # run both at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        answers = list(pool.map(lambda one: runner.schematic_switches(one, corner), [narrow, wide]))
    print(f"in_n_w 0.5 switches: {answers[0]}, in_n_w 2.0 switches: {answers[1]}")

    # a point that does not switch is a measured fail, the other switches
    assert answers == [False, True]
    for one, other in ((narrow, wide), (wide, narrow)):
        folder = runner.folder(one)
        files = [path for path in folder.rglob("*") if path.is_file()]
        assert files
        spice = (folder / "cells" / "LSUP_X1.spice").read_text()
        assert f"w={'0.5' if one is narrow else '2'}u" in spice
        for path in files:
            if path.suffix in (".log", ".sp", ".spice", ".csv", ".md", ".json"):
                assert other.name not in path.read_text(errors="replace"), path
    log = (runner.folder(narrow) / "schematic.log").read_text()
    rows = sweep.rows_for("LSUP_X1")
    outcome = sweep.judge(log, rows, {"lsup_x1_tpd"})
    assert outcome.verdict == FAIL
    assert "switched = 0" in outcome.reason
