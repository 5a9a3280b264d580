"""Layout driver"""

import functools
import hashlib
import json
import subprocess
import tempfile
from pathlib import Path

from estuary.errors import EstuaryError
from estuary.topology import sized_devices
from estuary.units import ROOT, shown_path

GDS_DIR = ROOT / "build" / "gds"
PLAN = ROOT / "layout" / "plan.rb"
SLOT_CACHE = ROOT / "build" / "slots"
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
def slot_limits(template_path, cache_dir=SLOT_CACHE):
    """Greatest finger width of every slot, as the generators draw them.

    A KLayout session costs seconds, and every command that reads a size vector needs these, so
    they are kept in build/ under a key of the template's and every generator's bytes.
    """
    digest = hashlib.sha256(Path(template_path).read_bytes())
    for source in sorted((ROOT / "layout").glob("*.rb")):
        digest.update(source.name.encode() + b"\0" + source.read_bytes())
    cached = Path(cache_dir) / f"{digest.hexdigest()[:24]}.json"
    try:
        slots = json.loads(cached.read_text(encoding="utf-8"))
        if isinstance(slots, dict) and slots and all(isinstance(value, (int, float)) for value in slots.values()):
            return slots
    except (OSError, ValueError):
        pass

    # a missing or unreadable entry is planned again and written whole, so a reader never sees half a file
    slots = plan([], template_path)["slots"]
    cached.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=cached.parent, suffix=".tmp", delete=False, encoding="utf-8") as handle:
        json.dump(slots, handle)
    Path(handle.name).replace(cached)
    return slots
