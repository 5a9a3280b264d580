# estuary-sizer

estuary-sizer is a library of level shifters and isolation cells for the IHP SG13G2 PDK. The cells move signals between the 1.2 V core (VDD) and a 3.3 V domain (VDDH). Every cell is double height (7.56 um, two sg13g2_stdcell rows) and sits in the rows of sg13g2_stdcell beside the kit's own cells. Each cell is drawn by a KLayout Ruby generator from a size vector, and every view is written from the same sources: GDS, SPICE schematic and LEF today, Liberty and Verilog in a later release.

## Cells

| Cell | Function | Input (domain) | Output (domain) | Sites | Size (um) | Area (um2) |
|---|---|---|---|---|---|---|
| LSUP_X1 | Y = A | A (VDD) | Y (VDDH) | 21 | 10.08 x 7.56 | 76.2 |
| LSDN_X1 | Y = A | A (VDDH) | Y (VDD) | 21 | 10.08 x 7.56 | 76.2 |

For scale, sg13g2_buf_1 is 7.26 um2, so each cell takes the room of about ten and a half kit buffers. The sizes come from `python -m estuary report LSUP_X1 LSDN_X1` on the GDS that `make` draws.

LSUP_X1 is the cross-coupled shifter of the mixed-supply I/O buffer report (section II.A, Fig. 3). A thin-oxide inverter on VDD makes the complement of A, two hv NMOS pull the latch nodes down against two cross-coupled hv PMOS on VDDH, and an hv inverter on VDDH drives Y. LSDN_X1 is the report's two-inverter converter (section II.A, Fig. 2): an hv inverter on VDDH followed by an inverter on VDD whose devices are hv because their gates swing to 3.3 V. Every device whose gate, source or drain can reach 3.3 V is sg13_hv_nmos or sg13_hv_pmos with L of 0.45 um.

The other cells of the library (LSUP_ISO0_X1, ISO_AND_X1, LSDN_CC_X1, LSUP_X2, LSUP_X4, LSDN_X2, LSDN_ISO0_X1, LSUP_ISO1_X1 and ISO_OR_X1) are named in the sign-off configuration from the start and stand in `signoff/pending` until they are built. Two of them carry a rule already:

- LSDN_ISO0_X1 must not drive any stage on VDDH from A. With ISO high and A left at half of VDDH, a plain hv inverter on VDDH draws about 43 uA (a schematic simulation at tt, 25 C), far above the 60 nW of iso_leak_nw. Its input stage is therefore a NAND2 of A and the inverted ISO, powered from VDD with hv devices on A, followed by an inverter on VDD, so ISO cuts the only path that A controls.
- LSUP_ISO1_X1 and ISO_OR_X1 clamp Y high. Their benches print clamp_pct as the distance of Y from its required clamp level (see the figure definitions below), so a cell that clamps correctly to its supply reads near 0%.

## Placing the cells

| Pin | Layer | Use |
|---|---|---|
| A | Metal1 | input |
| Y | Metal1, with a Metal2 piece inside the cell | output |
| VDD | Metal1 rail at y = 3.78 um | 1.2 V supply |
| VDDH | Metal2 track across the cell, 0.40 um wide, centred at y = 6.30 um | 3.3 V supply |
| VSS | Metal1 rails at y = 0 and y = 7.56 um | ground |

The site is `CoreSiteDouble` (0.48 by 7.56 um, `lef/estuary_site.lef`). Create the rows with `initialize_floorplan ... -site CoreSite -additional_sites CoreSiteDouble`. A cell may be mirrored about its vertical axis but never flipped upside down (`SYMMETRY Y`), which keeps the VDDH track at the same height in every placed cell. Feed VDDH from a horizontal Metal3 stripe over the track, joined by Via2. The two VSS rails of a cell meet only through the block's followpins. Each cell keeps 1.80 um between its 3.3 V NWell and any 1.2 V NWell, including a neighbour's, so any cell can stand beside any kit cell.

## Power sequence

Bring VDD up and assert ISO before VDDH rises, and remove VDDH before VDD falls. With VDD absent, A and its complement are both low, so an LSUP latch keeps whatever state the VDDH ramp gives it, and asserting ISO cannot help because ISO is a 1.2 V signal. A latch left part-way can also hold the output inverter in conduction. In a schematic simulation at tt, 25 C, with 2 to 5 fF of imbalance on one latch node, Y ended at 60 to 94% of VDDH after a 10 us ramp with VDD at 0 V, and VDDH drew 41 to 85 uA. Holding ISO high until both supplies are up is not a safe alternative.

