# A bench that stops ngspice, for the sweep's error verdict
include = "signoff/estuary.limits.toml"

[library]
cells = ["LSUP_X1"]
schematic = "cells/{cell}.spice"
layout = ""

[[bench]]
name = "lsup_x1"
deck = "tests/cases/sweep/broken_bench.sp"
