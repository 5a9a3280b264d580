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
    for topology in ("LSUP", "LSDN", "LSUP_ISO0", "ISO_AND", "LSDN_CC"):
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
        (RUNS + MET.replace("leak, met", "leak, met on the schematic"), ERROR, "judged on the schematic"),
    ],
    ids=["met", "missed", "stuck", "unmeasured", "unreported", "no_run", "garbled", "no_switched", "schematic"],
)
def test_judge(output, verdict, reason):
    outcome = sweep.judge(output, ROWS, WANTED)
    print(f"{outcome.verdict}: {outcome.reason}")
    assert outcome.verdict == verdict
    assert reason in outcome.reason


def test_a_command_bench_needs_no_switched_figure():
    rows = [sweep.Row("lsup_x1_vs_kit_tpd", "lsup_x1_vs_kit.tpd_ratio", False, 0, ())]
    output = (f"lsup_x1_vs_kit {TYP} temp=-40: lsup_tpd_ns=0.58, kit_tpd_ns=0.63, tpd_ratio=0.92\n"
              "row lsup_x1_vs_kit_tpd, {status}: 0.92 (at most 1) at x\n")
    assert sweep.judge(output.format(status="met"), rows, {"lsup_x1_vs_kit_tpd"}, switching=False).verdict == PASS
    assert sweep.judge(output.format(status="missed"), rows, {"lsup_x1_vs_kit_tpd"}, switching=False).verdict == FAIL
    assert sweep.judge(output.format(status="met"), rows, {"lsup_x1_vs_kit_tpd"}).verdict == ERROR


def test_every_row_that_names_the_cell_is_judged():
    rows = sweep.rows_for("LSUP_X1")
    names = {row.name for row in rows}
    print(sorted(names))
    assert {"lsup_x1_vs_kit_tpd", "lsup_x1_vs_kit_energy", "lsup_x1_area", "lsup_x1_tpd_mismatch"} <= names
    assert sweep.benches_for("LSUP_X1", rows) == ["lsup_x1", "lsup_x1_vs_kit"]
    assert {row.samples for row in rows if row.name == "lsup_x1_tpd_mismatch"} == {30}

    power = sweep.rows_for("LSUP_ISO0_X1")
    assert "lsup_iso0_x1_vdd_off" in {row.name for row in power}
    assert sweep.benches_for("LSUP_ISO0_X1", power) == ["lsup_iso0_x1", "lsup_iso0_x1_power"]
    assert not any(row.bench.startswith("lsup_x1") for row in power)


def test_the_sample_count_is_the_rows_own(tmp_path):
    rows = [sweep.Row("lsup_x1_tpd", "lsup_x1.tpd_ns", False, 0, ()),
            sweep.Row("lsup_x1_tpd_mismatch", "lsup_x1.tpd_ns", False, 7, ("sf",))]
    calls = []

    class Recorder(sweep.Runner):
        def call(self, command, log):
            calls.append(command)
            samples = command[command.index("--samples") + 1]
            row = "lsup_x1_tpd_mismatch" if samples != "0" else "lsup_x1_tpd"
            output = RUNS + f"row {row}, met: 1 ns (at most 1.8) at x\n"
            return subprocess.CompletedProcess(command, 0, output, "")

    runner = Recorder("LSUP_X1", 1, say=lambda line: None)
    runner.root = tmp_path
    outcome = runner.simulate(Point("stub", {}), rows)
    print(calls)
    assert outcome.verdict == PASS
    assert [command[command.index("--samples") + 1] for command in calls] == ["0", "7"]


def test_figures_of_two_benches_at_one_corner_are_both_kept(tmp_path):
    rows = [sweep.Row("lsup_x1_tpd", "lsup_x1.tpd_ns", False, 0, ()),
            sweep.Row("lsup_x1_vs_kit_tpd", "lsup_x1_vs_kit.tpd_ratio", False, 0, ())]

    class Recorder(sweep.Runner):
        def call(self, command, log):
            if command[3] == "lsup_x1":
                output = RUNS + "row lsup_x1_tpd, met: 1 ns (at most 1.8) at x\n"
            else:
                output = (f"lsup_x1_vs_kit {TYP} temp=-40: tpd_ratio=0.92\n"
                          "row lsup_x1_vs_kit_tpd, met: 0.92 (at most 1) at x\n")
            return subprocess.CompletedProcess(command, 0, output, "")

    runner = Recorder("LSUP_X1", 1, say=lambda line: None)
    runner.root = tmp_path
    figures = runner.simulate(Point("stub", {}), rows).figures[f"{TYP} temp=-40"]
    print(figures)
    assert figures["tpd_ns"] == 0.61
    assert figures["lsup_x1_vs_kit.tpd_ratio"] == 0.92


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