## Specification figures

Each cell has a testbench, `benches/CELL.sp`, which prints these figures. The limits are in `signoff/estuary.limits.toml`, and every row holds on the netlist that `signoff extract` writes.

| Figure | Definition |
|---|---|
| cin_ff | capacitance of the data input A, charge over swing, measured first in the same run |
| switched | 1 when Y crossed 10% and 90% of its swing in both directions, else 0, printed before any delay |
| tpd_ns | the larger of the rising and falling delays from A at 50% to Y at 50% of their swings, with A driven by a linear ramp of 0.10 ns from 20% to 80% |
| energy_fj | energy drawn from all supplies over one rise and one fall of Y at the load, the load's CV2 included |
| leak_nw | static power from all supplies in the worse of the two settled input states |
| clamp_pct | isolation cells only: with ISO high, the distance of Y from its required clamp level as a percentage of Y's supply, the worst over the clamp states. The level is 0 V for ISO0 and AND cells and Y's supply for ISO1 and OR cells |
| iso_leak_nw | isolation cells only: static power from all supplies in the clamp states |
| powerup_pct | LSUP_ISO0_X1 only: Y after VDDH ramps from 0 V in 10 us with VDD at 0 V, as a percentage of VDDH |

The load on an X1 cell is 5 x cin_ff, measured in the same run and applied with `alterparam`. Corners are typ (tt, 1.20/3.30 V, 25 C), slow (ss, 1.08/3.00 V, 125 C), fast (ff, 1.32/3.60 V, -40 C) and sf (1.08/3.60 V, -40 C), and the every-corner rows also run each corner at -40 C and 125 C.

Figures after extraction, from `make test` (`signoff run signoff/estuary.toml`, report in `build/signoff/estuary/report.json`). The every-corner figure is the worst over the four corners at both temperatures.

| Cell | tpd_ns typ | tpd_ns worst | energy_fj typ | energy_fj worst | leak_nw typ | leak_nw worst |
|---|---|---|---|---|---|---|
| LSUP_X1 | 0.682 | 1.449 (sf, 125 C) | 701 | 1161 (sf, -40 C) | 0.043 | 19.1 (fast, 125 C) |
| LSDN_X1 | 0.534 | 0.957 (slow, -40 C) | 87.0 | 109 (fast, 125 C) | 0.0003 | 0.64 (fast, 125 C) |

## Set-up

You need the machine's `signoff` command, KLayout 0.30 (the Ruby generators and its Python module), ngspice 45, Magic and Netgen (which `signoff` runs), and Python 3.11 with pytest. Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | The main job. Draws every cell that has a size vector, writes its schematic and LEF into the committed views (`cells/`, `lef/`), extracts it with `signoff extract`, and prints its area and the figures of its bench at every corner. |
| `make test` | What CI runs. Rebuilds every view into `build/`, runs `signoff run signoff/estuary.toml` and fails when it fails, and runs the project's own tests with pytest. `make pending` prints `signoff/pending`, which `.ci/run` does last. |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which holds every cell, specification row and check that is not built or not met yet. No release is cut while that list holds a row.

The architecture names klayout-pex for extraction, and it needs Python 3.12. Magic's extraction, which `signoff extract` runs, stands in for it, and every figure above comes from that netlist.

`.ci/run` installs make and the Python packages it uses, runs `make test` with an empty home folder, and prints each stage's time.

## Sources

| Folder | Contents |
|---|---|
| `template/` | `double_row.json`, every number of the double-height template |
| `layout/` | KLayout Ruby generators: `estuary.rb` (rails, wells, ties, devices), `lsup.rb`, `lsdn.rb` |
| `cells/` | `topologies.py`, size vectors in `sizes/`, and the generated schematics |
| `estuary/` | Python package: template and size-vector readers, schematic writer, LEF writer, layout driver |
| `benches/` | ngspice testbenches, one per cell |
| `lef/` | generated LEF of each cell and of the site |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | `design_review.rst`, the review findings and how each is covered |
| `tests/` | pytest files, `cases/` (inputs written for the tests), `faults/`, `fixtures/` |
