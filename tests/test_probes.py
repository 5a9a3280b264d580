"""Probe deck tests"""

from conftest import ROOT


def devices(text, subcircuit):
    """Device lines of one subcircuit, with their words."""
    inside = False
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("XM"):
            found.append(words)
    return found


def test_powerup_copy_matches_schematic():
    # The power-up probe holds its own copy of LSUP_X1 with latch capacitors added
    schematic = devices((ROOT / "cells" / "LSUP_X1.spice").read_text(), "LSUP_X1")
    copy = devices((ROOT / "benches" / "probes" / "lsup_powerup.sp").read_text(), "LSUP_X1_LOADED")
    print(f"{len(schematic)} devices in the schematic, {len(copy)} in the probe's copy")
    assert schematic and copy == schematic
