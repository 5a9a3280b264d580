# estuary-sizer

estuary-sizer is a library of level shifters and isolation cells for the IHP SG13G2 PDK. The cells move signals between the 1.2 V core (VDD) and a 3.3 V domain (VDDH). Every cell is double height (7.56 um, two sg13g2_stdcell rows) and sits in the rows of sg13g2_stdcell beside the kit's own cells. Each cell is drawn by a KLayout Ruby generator from a size vector, and every view is written from the same sources: GDS, SPICE schematic and LEF today, Liberty and Verilog in a later release.

## Cells

| Cell | Function | Input (domain) | Output (domain) | Sites | Size (um) | Area (um2) |
|---|---|---|---|---|---|---|
| LSUP_X1 | Y = A | A (VDD) | Y (VDDH) | 21 | 10.08 x 7.56 | 76.2 |
| LSDN_X1 | Y = A | A (VDDH) | Y (VDD) | 21 | 10.08 x 7.56 | 76.2 |
| LSUP_ISO0_X1 | Y = A & !ISO | A, ISO (VDD) | Y (VDDH) | 24 | 11.52 x 7.56 | 87.1 |
| ISO_AND_X1 | Y = A & !ISO | A, ISO (VDD) | Y (VDD) | 5 | 2.40 x 7.56 | 18.1 |

