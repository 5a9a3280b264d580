#!/usr/bin/env python3
"""LSUP_X1 beside sg13g2_LevelUp"""

import sys

from kit_deck import run

if __name__ == "__main__":
    sys.exit(run("lsup_x1_vs_kit", "LSUP_X1", "sg13g2_LevelUp", label="lsup"))