# The loop with a stub runner

GOOD_SWITCH = 1.9


class StubRunner:
    """Stands in for signoff: the schematic switches from switch_from on, and post_layout gives outcomes[in_n_w]."""

    cell = "LSUP_X1"

    def __init__(self, switch_from, outcome, jobs=1, drc_fails=()):
        self.switch_from = switch_from
        self.outcome = outcome
        self.jobs = jobs
        self.laid_out = []
        self.drc_fails = drc_fails
        self.checked = []

    def schematic_switches(self, point, corner):
        return point.vector["in_n_w"] >= self.switch_from - 1e-9

    def draw(self, points, template_path):
        return [None] * len(points)

    def post_layout(self, point, rows, lef_template):
        self.laid_out.append(point.name)
        return self.outcome(point.vector)

    def drc(self, point):
        self.checked.append(point.name)
        return "signoff drc failed on the drawn point" if point.name in self.drc_fails else None


def planner(plan, template_path):
    return {"cells": [{"sites": 21, "width": 21 * 0.48, "height": 7.56} for _ in plan]}


def passes_from(width):
    def outcome(vector):
        if vector["in_n_w"] >= width - 1e-9:
            return Outcome(PASS, "", {"typ": {"tpd_ns": 1.0}})
        return Outcome(FAIL, "lsup_x1_tpd_mismatch missed: 1.9 ns (at most 1.8)", {"typ": {"tpd_ns": 1.9}})
    return outcome


def run_stub(cell_template, runner, grid_path=GRID_CASE):
    return sweep.sweep("LSUP_X1", runner.jobs, cell_template, grid_path, say=print, runner=runner, planner=planner)


def test_a_least_pick_is_proven(cell_template):
    result = run_stub(cell_template, StubRunner(GOOD_SWITCH, passes_from(2.0)))
    assert result.chosen.name == "2_0p3"
    assert result.problems == []
    stages = {point.stage: point for point in result.points if point.stage != "search"}
    assert stages["neighbour in_n_w"].name == "1p9_0p3"
    assert stages["neighbour in_n_w"].outcome.verdict == FAIL
    assert stages["floor load_p_w"].outcome.verdict == sweep.FLOOR


def test_a_passing_neighbour_below_the_schematic_boundary_is_no_pick(cell_template):
    # the schematic prunes 1.9 um, but 1.9 um passes after layout
    runner = StubRunner(2.0, passes_from(1.9))
    result = run_stub(cell_template, runner)
    assert result.chosen.name == "2_0p3"
    assert "1p9_0p3" in runner.laid_out
    assert len(result.problems) == 1
    assert "1p9_0p3" in result.problems[0] and "passes every row" in result.problems[0]


def test_an_error_ahead_of_the_pick_is_no_pick(cell_template):
    def outcome(vector):
        if abs(vector["in_n_w"] - 2.0) < 1e-9:
            return Outcome(ERROR, "ngspice stopped")
        return passes_from(2.0)(vector)

    for jobs in (1, 3):
        result = run_stub(cell_template, StubRunner(GOOD_SWITCH, outcome, jobs))
        print(result.problems)
        assert result.chosen.name == "2p1_0p3"
        assert any(problem.startswith("2_0p3 lies ahead") for problem in result.problems)
        assert any("2_0p3, the neighbour in_n_w, ended in error" in problem for problem in result.problems)


def test_an_error_behind_the_pick_does_not_matter(cell_template):
    def outcome(vector):
        if vector["in_n_w"] > 2.15:
            return Outcome(ERROR, "ngspice stopped")
        return passes_from(2.0)(vector)

    result = run_stub(cell_template, StubRunner(GOOD_SWITCH, outcome, jobs=10))
    assert result.chosen.name == "2_0p3"
    assert not any(point.outcome.verdict == ERROR for point in result.points)
    assert result.problems == []