For scale, sg13g2_buf_1 is 7.26 um2 (1.92 by 3.78 um in the kit's LEF), so each cell takes the room of about ten and a half kit buffers. The sizes come from `python -m estuary report LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1` on the GDS that `make` draws.

LSUP_X1 is the cross-coupled shifter of the mixed-supply I/O buffer report (section II.A, Fig. 3). A thin-oxide inverter on VDD makes the complement of A, two hv NMOS pull the latch nodes down against two cross-coupled hv PMOS on VDDH, and an hv inverter on VDDH drives Y. LSDN_X1 is the report's two-inverter converter (section II.A, Fig. 2): an hv inverter on VDDH followed by an inverter on VDD whose devices are hv because their gates swing to 3.3 V. Every device whose gate, source or drain can reach 3.3 V is sg13_hv_nmos or sg13_hv_pmos with L of 0.45 um or more.

The two isolation cells share one thin-oxide isolation gate on VDD. A NAND2 of A and the inverted ISO makes AN, and an inverter of AN gives A & !ISO. A drives only the NAND's gates, and its NMOS is in series with one that ISO turns off, so a floating A draws only leakage while ISO is high. ISO_AND_X1 is that gate alone, with its inverter driving Y. LSUP_ISO0_X1 puts it in place of the LSUP input inverter, with A & !ISO on the first input NMOS and AN on the second, so ISO high pulls the latch node X up and holds Y at 0 V. The NAND2 stands in the lower kit row and the ISO inverter and the output inverter in the upper one, where they share one diffusion and so one width (`inv_n_w`, `inv_p_w`).

The other cells of the library (LSDN_CC_X1, LSUP_X2, LSUP_X4, LSDN_X2, LSDN_ISO0_X1, LSUP_ISO1_X1 and ISO_OR_X1) are named in the sign-off configuration from the start and stand in `signoff/pending` until they are built. Two of them carry a rule already:

- LSDN_ISO0_X1 must not drive any stage on VDDH from A. With ISO high and A left at half of VDDH, a plain hv inverter on VDDH draws 43 uA, far above the 60 nW of iso_leak_nw. Its input stage is therefore a NAND2 of A and the inverted ISO, powered from VDD with hv devices on A, followed by an inverter on VDD, so ISO cuts the only path that A controls. That NAND2 and its output inverter draw at most 0.10 nW with A at 0, 1.65 and 3.3 V (0.14 nW with the ISO inverter) and hold Y at 0 V. These figures come from `benches/probes/lsdn_iso0_input_stage.sp` (schematic, tt, 25 C).
- LSUP_ISO1_X1 and ISO_OR_X1 clamp Y high. Their benches print clamp_pct as the distance of Y from its required clamp level (see the figure definitions below), so a cell that clamps correctly to its supply reads near 0%. A NOR2 and inverter on VDD hold Y at 1.200 V with ISO high (`benches/probes/iso_or_clamp.sp`).

## Placing the cells

| Pin | Layer | Use |
|---|---|---|
| A | Metal1 | input |
| ISO | Metal1 | isolation enable, asserted high, a VDD signal (isolation cells) |
| Y | Metal1, with a Metal2 piece inside the cell | output |
| VDD | Metal1 rail at y = 3.78 um | 1.2 V supply |
| VDDH | Metal2 piece, 0.40 um tall and centred at y = 6.30 um, with two Via2 and a 1.0 by 0.4 um Metal3 landing over it | 3.3 V supply (not on ISO_AND_X1) |
| VSS | Metal1 rails at y = 0 and y = 7.56 um | ground |

The site is `CoreSiteDouble` (0.48 by 7.56 um, `lef/estuary_site.lef`). Create the rows with `initialize_floorplan ... -site CoreSite -additional_sites CoreSiteDouble`. A cell may be mirrored about its vertical axis but never flipped upside down (`SYMMETRY Y`), which keeps VDDH at the same height in every placed cell. The two VSS rails of a cell meet only through the block's followpins. Each cell keeps 1.80 um between its 3.3 V NWell and any 1.2 V NWell, including a neighbour's, so any cell can stand beside any kit cell.

The signal pins are placed for the block's routing grid: Metal2 tracks every 0.48 um in x, and Metal1 and Metal3 tracks every 0.42 um in y, both counted from the cell origin. Every signal pin shape holds a 0.19 um via cut centred on a crossing of that grid. A Metal1 shape does not count a crossing on a rail or on the track next to one (y = 0.42, 3.36, 4.20 and 7.14 um), because a wire or Via1 there breaks the Metal1 spacing to the rail. The LEF writer refuses a cell whose pin misses the grid.

The VDDH Metal2 piece is only as long as the cell's own VDDH wiring and its two Via2 need, so vertical Metal2 routes can cross the rest of the cell. Feed VDDH from a horizontal Metal3 stripe along the row at y = 6.30 um, which joins each cell's Metal3 landing by overlap. The landing is needed because OpenROAD's pdngen makes no via onto a CORE cell's pin.

## Power sequence

Bring VDD up and assert ISO before VDDH rises, and remove VDDH before VDD falls. With VDD absent, A and its complement are both low, so an LSUP latch keeps whatever state the VDDH ramp gives it, and asserting ISO cannot help because ISO is a 1.2 V signal. A latch left part-way can also hold the output inverter in conduction. In `benches/probes/lsup_powerup.sp` (LSUP_X1 schematic, tt, 25 C, VDD at 0 V, VDDH ramped to 3.3 V in 10 us), Y stays at 0% of VDDH as drawn and with 1 fF added on either latch node, but with 2 to 5 fF added on X it ends at 60 to 94% of VDDH while VDDH draws 41 to 85 uA. Holding ISO high until both supplies are up is not a safe alternative.

LSUP_ISO0_X1 prints powerup_pct, its Y after the same ramp with VDD, A and ISO at 0 V. Its stretch row (at most 10%) is met at every corner's own temperature, the worst being 2.5e-6% at slow and 125 C. At 125 C on the fast and sf corners, which the row does not run, Y ends at 32.6% and 21.9% of VDDH, because both input NMOS are off and only leakage holds X (`signoff sim signoff/estuary.toml lsup_iso0_x1`, extracted, the runs at -40 C and 125 C of every corner).

## Specification figures

Each cell has a testbench, `benches/CELL.sp`, which prints these figures. The limits are in `signoff/estuary.limits.toml`, and every row holds on the netlist that `signoff extract` writes, with wire resistance (`parasitics = "rc"`).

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

The load on an X1 cell is 5 x cin_ff, measured in the same run and applied with `alterparam`. Corners are typ (tt, 1.20/3.30 V, 25 C), slow (ss, 1.08/3.00 V, 125 C), fast (ff, 1.32/3.60 V, -40 C) and sf (1.08/3.60 V, -40 C), and the every-corner rows also run each corner at -40 C and 125 C. The mismatch rows of LSUP_X1 and LSUP_ISO0_X1 take mean plus three sigma of tpd_ns over 30 samples at sf, at both temperatures.

The figures below come from `make test` on the commit that added the isolation cells (`signoff run signoff/estuary.toml`, report in `build/signoff/estuary/report.json`). The every-corner figure is the worst over the four corners at both temperatures.

| Cell | cin_ff typ | tpd_ns typ | tpd_ns worst | tpd_ns mismatch | energy_fj typ | energy_fj worst | leak_nw typ | leak_nw worst |
|---|---|---|---|---|---|---|---|---|
| LSUP_X1 | 7.29 | 0.685 | 1.451 (sf, 125 C) | 1.738 (sf, 125 C) | 703 | 1164 (sf, -40 C) | 0.043 | 19.1 (fast, 125 C) |
| LSDN_X1 | 2.16 | 0.541 | 0.974 (slow, -40 C) | no row | 87.4 | 110 (fast, 125 C) | 0.0003 | 0.64 (fast, 125 C) |
| LSUP_ISO0_X1 | 2.13 | 0.646 | 1.452 (sf, 125 C) | 1.738 (sf, 125 C) | 462 | 903 (sf, -40 C) | 0.12 | 34.1 (fast, 125 C) |
| ISO_AND_X1 | 2.11 | 0.140 | 0.208 (slow, -40 C) | no row | 24.4 | 31.6 (fast, 125 C) | 0.12 | 31.5 (fast, 125 C) |

With ISO high, LSUP_ISO0_X1 holds Y within 1.4e-5% of 0 V and draws at most 39.9 nW, and ISO_AND_X1 holds Y within 0.0015% and draws at most 37.2 nW, both at fast and 125 C (limits 10% and 60 nW). ISO_AND_X1 has the least margin of the four cells on its typical delay, 0.140 ns against 0.15 ns.

Both stretch rows of LSUP_X1 are missed. lsup_x1_tpd_stretch asks for 0.45 ns at typ and measures 0.685 ns. lsup_x1_area_stretch asks for 50 um2 and measures 84.48 um2, the bounding box of the drawn cell with its rails and the 1.2 V NWell overhang. The binding area row, 86 um2 on the same bounding box, is met.

## Generators and size vectors

A size vector (`cells/sizes/CELL.json`) gives each entry of the cell's topology (`cells/topologies.py`): device widths in um, the load length of LSUP, and the finger counts of the folded devices (`out_nf` for the LSUP output inverter, `second_p_nf` for the LSDN band PMOS). A width with fingers is the total over all fingers. The generators draw the widths, lengths and finger counts of the sized topology, and the size reader refuses what they cannot draw. It takes the greatest finger width of each slot from the generators themselves, through one plan-only KLayout session (`layout/plan.rb`):

| Slot | Devices | Greatest finger width (um) |
|---|---|---|
| inv_n | LSUP MNI; the isolation gate's NMOS | 0.65 |
| inv_p | LSUP MPI; the isolation gate's PMOS | 1.24 |
| n_row | LSUP MN1, MN2, MNO; LSDN MNA, MNY | 2.20 |
| p_row | LSUP MPO; LSDN MPA | 1.91 |
| p_load | LSUP MP1, MP2 | 1.06 |
| band_p | LSDN MPY | 1.76 |

Every finger is at least 0.30 um wide. `make variants` draws the size vectors of `tests/cases/sizes/variants.json` in one KLayout session (for each topology the least and greatest of every slot, odd widths on the 5 nm grid, and two and three fingers where a topology has a finger entry) and runs `signoff run signoff/variants.toml --only drc,lvs` on them. CI runs it on every change.

## Oxide stress check

LVS cannot catch a thin-oxide device drawn where a thick one belongs when the schematic says thin as well, so `decks/oxide.drc` checks the layout on its own. The deck extracts devices and nets as the kit's LVS deck derives them (gates from GatPoly over Activ, n or p by pSD, thick by ThickGateOx) and connects every metal and via up to TopMetal2. It then gives each net the highest voltage it can reach. VSS is held at 0 V and VDD at 1.2 V. VDDH and every pin declared as 3.3 V start at 3.3 V, and the level spreads through transistor channels, from source to drain in either direction, to every net that is not a supply. A thin-oxide device (sg13_lv_nmos or sg13_lv_pmos) is marked by its gate shape in these categories:

| Category | The device is marked when |
|---|---|
| gate | its gate net can reach 3.3 V |
| source_drain | its source, drain or well net can reach 3.3 V |

`make oxide` draws every cell and runs `python -m estuary oxide` on it, which prints one line per cell and writes the markers to `build/oxide/CELL.lyrdb` (open it in KLayout's marker browser). The 3.3 V pins of a cell are the pins that its topology places in the VDDH domain (`supplies` in `cells/topologies.py`), and a cell without a VDDH port gets no VDDH start. CI runs this stage after the layout stage. The pins' domains are declared with the topology rather than in the template, because the Liberty's related power pins come from the same table.

Two planted faults in `tests/faults/` prove the deck, and `signoff run` applies each to a copy of the project and runs `make oxide` there. Each changes LSUP_X1's topology and generator together, so the patched cell still passes DRC and LVS.

| Fault | Change | `make oxide` on LSUP_X1 |
|---|---|---|
| thin_output_stage | MNO and MPO become sg13_lv devices outside the thick oxide | 2 gate and 2 source_drain markers |
| thin_input_pair | MN1 and MN2 become sg13_lv_nmos outside the thick oxide | 2 source_drain markers |

You can run the deck on another layout with KLayout's `-rd` variables:

```
klayout -zz -rd input=block.gds -rd report=block.lyrdb -rd high=OUT1,OUT2 -r decks/oxide.drc
```

| Variable | Meaning |
|---|---|
| input | GDS file to check |
| cell | cell to check, by default the layout's only top cell |
| high | nets at 3.3 V besides VDDH, separated by commas (may be empty) |
| vddh | `no` for a layout without a VDDH supply (default `yes`) |
| report | marker database to write |

The deck prints one summary line and exits with an ERROR when it finds a marker. It also fails when it cannot decide: a missing or unreadable GDS, no such cell, several top cells and none named, no extracted device, no net labelled VSS, a `high` name or VDDH that labels no net, a supply given in `high`, one net labelled with two supplies, or a VDDH label with `vddh=no`. Supplies are recognised by their labels on nets of the checked cell. A VDD label inside a placed cell whose net does not reach the top cell is taken as a signal, so a supply must be connected up to the cell you check.

## Set-up

You need the machine's `signoff` command, KLayout 0.30 (the Ruby generators and its Python module), ngspice 45, Magic and Netgen (which `signoff` runs), Python 3.11 with pytest, and the IHP SG13G2 PDK under `PDK_ROOT`. Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | The main job. Draws every cell that has a size vector, writes its schematic and LEF into the committed views (`cells/`, `lef/`), extracts it with `signoff extract`, and prints its area and the figures of its bench at every corner. |
| `make test` | What CI runs. Rebuilds every view into `build/`, checks the oxide of every drawn cell, draws and judges the generator variants, runs `signoff run signoff/estuary.toml` and fails when it fails, and runs the project's own tests with pytest. |

`make probes` re-runs the schematic probes behind the figures quoted in this guide and in `doc/design_review.rst`, and `make pending` prints `signoff/pending`, which `.ci/run` does last.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which holds every cell, specification row and check that is not built or not met yet. No release is cut while that list holds a row.

Parasitic extraction may use Magic or klayout-pex. The library uses Magic, which `signoff extract` runs, and every figure above comes from that netlist. klayout-pex needs Python 3.12 and is not used.

`.ci/run` installs make and the Python packages it uses, runs `make test` with an empty home folder, and prints each stage's time.

## Sources

| Folder | Contents |
|---|---|
| `template/` | `double_row.json`, every number of the double-height template |
| `layout/` | KLayout Ruby generators: `estuary.rb` (rules, rails, wells, ties, devices, pins), `shifter.rb` (the cross-coupled stage), `isolation.rb` (the isolation gate), one file per topology (`lsup.rb`, `lsdn.rb`, `lsup_iso0.rb`, `iso_and.rb`), and `plan.rb` for plan-only sessions |
| `cells/` | `topologies.py`, size vectors in `sizes/`, and the generated schematics |
| `estuary/` | Python package: template, size-vector and variant readers, schematic writer, LEF writer, layout driver, area report, oxide check driver |
| `benches/` | ngspice testbenches, one per cell, and `probes/`, the schematic probes behind the figures in the documents |
| `lef/` | generated LEF of each cell and of the site |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | `design_review.rst`, the review findings and how each is covered |
| `tests/` | pytest files, `cases/` (inputs written for the tests), `faults/` (planted faults, as patches) |
| `decks/` | `oxide.drc`, the KLayout deck of the oxide stress check |
| `tools/` | `stage`, which times a CI stage |
