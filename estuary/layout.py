"""Layout driver"""

import subprocess

from estuary.errors import EstuaryError
from estuary.topology import topology_name
from estuary.units import ROOT, shown_path

GDS_DIR = ROOT / "build" / "gds"


class LayoutError(EstuaryError):
    pass


def generator(cell):
    return ROOT / "layout" / f"{topology_name(cell).lower()}.rb"


def draw(cell, sizes_path, out_dir=GDS_DIR):
    """Run the cell's Ruby generator in KLayout and return the GDS path."""
    out = out_dir / f"{cell}.gds"
    out.unlink(missing_ok=True)
    command = ["klayout", "-zz", "-rd", f"cell={cell}", "-rd", f"sizes={sizes_path}", "-rd", f"out={out}",
               "-r", str(generator(cell))]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise LayoutError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{shown_path(generator(cell))}: KLayout ran past 300 s on {cell}") from None
    lines = (done.stdout + done.stderr).strip().splitlines()
    trouble = [line for line in lines if "ERROR" in line or "Error" in line]
    if done.returncode or trouble or not out.exists():
        reason = trouble[0] if trouble else (lines[-1] if lines else f"exit {done.returncode}")
        raise LayoutError(f"{shown_path(generator(cell))}: {cell} was not drawn: {reason.strip()}")
    return out
