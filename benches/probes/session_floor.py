#!/usr/bin/env python3
"""Characterisation session against its floor"""

import argparse
import dataclasses
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402

from estuary import characterise  # noqa: E402
from estuary.errors import EstuaryError  # noqa: E402

TYPICAL_LIB = ROOT / "lib" / "estuary_typ_1p20V_3p30V_25C.lib"
WORK = ROOT / "build" / "probes" / "session_floor"


def grid(cell, path):
    """Input slews and loads (s, F) of the cell's tables in a Liberty file."""
    try:
        library = parse_liberty(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise EstuaryError(f"{path}: Liberty is missing (make lib writes it)") from None
    except Exception as failure:
        first = (str(failure).strip().splitlines() or ["no message"])[0][:200]
        raise EstuaryError(f"{path}: cannot be read as Liberty ({first})") from None
    time_scale = characterise.unit_scale(str(library["time_unit"]), "time")
    load_unit = library["capacitive_load_unit"]
    load_scale = characterise.unit_scale(f"{load_unit[0]}{load_unit[1]}", "capacitive_load")
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise EstuaryError(f"{path}: has {len(cells)} cells {cell}, one expected")
    tables = [table for pin in cells[0].get_groups("pin") for timing in pin.get_groups("timing")
              for table in timing.get_groups("cell_rise")]
    if not tables:
        raise EstuaryError(f"{path}: {cell} has no cell_rise table")
    slews = tuple(float(value) * time_scale for value in tables[0].get_array("index_1")[0])
    loads = tuple(float(value) * load_scale for value in tables[0].get_array("index_2")[0])
    return slews, loads


def largest_difference(first, second):
    """Greatest relative difference between two results' tables, leakage and capacitance."""
    pairs = [(np.array(first.tables[arc][table]), np.array(second.tables[arc][table]))
             for arc in first.tables for table in characterise.TABLES]
    pairs += [(np.array([first.leakage[when]]), np.array([second.leakage[when]])) for when in first.leakage]
    pairs += [(np.array([first.capacitance[pin][edge]]), np.array([second.capacitance[pin][edge]]))
              for pin in first.capacitance for edge in characterise.EDGES]
    return max(float(np.max(np.abs(b - a) / np.abs(a))) for a, b in pairs)


def startup_deck(plan):
    """A deck that loads the models and the cell and runs no analysis."""
    text = characterise.deck(dataclasses.replace(plan, points=plan.points[:1]))
    head, _, rest = text.partition(".control\n")
    _, _, tail = rest.partition("quit\n")
    return head + ".control\nquit\n" + tail


def read_and_drop(plan, folder):
    """The vectors of each point that ran in folder, whose raw files are then removed."""
    found = characterise.read_points(plan, folder)
    for point in plan.points:
        (folder / point.raw).unlink()
    return found


def timed(folder, text, label):
    """Wall and processor seconds of one ngspice run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = characterise.ngspice(folder, text, label)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return np.array([wall, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime])


def one_round(plan, folder, round_number):
    label = f"{plan.cell} at {plan.corner.name}, round {round_number}"

    # time one process per point, each beside a start-up of its own
    print(f"{label}: {len(plan.points)} ngspice runs, one per point", flush=True)
    single, own, starts = {}, np.zeros(2), []
    for point in plan.points:
        starts.append(timed(folder / "startup", startup_deck(plan), f"{label}, start-up"))
        alone = dataclasses.replace(plan, points=[point])
        where = folder / "points" / str(point.index)
        own += timed(where, characterise.deck(alone), f"{label}, {point.describe()}") - starts[-1]
        single.update(read_and_drop(alone, where))
    start_up = np.median(starts, axis=0)
    floor = own + start_up

    # time the session on the same points
    print(f"{label}: one ngspice session of {len(plan.points)} points", flush=True)
    session = timed(folder / "session", characterise.deck(plan), f"{label}, session")
    together = read_and_drop(plan, folder / "session")

    difference = largest_difference(characterise.measure(plan, single), characterise.measure(plan, together))
    print(f"{label}: start-up {start_up[0]:.2f} s, points {own[0]:.2f} s, floor {floor[0]:.2f} s, "
          f"session {session[0]:.2f} s, session/floor {session[0] / floor[0]:.2f} "
          f"(processor time {session[1]:.2f} s over {floor[1]:.2f} s, {session[1] / floor[1]:.2f}), "
          f"tables differ by at most {difference:.1e}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="time a characterisation session against one ngspice run per point")
    parser.add_argument("cells", nargs="*", default=["LSUP_X1", "LSDN_X1"])
    parser.add_argument("--rounds", type=int, default=2)
    parser.add_argument("--lib", type=Path, default=TYPICAL_LIB, help="Liberty whose grid is timed (default: the typical one)")
    arguments = parser.parse_args()

    corner = next(corner for corner in characterise.read_corners() if corner.process == "tt")
    kit = characterise.read_kit(characterise.kit_path(corner), corner)
    for cell in arguments.cells:
        netlist = characterise.NETLIST_DIR / f"{cell}.spice"
        slews, loads = grid(cell, arguments.lib)
        plan = characterise.plan(cell, corner, kit, netlist, characterise.subcircuit_ports(netlist, cell), slews, loads)
        for round_number in range(1, arguments.rounds + 1):
            one_round(plan, WORK / cell, round_number)


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main()
    except EstuaryError as failure:
        print(f"session_floor: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"session_floor: done in {time.monotonic() - started:.0f} s")
