#!/usr/bin/env python3
"""A built cell beside a kit cell"""

import sys

from kit_deck import KIT_CELLS, run

if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(f"usage: python3 benches/kit_vs.py KIT_CELL CELL (kit cells: {', '.join(KIT_CELLS)})", file=sys.stderr)
        sys.exit(2)
    kit, cell = sys.argv[1:]
    sys.exit(run(f"{kit} beside {cell}", cell, kit))
