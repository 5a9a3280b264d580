"""Schematic writer"""

from pathlib import Path

from estuary.sizes import sized_devices
from estuary.units import ROOT, text

DEFAULT_DIR = ROOT / "cells"


def command(cell):
    return f"python -m estuary schematic {cell}"


def netlist(cell, topology, sizes, made_by=None):
    lines = [f"* made by: {made_by or command(cell)}", f".subckt {cell} {' '.join(topology.ports)}"]
    for sized in sized_devices(topology, sizes):
        device = sized.device
        lines.append(
            f"X{device.name} {' '.join(device.nets)} {device.model} "
            f"w={text(sized.w)}u l={text(sized.l)}u ng={sized.fingers}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cell, topology, sizes, directory=DEFAULT_DIR, made_by=None):
    path = Path(directory) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(cell, topology, sizes, made_by), encoding="utf-8")
    return path