def test_an_entry_at_its_floor_rests_on_the_others(tmp_path, cell_template):
    path = edited(tmp_path, "from = 1.8, to = 2.2", "from = 2.0, to = 2.2")
    result = run_stub(cell_template, StubRunner(GOOD_SWITCH, passes_from(1.0)), path)
    assert result.chosen.name == "2_0p3"
    assert result.problems == []
    floors = sorted(point.stage for point in result.points if point.outcome.verdict == sweep.FLOOR)
    assert floors == ["floor in_n_w", "floor load_p_w"]


def test_the_command_writes_no_size_vector_for_an_unproven_pick(tmp_path, monkeypatch, capsys):
    from estuary import __main__ as command

    monkeypatch.setattr(sweep, "RESULTS_DIR", tmp_path / "results")
    monkeypatch.setattr(sweep, "SIZES_DIR", tmp_path / "sizes")
    (tmp_path / "sizes").mkdir()
    monkeypatch.setattr(sweep.layout, "plan", planner)
    monkeypatch.setattr(sweep, "Runner", lambda cell, jobs, say: StubRunner(2.0, passes_from(1.9)))
    status = command.main(["sweep", "LSUP_X1", "--grid", str(GRID_CASE), "--template",
                           str(CASES / "template" / "double_row.json")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "1p9_0p3" in error and "no size vector" in error
    assert not list((tmp_path / "sizes").iterdir())
    record = (tmp_path / "results" / "LSUP_X1.csv").read_text()
    assert "# no pick: 1p9_0p3" in record
    assert "\nunproven,2_0p3," in record

    monkeypatch.setattr(sweep, "Runner", lambda cell, jobs, say: StubRunner(GOOD_SWITCH, passes_from(2.0)))
    assert command.main(["sweep", "LSUP_X1", "--grid", str(GRID_CASE), "--template",
                         str(CASES / "template" / "double_row.json")]) == 0
    assert '"in_n_w": 2.0' in (tmp_path / "sizes" / "LSUP_X1.json").read_text()


def test_the_record_is_the_same_on_any_core_count(tmp_path, cell_template):
    records = []
    for jobs in (1, 8):
        result = run_stub(cell_template, StubRunner(GOOD_SWITCH, passes_from(2.0), jobs))
        path = tmp_path / f"j{jobs}.csv"
        sweep.write_results("LSUP_X1", result, "python -m estuary sweep LSUP_X1", path)
        records.append(path.read_text())
        print(f"-j {jobs}: {len(result.points)} points in the record")
    assert records[0] == records[1]
    assert "2p1_0p3" not in records[0]
    assert "\npicked,2_0p3," in records[0]


def test_a_neighbour_is_laid_out_once(cell_template):
    # 2_0p4 has more gate area than the pick, so it lies beyond it and leaves the record
    runner = StubRunner(GOOD_SWITCH, passes_from(2.0), jobs=8)
    result = run_stub(cell_template, runner)
    assert result.chosen.name == "2_0p3"
    assert runner.laid_out.count("1p9_0p3") == 1
    assert all(point.name != "2_0p4" for point in result.points)


def test_drc_runs_on_the_pick_alone(cell_template):
    for jobs in (1, 8):
        runner = StubRunner(GOOD_SWITCH, passes_from(2.0), jobs)
        result = run_stub(cell_template, runner)
        print(f"-j {jobs}: DRC on {runner.checked}")
        assert result.chosen.name == "2_0p3"
        assert runner.checked == ["2_0p3"]


def test_a_pick_that_fails_drc_is_an_error_and_the_next_is_unproven(cell_template):
    for jobs in (1, 8):
        runner = StubRunner(GOOD_SWITCH, passes_from(2.0), jobs, drc_fails=("2_0p3",))
        result = run_stub(cell_template, runner)
        print(f"-j {jobs}: DRC on {runner.checked}, problems {result.problems}")
        assert runner.checked == ["2_0p3", "2_0p4"]
        assert result.chosen.name == "2_0p4"
        failed = next(point for point in result.points if point.name == "2_0p3" and point.stage == "search")
        assert failed.outcome.verdict == ERROR and "drc" in failed.outcome.reason
        assert any(problem.startswith("2_0p3 lies ahead") for problem in result.problems)
