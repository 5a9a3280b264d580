"""Sizing loop"""

import csv
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from estuary import grid as grids
from estuary import layout, schematic
from estuary.errors import EstuaryError
from estuary.topology import sized_devices, topology_for
from estuary.units import ROOT, shown_path, text

CONFIG = "signoff/sweep.toml"
LIMITS = ROOT / "signoff" / "estuary.limits.toml"
SWEEP_DIR = ROOT / "build" / "sweep"
RESULTS_DIR = ROOT / "sizing" / "results"
SIZES_DIR = ROOT / "cells" / "sizes"

# Post-layout points of one cell, neighbours included
POST_LAYOUT_MAX = 40

PASS, FAIL, ERROR = "pass", "fail", "error"
FLOOR = "floor"

RUN = re.compile(r"^(?P<bench>[a-z0-9_]+) (?P<where>[^:]+): (?P<figures>[A-Za-z_]\w*=.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>met|missed|not measured)(?P<schematic> on the schematic)?: (?P<text>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")


class SweepError(EstuaryError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    stretch: bool
    samples: int
    corners: tuple
    most: float = None
    temps: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Outcome:
    verdict: str
    reason: str
    figures: dict = field(default_factory=dict)  # where -> {figure: value}
    mismatch: dict = field(default_factory=dict)  # row -> statistic text


@dataclass
class Point:
    name: str
    vector: dict
    sites: int = 0
    area: float = 0.0
    gate_area: float = 0.0
    stage: str = ""
    outcome: Outcome = None

    @property
    def tpd(self):
        values = [figures["tpd_ns"] for figures in self.outcome.figures.values() if "tpd_ns" in figures]
        return max(values) if values else float("inf")


# Specification rows of one cell

def names_cell(figure, cell):
    """A figure of the cell's own bench, of a bench named after it (lsup_x1_vs_kit), or of its area."""
    bench = figure.split(".", 1)[0]
    return bench in (cell, cell.lower()) or bench.startswith(f"{cell.lower()}_")


def rows_for(cell, limits=LIMITS):
    """Every row of the locked specification that names the cell."""
    bench = cell.lower()
    spec = tomllib.loads(Path(limits).read_text(encoding="utf-8"))
    rows = []
    for row in spec.get("spec", []):
        if names_cell(row["figure"], cell):
            rows.append(Row(row["name"], row["figure"], bool(row.get("stretch")), int(row.get("samples", 0)),
                            tuple(row.get("corners", ())), row.get("max"), tuple(row.get("at", {}).get("temp", ()))))
    if not any(row.bench == bench for row in rows):
        raise SweepError(f"{shown_path(limits)}: no row for bench {bench}")
    return rows


def benches_for(cell, rows):
    """The benches that hold a gating row, the cell's own bench first."""
    names = [row.bench for row in rows if row.bench != cell and not row.stretch]
    return sorted(set(names), key=lambda name: (name != cell.lower(), name))


def sf_corner(limits=LIMITS):
    spec = tomllib.loads(Path(limits).read_text(encoding="utf-8"))
    names = [corner["name"] for corner in spec.get("corner", []) if corner.get("process") == "sf"]
    if len(names) != 1:
        raise SweepError(f"{shown_path(limits)}: {len(names)} corners with process sf, one expected")
    return names[0]


# Reading signoff's output

def parse_sim(output):
    """Figures of each nominal run and the status of each row, from signoff sim's output."""
    runs, statuses, mismatch = {}, {}, {}
    for line in output.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            statuses[row["row"]] = (row["status"], row["text"], bool(row["schematic"]))
            continue
        run = RUN.match(line)
        if not run:
            continue
        where = run["where"]
        if where.endswith("mismatch"):
            mismatch[where] = run["figures"]
            continue
        figures = {}
        for item in run["figures"].split(", "):
            found = FIGURE.match(item.strip())
            if not found:
                raise SweepError(f"cannot read the figure '{item}' of run {where}")
            try:
                figures[found["name"]] = float(found["value"])
            except ValueError:
                raise SweepError(f"figure {found['name']} of run {where} is not a number: {found['value']}") from None
        runs[where] = figures
    return runs, statuses, mismatch


def judge(output, rows, wanted, switching=True):
    """Verdict of one signoff sim run over the rows named in wanted.

    A figure that missed its row, or a run that did not switch, is a measured fail. A run
    without figures, a row that was not reported, one met only on the schematic, or one not
    measured while every run switched is an error. switching says that every run must print
    a switched figure, as the cell's own bench does.
    """
    try:
        runs, statuses, mismatch = parse_sim(output)
    except SweepError as failure:
        return Outcome(ERROR, str(failure))
    if not runs:
        return Outcome(ERROR, "signoff sim printed no run")

    stuck = [where for where, figures in runs.items() if figures.get("switched") == 0]
    unread = [where for where, figures in runs.items() if "switched" not in figures]
    switch_failed = [where for where, figures in mismatch.items() if re.search(r"switched=0(\.\.|,|$)", figures)]
    if switching and unread:
        return Outcome(ERROR, f"no switched figure at {unread[0]}", runs)
    if stuck:
        return Outcome(FAIL, f"switched = 0 at {stuck[0]}", runs)

    missed, unmeasured = [], []
    for row in rows:
        if row.name not in wanted:
            continue
        if row.name not in statuses:
            return Outcome(ERROR, f"row {row.name} was not reported", runs)
        status, detail, schematic_only = statuses[row.name]
        if schematic_only:
            return Outcome(ERROR, f"row {row.name} was judged on the schematic, not on the extracted netlist", runs)
        if status == "missed":
            missed.append(f"{row.name} missed: {detail}")
        elif status == "not measured":
            unmeasured.append(f"{row.name} not measured: {detail}")
    if missed:
        return Outcome(FAIL, missed[0], runs, {name: statuses[name][1] for name in wanted if name in statuses})
    if unmeasured:
        if switch_failed:
            return Outcome(FAIL, f"a mismatch sample did not switch at {switch_failed[0]}", runs)
        return Outcome(ERROR, unmeasured[0], runs)
    return Outcome(PASS, "", runs, {name: statuses[name][1] for name in wanted if name in statuses})


# The picker

def order_key(point, entries):
    """Least area, then least total gate area, then the size vector in ascending order with the
    input NMOS first. entries lists the vector's entries in that order."""
    return (point.sites, round(point.gate_area, 6), tuple(point.vector[entry] for entry in entries))


def pick(points, entries):
    """The passing point with the least area, gate area, size vector and tpd_ns, in that order."""
    passing = [point for point in points if point.outcome is not None and point.outcome.verdict == PASS]
    if not passing:
        return None
    return min(passing, key=lambda point: (*order_key(point, entries), point.tpd))


def entry_order(topology):
    return (topology.input,) + tuple(entry for entry in topology.entries if entry != topology.input)


def gate_area(topology, vector):
    return sum(sized.w * sized.l for sized in sized_devices(topology, vector))


def point_name(grid, vector):
    return "_".join(text(vector[entry]).replace(".", "p") for entry in grid.searched)


# Running signoff and the layout tools

class Runner:
    def __init__(self, cell, jobs, config=CONFIG, say=print):
        self.cell = cell
        self.bench = cell.lower()
        self.jobs = max(1, jobs)
        self.config = config
        self.root = SWEEP_DIR / cell
        self.say = say
        self.topology = topology_for(cell)

    def folder(self, point):
        return self.root / point.name

    def variables(self, point):
        return ["-D", f"cell={self.cell}", "-D", f"point={point.name}"]

    def call(self, command, log):
        log.parent.mkdir(parents=True, exist_ok=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(f"$ {' '.join(command)}\n{done.stdout}\n{done.stderr}", encoding="utf-8")
        return done

    def write_schematic(self, point):
        folder = self.folder(point)
        schematic.write(self.cell, self.topology, point.vector, folder / "cells",
                        made_by=f"python -m estuary sweep {self.cell} (point {point.name})")

    def draw(self, points, template_path):
        """Draw the points' GDS in one KLayout session."""
        plan = [(self.cell, self.topology, point.vector, self.folder(point) / "gds" / f"{self.cell}.gds")
                for point in points]
        cells = layout.plan(plan, template_path)["cells"]
        return [cell.get("error") for cell in cells]

    def schematic_switches(self, point, corner, temps=(-40, 125)):
        """Switched at both temperatures of corner, on the schematic: True, False, or an error text."""
        self.write_schematic(point)
        folder = self.folder(point)

        # only the two temperatures, so the corner's own -40 C deck does not run twice
        command = ["signoff", "sim", self.config, self.bench, *self.variables(point), "--schematic",
                   "--corner", corner, "--at", "temp=" + ",".join(str(temp) for temp in temps),
                   "--samples", "0", "--out", str(folder / "schematic"), "-j", "1"]
        done = self.call(command, folder / "schematic.log")
        try:
            runs, _, _ = parse_sim(done.stdout)
        except SweepError as failure:
            return str(failure)
        wanted = [where for where in runs if re.search(r"temp=(-?\d+)", where)]
        seen = {re.search(r"temp=(-?\d+)", where)[1] for where in wanted}
        if seen != {str(temp) for temp in temps} or any("switched" not in runs[where] for where in wanted):
            return f"the schematic run at {corner} printed no switched figure at both temperatures (exit {done.returncode})"
        return all(runs[where]["switched"] == 1 for where in wanted)

    def post_layout(self, point, rows, lef_template):
        """LVS and every row of a drawn point. DRC waits until the point is the pick."""
        folder = self.folder(point)
        gds = folder / "gds" / f"{self.cell}.gds"
        self.write_schematic(point)
        lef = subprocess.run([sys.executable, "-m", "estuary.lef", self.cell, "--gds", str(gds), "--schematic",
                              str(folder / "cells" / f"{self.cell}.spice"), "--template", str(lef_template),
                              "--to", str(folder / "lef")], cwd=ROOT, capture_output=True, text=True)
        if lef.returncode:
            return Outcome(ERROR, f"LEF writer: {(lef.stderr or lef.stdout).strip().splitlines()[-1]}")

        # lvs, with signoff's own figure of the area
        report, failure = self.signoff_check(point, "lvs")
        if failure:
            return Outcome(ERROR, failure)
        area = report.get("figures", {}).get(f"{self.cell}.area_um2")
        for row in rows:
            if row.figure == f"{self.cell}.area_um2" and not row.stretch:
                if area is None:
                    return Outcome(ERROR, f"signoff gave no {row.figure}")
                if area > row.most:
                    return Outcome(FAIL, f"{row.name} missed: {text(area)} um2 (at most {text(row.most)})")

        # every row on the netlist that signoff sim extracts
        return self.simulate(point, rows)

    def drc(self, point):
        """DRC of a point that passed every row: None when clean, else the reason."""
        _, failure = self.signoff_check(point, "drc")
        return failure

    def signoff_check(self, point, check):
        """Run one signoff check on the drawn point: (report, None) when it passes, else (None, reason)."""
        folder = self.folder(point)
        command = ["signoff", "run", self.config, "--only", check, *self.variables(point),
                   "--out", str(folder / check), "-j", "1"]
        self.call(command, folder / f"{check}.log")
        try:
            report = json.loads((folder / check / "report.json").read_text(encoding="utf-8"))
            status = report["checks"][check]["status"]
        except (OSError, ValueError, KeyError, TypeError) as failure:
            return None, f"no {check} report ({failure})"
        if status != "pass":
            return None, f"signoff {check} failed on the drawn point"
        return report, None

    def simulate(self, point, rows):
        """The cell's own bench, then its mismatch rows, then its other benches in one call.

        Each signoff sim call extracts the point again, and the other benches cost more than the
        cell's own (LSUP_ISO0_X1's power bench runs 100 s transients), so they run only on a
        point that meets everything else.
        """
        folder = self.folder(point)
        outcome = Outcome(PASS, "")
        benches = benches_for(self.cell, rows)
        own = [bench for bench in benches if bench == self.bench]
        others = [bench for bench in benches if bench != self.bench]

        def nominal(group, tag):
            command = ["signoff", "sim", self.config, *group, *self.variables(point), "--samples", "0",
                       "--out", str(folder / tag), "-j", "1"]
            output = self.call(command, folder / f"{tag}.log").stdout
            for bench in group:
                wanted = {row.name for row in rows if row.bench == bench and not row.stretch and not row.samples}
                if not wanted:
                    continue
                checked = judge(lines_of(output, bench, rows), rows, wanted, switching=bench == self.bench)
                for where, figures in checked.figures.items():
                    named = figures if bench == self.bench else {f"{bench}.{name}": value for name, value in figures.items()}
                    outcome.figures.setdefault(where, {}).update(named)
                if checked.verdict != PASS:
                    return Outcome(checked.verdict, checked.reason, outcome.figures, outcome.mismatch)
            return None

        if own:
            stopped = nominal(own, "sim")
            if stopped:
                return stopped

        # mismatch rows at their own corners and temperatures, each with its own sample count
        for row in rows:
            if not row.samples or row.stretch:
                continue
            command = ["signoff", "sim", self.config, row.bench, *self.variables(point), "--samples", str(row.samples),
                       "--corner", ",".join(row.corners)]
            if row.temps:
                command += ["--at", "temp=" + ",".join(str(temp) for temp in row.temps)]
            command += ["--out", str(folder / f"mismatch_{row.name}"), "-j", "1"]
            checked = judge(self.call(command, folder / f"mismatch_{row.name}.log").stdout, rows, {row.name},
                            switching=row.bench == self.bench)
            if checked.verdict != PASS:
                return Outcome(checked.verdict, checked.reason, outcome.figures, outcome.mismatch)
            outcome.mismatch.update(checked.mismatch)

        if others:
            stopped = nominal(others, "sim_others")
            if stopped:
                return stopped
        return outcome


def lines_of(output, bench, rows):
    """The run lines of one bench and the row lines of its rows, from a call that ran several."""
    names = {row.name for row in rows if row.bench == bench}
    kept = []
    for line in output.splitlines():
        run, row = RUN.match(line.strip()), ROW.match(line.strip())
        if (run and run["bench"] == bench) or (row and row["row"] in names):
            kept.append(line)
    return "\n".join(kept) + "\n"


# The loop

def boundary(runner, grid, points, corner, log):
    """For each combination of the other searched entries, the least input NMOS that switches
    at corner on the schematic, by bisection. An error keeps every width of that combination."""
    by_others = {}
    for point in points:
        key = tuple(point.vector[entry] for entry in grid.others)
        by_others.setdefault(key, []).append(point)

    def bisect(column):
        column = sorted(column, key=lambda point: point.vector[grid.input])
        probes = []

        def switches(point):
            answer = runner.schematic_switches(point, corner)
            probes.append((point, answer))
            return answer

        first = switches(column[0])
        if first is True:
            return column[0].vector[grid.input], probes
        if first is not False:
            return None, probes
        last = switches(column[-1])
        if last is not True:
            return (None if last is not False else float("inf")), probes
        low, high = 0, len(column) - 1
        while high - low > 1:
            middle = (low + high) // 2
            answer = switches(column[middle])
            if answer is True:
                high = middle
            elif answer is False:
                low = middle
            else:
                return None, probes
        return column[high].vector[grid.input], probes

    found = {}
    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        for key, (least, probes) in zip(by_others, pool.map(bisect, by_others.values())):
            found[key] = least
            for point, answer in probes:
                log.append((point, "schematic", answer))
    return found


@dataclass
class Sweep:
    points: list  # post-layout points in the order evaluated, neighbours and floors last
    chosen: Point
    probes: list
    grid: object
    seconds: float
    problems: list  # why the pick is not shown to be least


def sweep(cell, jobs, cell_template, grid_path=None, say=print, limit=POST_LAYOUT_MAX, runner=None, planner=None):
    """Run the sizing loop on one cell."""
    started = time.monotonic()
    topology = topology_for(cell)
    grid_path = grid_path or grids.path_for(topology.name)
    grid = grids.read(grid_path, topology.name, cell_template)
    rows = rows_for(cell)
    corner = sf_corner()
    runner = runner or Runner(cell, jobs, say=say)
    planner = planner or layout.plan
    order = entry_order(topology)
    say(f"{cell}: {grid.size()} grid points from {shown_path(grid_path)}")

    # every area from one plan-only session
    points = [Point(point_name(grid, vector), vector) for vector in grid.vectors()]
    planned = planner([(point.name, topology, point.vector) for point in points], cell_template.path)["cells"]
    for point, planned_cell in zip(points, planned):
        if "error" in planned_cell:
            raise SweepError(f"{cell}: the generator refused point {point.name}: {planned_cell['error']}")
        point.sites = planned_cell["sites"]
        point.area = planned_cell["width"] * planned_cell["height"]
        point.gate_area = gate_area(topology, point.vector)
    say(f"{cell}: areas of {len(points)} points from one plan session, "
        f"{min(point.sites for point in points)} to {max(point.sites for point in points)} sites")

    # the switching boundary of the input NMOS on the schematic
    probes = []
    least = boundary(runner, grid, points, corner, probes)
    for key, value in least.items():
        shown = ", ".join(f"{entry} = {text(v)}" for entry, v in zip(grid.others, key)) or "the grid"
        say(f"{cell}: at {shown}, least switching {grid.input} at {corner}: "
            f"{'none' if value == float('inf') else 'unknown (error)' if value is None else text(value)}")

    def above_boundary(point):
        value = least[tuple(point.vector[entry] for entry in grid.others)]
        return value is None or point.vector[grid.input] >= value - 1e-9

    candidates = sorted((point for point in points if above_boundary(point)), key=lambda point: order_key(point, order))
    budget = limit - len(grid.searched)

    # post-layout points in the picker's order, each worker taking the next as it frees
    evaluated, chosen = search(runner, candidates[:budget], rows, cell_template, order, say)
    if chosen is None:
        say(f"{cell}: no point passed within {len(evaluated)} post-layout points")
        return Sweep(evaluated, None, probes, grid, time.monotonic() - started, ["no point passed every row"])

    # keep what evaluation one point at a time would record, the same on any core count
    beyond = [point for point in evaluated if order_key(point, order) > order_key(chosen, order)]
    evaluated = [point for point in evaluated if point not in beyond]

    # an error ahead of the pick leaves it unproven
    problems = [f"{point.name} lies ahead of the pick {chosen.name} and ended in error ({point.outcome.reason})"
                for point in evaluated
                if point.outcome.verdict == ERROR and order_key(point, order) < order_key(chosen, order)]

    # the neighbours: the next smaller step of each searched entry
    neighbours, floors = [], []
    for entry, values in grid.searched.items():
        index = values.index(chosen.vector[entry])
        if index == 0:
            reason = f"{entry} = {text(chosen.vector[entry])} is the least step of the grid"
            say(f"{cell}: {reason}, so the proof rests on the other entries")
            floors.append(Point(chosen.name, chosen.vector, chosen.sites, chosen.area, chosen.gate_area,
                                f"floor {entry}", Outcome(FLOOR, reason)))
            continue
        vector = {**chosen.vector, entry: values[index - 1]}
        match = next(point for point in points if point.vector == vector)
        neighbour = Point(match.name, vector, match.sites, match.area, match.gate_area, f"neighbour {entry}")
        known = next((point for point in evaluated + beyond if point.vector == vector), None)
        if known is not None:
            neighbour.outcome = known.outcome
        neighbours.append(neighbour)
    fresh = [point for point in neighbours if point.outcome is None]
    if fresh:
        evaluate(runner, fresh, rows, cell_template, say)

    # every neighbour must be a measured fail
    for neighbour in neighbours:
        if neighbour.outcome.verdict == PASS:
            problems.append(f"{neighbour.name}, the {neighbour.stage}, passes every row, so {chosen.name} is not the least")
        elif neighbour.outcome.verdict != FAIL:
            problems.append(f"{neighbour.name}, the {neighbour.stage}, ended in error ({neighbour.outcome.reason}), "
                            "so it is no measured fail")
    seconds = time.monotonic() - started
    for problem in problems:
        say(f"{cell}: {problem}")
    say(f"{cell}: {'picked' if not problems else 'no pick:'} {chosen.name} after "
        f"{len(evaluated) + len(fresh)} post-layout points in {seconds:.0f} s")
    return Sweep(evaluated + neighbours + floors, chosen, probes, grid, seconds, problems)


def search(runner, todo, rows, cell_template, order, say):
    """Evaluate points in the picker's order until the first of them that passes is known.

    All are drawn in one KLayout session, because a session costs seconds and a drawing a
    fraction of one. Workers take the next point as they free, so no worker waits for a batch.
    DRC, most of a point's cost, runs only on the first point in that order that passes every
    row. A point that fails it is an error, and the search goes on.
    """
    errors = runner.draw(todo, cell_template.path) if todo else []
    for point, error in zip(todo, errors):
        point.stage = "search"
        if error:
            point.outcome = Outcome(ERROR, f"generator: {error}")

    def first_pass():
        """The first point in order that passed, None while one ahead of it is open, or False."""
        for point in todo:
            if point.outcome is None:
                return None
            if point.outcome.verdict == PASS:
                return point
        return False

    def settle(point, outcome):
        point.outcome = outcome if outcome is not None else Outcome(ERROR, "the point gave no outcome")

    waiting = [point for point in todo if point.outcome is None]
    running, checked, chosen = {}, set(), None
    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        while True:
            found = first_pass()
            if found is False:
                break
            if found is not None and found.name in checked:
                chosen = found
                break

            # DRC of the first passing point, beside the points still running
            if found is not None and not any(job == ("drc", found.name) for job, _ in running.values()):
                running[pool.submit(runner.drc, found)] = (("drc", found.name), found)
            while waiting and len(running) < runner.jobs and found is None:
                point = waiting.pop(0)
                running[pool.submit(runner.post_layout, point, rows, cell_template.path)] = (("rows", point.name), point)

            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                (kind, _), point = running.pop(future)
                try:
                    answer = future.result()
                except Exception as failure:
                    answer = failure
                if kind == "drc":
                    checked.add(point.name)
                    if answer is not None:
                        reason = answer if isinstance(answer, str) else f"the DRC run raised {answer!r}"
                        point.outcome = Outcome(ERROR, reason, point.outcome.figures, point.outcome.mismatch)
                        report(runner, point, say)
                    continue
                settle(point, answer if not isinstance(answer, Exception)
                       else Outcome(ERROR, f"the point's run raised {answer!r}"))
                report(runner, point, say)

        # points still running finish, and are left out of the record if they lie beyond the pick
        for future in list(running):
            (kind, _), point = running.pop(future)
            answer = future.result()
            if kind == "rows":
                settle(point, answer)
                report(runner, point, say)
    evaluated = [point for point in todo if point.outcome is not None]
    return evaluated, chosen


def report(runner, point, say):
    say(f"{runner.cell}: {point.name} ({point.sites} sites, gate area {point.gate_area:.3f} um2): "
        f"{point.outcome.verdict}{', ' + point.outcome.reason if point.outcome.reason else ''}")


def evaluate(runner, batch, rows, cell_template, say):
    errors = runner.draw(batch, cell_template.path)
    ready = []
    for point, error in zip(batch, errors):
        if error:
            point.outcome = Outcome(ERROR, f"generator: {error}")
        else:
            ready.append(point)
    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        for point, outcome in zip(ready, pool.map(lambda one: runner.post_layout(one, rows, cell_template.path), ready)):
            point.outcome = outcome if outcome is not None else Outcome(ERROR, "the point gave no outcome")
    for point in batch:
        report(runner, point, say)


# Output

def write_results(cell, result, command, path):
    grid, points, probes, chosen = result.grid, result.points, result.probes, result.chosen
    wheres = []
    for point in points:
        for where in point.outcome.figures:
            if where not in wheres:
                wheres.append(where)
    figures = []
    for point in points:
        for values in point.outcome.figures.values():
            for name in values:
                if name not in figures:
                    figures.append(name)
    entries = list(grid.topology.entries)
    header = (["stage", "point"] + entries + ["sites", "area_um2", "gate_area_um2"]
              + [f"{name} {where}" for where in wheres for name in figures] + ["mismatch", "verdict", "reason"])
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", encoding="utf-8", newline="") as handle:
        distinct = len({point.name for point in points})
        handle.write(f"# made by: {command}; {distinct} post-layout points and {len(probes)} schematic probes\n")
        for problem in result.problems:
            handle.write(f"# no pick: {problem}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for point, answer in [(probe, answer) for probe, _, answer in probes]:
            verdict = PASS if answer is True else FAIL if answer is False else ERROR
            reason = {True: "switches at sf", False: "does not switch at sf"}.get(answer, answer)
            writer.writerow(["schematic", point.name] + [point.vector[entry] for entry in entries]
                            + [point.sites, f"{point.area:.3f}", f"{point.gate_area:.4f}"]
                            + [""] * (len(wheres) * len(figures)) + ["", verdict, reason])
        for point in points:
            cells = []
            for where in wheres:
                values = point.outcome.figures.get(where, {})
                cells += [text(values[name]) if name in values else "" for name in figures]
            mark = ("picked" if not result.problems else "unproven") if point is chosen else point.stage
            mismatch = "; ".join(f"{name}: {value}" for name, value in point.outcome.mismatch.items())
            writer.writerow([mark, point.name] + [point.vector[entry] for entry in entries]
                            + [point.sites, f"{point.area:.3f}", f"{point.gate_area:.4f}"] + cells
                            + [mismatch, point.outcome.verdict, point.outcome.reason])


def write_sizes(cell, topology, vector, command, path):
    record = {"made_by": command, "cell": cell, "topology": topology.name,
              "sizes": {entry: vector[entry] for entry in topology.entries}}
    path.write_text(json.dumps(record, indent=2) + "\n", encoding="utf-8")
