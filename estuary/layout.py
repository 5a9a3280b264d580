"""Layout driver"""

import functools
import json
import subprocess
import tempfile
from pathlib import Path

from estuary.errors import EstuaryError
from estuary.topology import sized_devices
from estuary.units import ROOT, shown_path

GDS_DIR = ROOT / "build" / "gds"
PLAN = ROOT / "layout" / "plan.rb"
TIMEOUT = 600


class LayoutError(EstuaryError):
    pass


def generator(topology):
    return ROOT / "layout" / f"{topology.name.lower()}.rb"


def device_table(topology, sizes):
    """Width, length, fingers and slot of every device, as the generators take them."""
    return {
        sized.device.name: {"w": sized.w, "l": sized.l, "nf": sized.fingers, "slot": sized.device.slot}
        for sized in sized_devices(topology, sizes)
    }


def klayout(script, variables, what):
    command = ["klayout", "-zz"]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    command += ["-r", str(script)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise LayoutError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{shown_path(script)}: KLayout ran past {TIMEOUT} s on {what}") from None

    # KLayout can exit 0 after a Ruby error, so read its output too
    lines = (done.stdout + done.stderr).strip().splitlines()
    trouble = [line for line in lines if "ERROR" in line or "Error" in line]
    if done.returncode or trouble:
        reason = trouble[0] if trouble else (lines[-1] if lines else f"exit {done.returncode}")
        raise LayoutError(f"{shown_path(script)}: {what} failed: {reason.strip()}")
    return lines


def draw(cell, topology, sizes, template_path, out_dir=GDS_DIR):
    """Run the topology's Ruby generator in KLayout and return the GDS path."""
    out = Path(out_dir) / f"{cell}.gds"
    out.unlink(missing_ok=True)
    variables = {
        "cell": cell,
        "devices": json.dumps(device_table(topology, sizes)),
        "template": Path(template_path).resolve(),
        "out": out.resolve(),
    }
    klayout(generator(topology), variables, f"drawing {cell}")
    if not out.exists():
        raise LayoutError(f"{shown_path(generator(topology))}: {cell} was not drawn")
    return out


def plan(points, template_path):
    """Plan points in one KLayout session and return the slots' limits and each point's size.

    A point is (name, topology, sizes) or (name, topology, sizes, gds path to write).
    """
    entries = []
    for point in points:
        name, topology, sizes = point[:3]
        entry = {"name": name, "topology": topology.name, "devices": device_table(topology, sizes)}
        if len(point) > 3:
            entry["out"] = str(Path(point[3]).resolve())
        entries.append(entry)

    with tempfile.TemporaryDirectory(prefix="estuary-plan-") as folder:
        request = Path(folder) / "plan.json"
        answer = Path(folder) / "report.json"
        request.write_text(json.dumps(entries), encoding="utf-8")
        variables = {"plan": request, "out": answer, "template": Path(template_path).resolve()}
        klayout(PLAN, variables, f"planning {len(entries)} cells")
        try:
            report = json.loads(answer.read_text(encoding="utf-8"))
        except (OSError, json.JSONDecodeError) as failure:
            raise LayoutError(f"{shown_path(PLAN)}: no plan was written ({failure})") from None

    cells = report.get("cells")
    if not isinstance(report.get("slots"), dict) or not isinstance(cells, list) or len(cells) != len(entries):
        raise LayoutError(f"{shown_path(PLAN)}: the plan holds {len(cells or [])} cells for {len(entries)} points")
    return report


@functools.lru_cache(maxsize=None)
def slot_limits(template_path):
    """Greatest finger width of every slot, as the generators draw them."""
    return plan([], template_path)["slots"]
