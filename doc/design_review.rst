Design review
=============

Each row below takes one finding of *Design review of the first plan* and
follows it from the case that would fail to the fix in the architecture and the
check that shows the fix holds. You can use it to see which fixes CI already
proves and which still wait on a test, a cell or the block. Until its check
runs, such a fix keeps its item in the locked pending list.

Findings
--------

A status of "in CI" means the check runs in ``make test`` on every change. The
signoff checks in CI today are drc, lvs, pex, lef, original and abutment on
LSUP_X1, LSDN_X1, LSUP_ISO0_X1 and ISO_AND_X1, the spec rows of the four cells
at every corner and at -40 C and 125 C with wire resistance in the extraction,
the mismatch rows of LSUP_X1 and LSUP_ISO0_X1, drc and lvs on every generator
variant, the two oxide faults and the smaller-neighbour fault, the liberty,
arcs and logic checks of the four cells at all four corners, and routed on the
block afe_ctrl. ``make oxide`` runs the oxide deck on every drawn cell, and
``make block`` on the routed block.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 29 20 10

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
     - Status
   * - 1
     - Area moves in whole sites and input NMOS steps tie on area. A delay
       tie-break picks the widest, and its smaller neighbour passes too.
     - serious
     - Ties go to the smaller total gate area, then to the size vector in
       ascending order, input NMOS first, and only then to delay (the
       architecture, section The sizing loop).
     - Picker tests on unequal candidates in both orders and on an equal-area
       pair (``tests/test_sweep.py``). The fault smaller_input_nmos, which
       ``signoff run`` plants.
     - in CI
   * - 2
     - The oxide deck carries 3.3 V from Y through the output NMOS to VSS and
       flags every clean cell. The planted faults would then prove nothing.
     - serious
     - Each net takes the highest level it can reach. VSS and VDD are fixed,
       and no level passes through a supply net (the architecture, section
       Oxide deck).
     - Deck tests on a clean LSUP_X1 and the kit's sg13g2_inv_1 (no marker),
       on a level that reaches VSS through a channel (no marker) and on both
       planted faults (a marker each), ``tests/test_oxide.py`` and the faults
       thin_output_stage and thin_input_pair of ``signoff run``.
     - in CI
   * - 3
     - ORFS draws the grid before placement, and no VDDH pin gets its Via2.
       Port buffering can put thin oxide on a 3.3 V port.
     - serious
     - The 3.3 V cells are placed FIXED under the Metal3 stripe in a
       post-floorplan hook. DONT_BUFFER_PORTS is 1 and 3.3 V nets are
       dont_touch (the architecture, section The block).
     - signoff ``routed``, with LVS joining every VDDH pin. The oxide deck on
       the routed GDS (``make block``: 0 markers, 9 nets at 3.3 V).
     - in CI
   * - 4
     - With ISO high and A at mid-supply, an ungated input stage draws
       microamps, far above iso_leak_nw.
     - serious
     - A drives only gates in series with a device that ISO turns off.
       LSDN_ISO0_X1 clamps for the 3.3 V side powering down (the architecture,
       section Circuits).
     - clamp and iso_leak rows of every isolation cell at every corner and
       both temperatures. LSUP_ISO0_X1 and ISO_AND_X1 meet them; LSDN_ISO0_X1
       is not built.
     - in CI for the central cells
   * - 5
     - A simulator error on the smaller neighbour counted as its failure, and
       a cell that never switched printed no figure.
     - serious
     - Three verdicts (pass, measured fail, error). Every bench prints
       ``switched`` first, and only a measured fail counts against the
       neighbour.
     - Sweep tests on a deck that errors and on one that does not switch
       (``tests/test_sweep.py``). The neighbour rows of
       ``sizing/results/CELL.csv``: LSUP_X1, LSUP_ISO0_X1 and ISO_AND_X1
       show the smaller input NMOS as a measured fail. LSDN_X1's input
       NMOS is the least finger and has no smaller step.
     - in CI; LSDN_X1 listed in pending
   * - 6
     - CI took 58 of its 60 minutes on 8 cores and 89 minutes or more on 2.
     - serious
     - CI is budgeted on 2 cores. The sweep stays out of CI, and
       characterisation packs many table points into each transient (the
       architecture, section Sign-off and CI).
     - The stage times that the CI run prints. A two-core run
       (``taskset -c 0,1``) with each change that adds CI work.
     - stage times in CI, two-core runs to come
   * - 7
     - Delay ceilings taken from a 10 fF probe could never be met at the
       5 x cin_ff load.
     - serious
     - Ceilings reset from probes at the 5 x cin_ff load, with room for
       parasitics.
     - The spec rows of every cell.
     - LSUP_X1 and LSDN_X1 in CI, other cells to come
   * - 8
     - X2 and X4 at five times their own cin_ff see the X1 load, and the
       least-area pick is the X1 sizing.
     - serious
     - An Xn cell is loaded with n times 5 x cin_ff.
     - The spec rows of LSUP_X2, LSUP_X4 and LSDN_X2.
     - to come
   * - 9
     - LSDN's second-stage hv PMOS is slower cold. A cell that meets its
       ceilings at the four corners misses them at -40 C.
     - moderate
     - Every-corner rows run at -40 C and 125 C. The Liberty keeps the slow
       corner at 125 C, and the datasheet gives the cold figure.
     - Every-corner spec rows at both temperatures. The datasheets.
     - rows in CI for LSUP_X1 and LSDN_X1, datasheets to come
   * - 10
     - A full grid of seven entries has 16,384 points and spends hours on
       KLayout start-up alone.
     - moderate
     - At most three searched entries, a schematic bisection for the
       boundary, one KLayout session for all areas, and a cap of 40
       post-layout points per cell.
     - Sweep run times in the first line of each ``sizing/results/CELL.csv``
       and in the user guide: 38 to 179 s per cell on 8 cores, 8 to 32
       post-layout points.
     - done
   * - 11
     - Without VDD, an LSUP latch settles wherever the VDDH ramp leaves it.
     - moderate
     - None in the central cells. The datasheets state the power sequence, and
       a stretch row measures LSUP_ISO0_X1 after the ramp.
     - The stretch row lsup_iso0_x1_powerup (run by ``signoff run``). The
       datasheets.
     - row in CI, datasheets to come
   * - 12
     - Parallel sweep points shared one signoff output folder and could read
       each other's report.
     - moderate
     - Every signoff call in the sweep gets its own ``--out`` and ``--to``
       per point.
     - A sweep test that runs two points at once and finds no file of one in
       the other's folder (``tests/test_sweep.py``).
     - in CI
   * - 13
     - The 45 um2 stretch row lies below the narrowest cell the well rules
       allow.
     - moderate
     - The stretch row is 50 um2.
     - The stretch row lsup_x1_area_stretch.
     - in CI, printed only
   * - 14
     - A listed miss of a project test needs a new pending row, which a locked
       list would refuse.
     - moderate
     - None needed. The locked pending list already holds ``tests:*`` and
       ``scope:*`` rows, which the project copy may narrow.
     - ``signoff lock``.
     - in CI

A leakage probe after the review found that the every-corner leakage ceilings
first written could not be met at the fast corner at 125 C, where the kit's own
cells already leak more. Those ceilings were raised and scaled with drive. The
leak rows of LSUP_X1 and LSDN_X1 run in CI.

Second review of the architecture
---------------------------------

Four more cases were raised against the architecture. Each was checked with a
schematic simulation with the kit models and no parasitics. The decks are in
``benches/probes/``, and ``make probes`` runs them all.

.. list-table::
   :header-rows: 1
   :widths: 4 26 50 20

   * - No.
     - Failing case
     - Schematic simulation
     - Disposition
   * - 1
     - LSDN_ISO0_X1 with VDDH up, ISO high and A at 1.65 V. The first-stage
       hv inverter on VDDH conducts, far above the 60 nW of iso_leak_nw.
     - ``lsdn_iso0_input_stage.sp`` at tt, 25 C. An hv inverter (N 0.5 um,
       P 1.0 um, L 0.45 um) on 3.3 V with its input at 1.65 V draws 43 uA
       (143 uW). A NAND2 of A and ISO-bar on VDD with hv devices on A,
       followed by an inverter on VDD, holds Y at 0 V and draws at most
       0.10 nW with A at 0, 1.65 and 3.3 V, or 0.14 nW with the ISO inverter
       counted. With ISO low, Y follows A (0 V and 1.2 V).
     - not built yet: listed in pending
   * - 2
     - LSUP_X1 can pass every row and still lose to the kit's
       sg13g2_LevelUp.
     - ``kit_levelup_typ.sp``, ``kit_levelup_sf_m40c.sp`` and
       ``kit_levelup_sf_125c.sp``, both cells from their schematics. The kit's
       shifter has an input capacitance of 20.2 fF against 8.0 fF for
       LSUP_X1. At LSUP_X1's own load of 39.9 fF the kit's cell takes
       0.741 ns and 1,045 fJ at tt, 25 C, against 0.668 ns and 719 fJ. At the
       kit's own load of 101 fF, LSUP_X1 is slower at tt (0.916 ns against
       0.880 ns) but faster at sf at -40 C (1.34 against 1.67 ns) and 125 C
       (1.71 against 2.09 ns), and it uses less energy at every corner and
       load. The kit's cell is not a row cell.
     - in CI: the rows lsup_x1_vs_kit_tpd and lsup_x1_vs_kit_energy, from
       ``benches/lsup_x1_vs_kit.py`` on the extracted netlist, and in the
       sizing loop since the second review
   * - 3
     - With VDD at 0 V, A at 0 V and VDDH ramped to 3.3 V in 10 us, the LSUP
       latch takes whatever state the ramp gives it.
     - ``lsup_powerup.sp`` at tt, 25 C. As drawn, Y ends at 0% of VDDH, and
       1 fF added on either latch node leaves it there. With 2 to 5 fF added
       on X, Y ends at 60 to 94% with X at 1.1 to 1.5 V, and VDDH draws 41 to
       85 uA through the output inverter.
     - fixed in the user guide
   * - 4
     - A correct clamp-high cell (ISO_OR_X1) fails clamp_pct, because the
       figure is the magnitude of Y with ISO high.
     - ``iso_or_clamp.sp`` at tt, 25 C. A NOR2 of A and ISO and an inverter,
       all thin oxide on 1.2 V, give Y = 1.200 V with ISO high and A at 0,
       0.6 and 1.2 V. That is 100% as the figure was first defined and under
       0.001% when measured from the clamp level (0 V for ISO0 and AND cells,
       the supply for ISO1 and OR cells).
     - not built yet: listed in pending

First review, after the first cells landed
------------------------------------------

The landed LSUP_X1 and LSDN_X1 were tried as a new user would, re-simulated
with independent decks, placed and routed in a small block with kit
flip-flops, and read file by file. Its findings continue the numbering of the
first table.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 29 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 15
     - LSDN_X1 with first_n_w 0.455, first_p_w 1.215, second_n_w 0.805 and
       second_p_w 0.305 failed Cnt.b, because each contact was rounded on its
       own from an off-grid start.
     - serious
     - A contact column is laid out in whole database units from one rounded
       start.
     - LSDN_V07 and the other variants in ``make variants``
       (``signoff run signoff/variants.toml --only drc,lvs``).
     - in CI
   * - 16
     - Gate lengths were typed in the Ruby, and two-finger widths passed the
       size reader but were never drawn.
     - serious
     - The generators take width, length and finger count of every device
       from the sized topology. Finger counts are size entries (``out_nf``,
       ``second_p_nf``), and the reader refuses a fixed count other than one.
     - Variants with two and three fingers and odd load lengths in drc and
       lvs. Tests of the drawn gate lengths and fingers and of the reader's
       finger checks.
     - in CI
   * - 17
     - The template reader re-checked kit rules through its own evaluator, a
       copy of signoff's drc.
     - moderate
     - The reader keeps structure, grid and ordering checks. Rule distances
       are constants of the generator named after their rules, and each
       slot's greatest width comes from the generator's plan session.
     - Template reader tests, one of which finds no rule number in the
       reader. Tests that the generator draws each slot at its limit and
       refuses one step more.
     - in CI
   * - 18
     - The full-width Metal2 VDDH track stopped every vertical Metal2 route
       over the cells, and three pin shapes lay between Metal2 tracks.
     - serious
     - A short VDDH piece, and every signal pin shape holds a via landing on
       a crossing of the routing grid. The LEF writer refuses a miss.
     - LEF writer tests just past the landing in x and in y and on the
       tracks next to a rail. The LEF of both cells and of every variant.
       The block's router violation count, 0 after detailed routing.
     - in CI
   * - 19
     - pdngen makes no via to a CORE cell's Metal2 pin, so a Metal3 stripe
       over the piece left every VDDH pin open.
     - serious
     - The cell draws two Via2 and a 1.0 by 0.4 um Metal3 landing in its
       VDDH pin, which the block's stripe joins by overlap.
     - A LEF writer test that the VDDH pin holds Metal2, Via2 and Metal3.
       ``check_power_grid -net VDDH`` and signoff ``routed`` in the block
       (``make block`` writes it to ``build/block/check_grid.log``).
     - in CI
   * - 20
     - Double-site rows alternate R0 and MX, and the placer uses only the R0
       half for a SYMMETRY Y cell.
     - moderate
     - The block remakes the double-site rows as R0.
     - The block's placement, which detailed placement legalises on the R0 rows,
       and signoff ``routed``.
     - in CI
   * - 21
     - With a worst-of-30 mismatch test, the verdict at the pick depended on
       the draw.
     - serious
     - Mismatch rows as mean plus three sigma of 30 samples. LSDN_CC_X1's
       row is at the slow corner.
     - The locked ``*_tpd_mismatch`` rows. LSUP_X1 measures 1.738 ns at sf,
       125 C against 1.80 (``make test`` on commit 329a150). The neighbour
       rows of the sizing results, where LSUP_X1 at 1.9 um reads 1.940 ns and
       LSUP_ISO0_X1 at 1.6 um reads 2.120 ns.
     - LSUP_X1 and LSUP_ISO0_X1 in CI and in the sizing loop, LSDN_CC_X1 to
       come
   * - 22
     - Extraction without wire resistance read LSUP_X1 faster than with it,
       and the extracted devices leave the gate overlap to the extractor, so
       the extracted input capacitance sits below the schematic's (7.29 fF in
       ``make test`` on commit 329a150 against 7.99 fF in
       ``kit_levelup_typ.sp``).
     - minor
     - ``parasitics = "rc"`` in the sign-off configuration. The datasheets
       give the schematic figure beside the extracted one.
     - The figure table of the user guide. The datasheets.
     - extraction in CI, datasheets to come
   * - 23
     - Figures in the user guide and this table named no run and had no
       committed deck, and the stretch misses were not written down.
     - moderate
     - Every figure names its run, and its deck is committed under
       ``benches/probes/``. The user guide states both stretch misses with
       their values.
     - ``make probes``, run by hand and not in CI. A test keeps the
       power-up probe's copy of LSUP_X1 equal to its schematic.
     - done

Second review, after the sizing loop and the block
--------------------------------------------------

The second review re-simulated every published figure with its own decks, ran
``signoff run --seed``, and read the sizing loop, the oxide deck and the
power-sequence figures. Its findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 29 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 24
     - With a runner in which the schematic bisection prunes 1.9 um but the
       1.9 um point passes after layout, the loop still wrote LSUP_X1's size
       vector with 2.0 um. With every 2.0 um point ending in error, it picked
       2.1 um and exited 0.
     - serious
     - The loop reads each neighbour's verdict. A passing neighbour, a
       neighbour in error, or an error ahead of the pick in the picker's
       order leaves the pick unproven, and the loop then writes its table
       with the reasons, no size vector, and exits non-zero naming the
       point. An entry at the least step of its grid is recorded as a
       ``floor`` row.
     - ``test_sweep.py``: a passing neighbour below the schematic boundary,
       an error ahead of the pick at one and three workers, an error behind
       the pick, an entry at its floor, a proven pick, and the command's
       exit status and files.
     - in CI
   * - 25
     - ``judge()`` counted a row met only on the schematic as met.
     - moderate
     - Such a row is an error.
     - ``test_judge[schematic]``
     - in CI
   * - 26
     - The loop judged only the figures of the cell's own bench, so
       lsup_x1_vs_kit_tpd and lsup_x1_vs_kit_energy were never judged, and
       the mismatch sample count was a constant.
     - serious
     - Every row that names the cell is judged, command benches included,
       each bench in its own ``signoff sim`` call, and each mismatch row
       with its own ``samples``. ``signoff/sweep.toml`` names the
       lsup_x1_vs_kit and lsup_iso0_x1_power benches.
     - ``test_every_row_that_names_the_cell_is_judged``,
       ``test_the_sample_count_is_the_rows_own``,
       ``test_figures_of_two_benches_at_one_corner_are_both_kept``,
       ``test_a_command_bench_needs_no_switched_figure``. One post-layout
       point of LSUP_X1 at its committed vector through the loop's runner
       passes every row in 178 s, the vs_kit ratios 0.72 to 0.95.
     - in CI
   * - 27
     - The kit's sg13g2_LevelDown with its first inverter thin and PolyRes
       over its rppd body gave no marker, although those gates reach the pad
       through 587 ohm.
     - serious
     - The deck extracts rppd, rsil and rhigh as the kit's LVS deck derives
       them and lets a level cross their bodies. Poly under PolyRes or RES
       that is not extracted as a resistor fails the run.
     - ``test_level_crosses_resistor_bodies``,
       ``test_level_stops_at_a_supply_behind_a_resistor``, and the cases
       resistor_chain, thin_level_down, resistor_to_supply and
       unknown_resistor of ``test_oxide.py``
     - in CI
   * - 28
     - LSUP_ISO0_X1 with MN2's gate half under ThickGateOx gave 13 devices
       and no marker.
     - serious
     - The deck counts the gates of GatPoly over Activ and fails the run,
       with the count and the first location, when any of them was not
       extracted as a device.
     - ``test_unextracted_gate_is_counted_and_placed``,
       ``test_driver_fails_on_an_unextracted_gate``, and the cases
       half_thick_gate, thick_oxide_on_gate_corner and
       thick_oxide_beside_gate
     - in CI
   * - 29
     - The kit's sg13g2_LevelUp (iovdd, vdd, vss) was undecided, because the
       supply names were fixed.
     - moderate
     - The deck variables ``ground``, ``core`` and ``high_supply`` and the
       options ``--ground``, ``--core`` and ``--high-supply`` of
       ``oxide-layout`` name the supplies. The clean kit LevelUp and
       LevelDown are cases that must stay clean.
     - ``test_kit_cell_decides_with_its_supply_names`` and the cases
       kit_level_up, kit_level_down, kit_default_names, empty_ground,
       garbled_core and same_supply_twice
     - in CI
   * - 30
     - powerup_pct was read 1 us after the VDDH ramp. Run on, typ and fast
       flip to Y at VDDH at 125 C, and sf settles at 2.2% of VDDH with
       82 uW drawn from VDDH.
     - moderate
     - ``benches/lsup_iso0_x1_power.sp`` runs to 100 s and prints
       powerup_pct with the VDDH power only when Y, X and XB moved less than
       1% of VDDH between 10 s and 100 s. The user guide's power sequence
       section gives the settled figures.
     - ``test_benches.py`` power tests on stubs (settling just under and
       just over 1% on each node, a stub that cannot solve late, a
       resistor against a hand value), and the row lsup_iso0_x1_powerup in
       ``signoff run``
     - in CI
   * - 31
     - Nothing measured Y or the VDDH power with ISO held and VDD removed,
       which is what an isolation level shifter is bought for, and an LSUP
       cell left with Y high when VDD falls draws 141 to 476 uW from VDDH at
       -40 C.
     - serious
     - The second run of the power bench prints vdd_off_pct and
       vdd_off_leak_nw for the locked rows. The user guide states each
       cell's required sequence and the hazard, from
       ``benches/probes/lsup_vdd_off_CORNER.sp``.
     - The rows lsup_iso0_x1_vdd_off and lsup_iso0_x1_vdd_off_leak in
       ``signoff run`` (worst 1.5e-5% and 2.14 nW at fast, 125 C, in
       ``signoff sim signoff/estuary.toml lsup_iso0_x1_power``), and the
       power tests of ``test_benches.py``
     - in CI
   * - 32
     - The user guide and the characteriser quoted agreement within 0.5% of
       a single-copy run with no committed deck, and this table still listed
       the lsup_x1_vs_kit rows as pending.
     - minor
     - The sentence is taken out until a committed probe measures it, and
       row 2 above names the rows.
     - this table and the user guide
     - done
   * - 33
     - On two shared cores, the tests stage took 231 s against its 3 minute
       budget.
     - moderate
     - The oxide cases run in two KLayout sessions instead of one each, and
       pytest runs the test files on as many workers as CI has cores
       (pytest-xdist, ``--dist loadfile``).
     - the tests stage time of ``.ci/run`` on two cores, in the closing note
       of the change
     - in CI
   * - 34
     - In a new Python environment ``make sweep`` stopped at once, because
       only ``.ci/run`` installed the Python packages.
     - moderate
     - The packages are pinned in ``requirements.txt``, which ``make sweep``
       and ``make test`` install first into ``build/venv``. The cell list
       that the Makefile reads needs only the standard library.
     - ``make packages`` in a fresh clone with an empty home, from pyenv's
       Python 3.12.1, which holds none of the packages (56 s), then a cell
       drawn and two test files run there; ``.ci/run`` on a fresh clone
     - in CI
   * - 35
     - A post-layout point spent 27 of its 42 s in DRC, and 25 of LSDN_X1's
       26 points then failed in simulation. The sweep's own extraction was
       read only for its existence, the schematic probe ran the -40 C deck
       twice, and points were evaluated in batches that waited for their
       slowest member.
     - moderate
     - LVS, then the cell's own bench, the mismatch rows and the other
       benches, and DRC only on the first passing point in the picker's
       order. No own extraction. The schematic probe runs at -40 C and
       125 C alone. Every point is drawn in one session and workers take
       the next point as they free. The mismatch call still runs the
       nominal decks of its corner, because ``signoff sim`` runs every row of
       a bench.
     - ``test_drc_runs_on_the_pick_alone``,
       ``test_a_pick_that_fails_drc_is_an_error_and_the_next_is_unproven``,
       and ``python -m estuary sweep LSDN_X1 -j 8`` in the user guide
     - in the sizing loop
   * - 36
     - The sweep record depended on ``-j``: ISO_AND_X1 recorded 2 points at
       ``-j 2`` against 8, LSDN_X1 26 against 32.
     - moderate
     - The record holds what evaluation in the picker's order gives up to the
       pick, then the neighbours and floors, and no time.
     - ``test_the_record_is_the_same_on_any_core_count``
     - in CI
   * - 37
     - One characterisation session per cell and corner held a copy of the
       cell per table point, and every copy took the finest step of any,
       2.5 times the floor.
     - moderate
     - One ngspice process per cell and corner runs each table point as its
       own transient, with ``alter`` between points.
     - ``benches/probes/session_floor.py`` (ratios in the user guide) and the
       characterisation tests
     - in CI
   * - 38
     - Reading the kit's Liberty took 3.6 s a corner, one after another.
     - minor
     - Each kit library is read once, only up to its first cell.
     - the characterisation tests
     - in CI
   * - 39
     - A slew of 6.338e-11 s alone was refused, because the stop time was
       written with ``%.9g`` and compared unrounded.
     - moderate
     - The check compares with the written value.
     - the 6.338e-11 s case of ``test_characterise.py``
     - in CI
   * - 40
     - No max_transition, and max_capacitance 300 fF for every cell, where
       LSDN_X1's rise transition is 10.8 ns at typ.
     - serious
     - The kit's max_transition in every library, each output's
       max_capacitance at the load where its slowest corner's transition
       reaches it, and the tables span up to that load.
     - ``test_liberty.py``: at max_capacitance the slow-corner transition is
       within max_transition, one table step further a short simulation puts
       it over
     - in CI
   * - 41
     - A block with free placement put an LSUP_X1 under a TopMetal1 VDD
       strap. pdngen's via stack on the followpin put a 1.84 by 0.29 um
       Metal2 pad on the cell's Metal2 across the middle rail and merged VDD
       with the latch node X. The router, ``check_placement``,
       ``check_power_grid`` and the oxide deck were clean, and signoff's
       routed LVS failed.
     - serious
     - A rail keep-out band of 0.55 um on each side of every rail, set by
       the Metal5 pad under TopVia1 plus M5.e, stated once in the template.
       No Metal2 to Metal5 and no Via1 to Via4 inside it. Nets cross the
       middle rail in GatPoly. The generators refuse a barred shape in the
       band, and the LEF writer refuses a cell that has one, per layer.
     - ``test_lef.py`` cases just inside the band and on its edge, for a
       metal and a via layer, at the middle and an edge rail. The LEF of
       every cell and of every variant in ``make variants``.
     - in CI
   * - 42
     - The floorplans were set by the generators' arrangement, not by the
       rules (LSUP_X1's pick kept 21 sites).
     - moderate
     - The four cells are redrawn and packed: LSUP_X1 21 to 16 sites,
       LSDN_X1 21 to 16, LSUP_ISO0_X1 24 to 19, ISO_AND_X1 5. LSDN_X1 at 15
       sites failed signoff's abutment check (NW.d against a kit cell's N+,
       TGO.e between two mirrored LSDN_X1). The user guide gives what sets
       each width.
     - signoff drc, lvs, abutment, lef, original and pex in ``make test``,
       and the variants
     - in CI
   * - 43
     - The sizing loop could not pick below the old arrangement's area.
     - moderate
     - The sweep was run again on all four cells with the repaired loop, and
       every view was made again.
     - ``sizing/results/CELL.csv`` and the spec rows in ``make test``
     - in CI
   * - 44
     - The project's own block missed the strap short, because its one
       strap fell on a flip-flop.
     - serious
     - ``block/afe_ctrl`` places one instance of each cell FIXED under a
       TopMetal1 VDD strap and one under a VSS strap, each across the middle
       rail, and leaves a third instance of each cell to the placer. With the
       cells drawn before the band, the same block gave 2889 oxide markers
       from the merged nets.
     - ``make block`` and signoff ``routed`` in ``make test``
     - in CI
   * - 45
     - Output pins carried no ANTENNADIFFAREA, as the kit's outputs do.
     - minor
     - The LEF writer writes it from the drain diffusion on the pin's net.
     - a ``test_lef.py`` test against a hand sum of one cell's drain areas
     - in CI
   * - 46
     - The user guide did not say what a block needs: DONT_BUFFER_PORTS,
       dont_touch on the 3.3 V nets, the oxide deck on the routed GDS, and
       a locked placement for a mirrored cell.
     - moderate
     - The user guide's placing section says each and why.
     - the user guide
     - done
   * - 47
     - No datasheet and no table printed a cell beside the nearest kit
       buffer, and LSUP_X1's area was compared with the kit's sg13g2_LevelUp
       nowhere.
     - moderate
     - ``doc/datasheets/CELL.md`` and ``doc/comparison.md`` are written by
       ``make datasheets`` from signoff's runs, the Liberty and the LEF, with
       the kit figures from ``benches/kit_vs.py``. The kit buffer's simulated
       delay is held within 10% of the kit's Liberty at the same point.
     - ``test_datasheet.py`` and ``test_comparison.py``: every number on a
       page equals its source, and a missing or garbled source fails
     - in CI
   * - 48
     - The Liberty gave internal and leakage power as one sum, so a power
       report could not tell VDD from VDDH.
     - minor
     - One internal_power group per arc and supply and one leakage_power
       group per state and supply, each with related_pg_pin. The writer
       refuses shares that do not add up to the totals.
     - ``test_characterise.py``: each supply's share at one point of
       LSUP_X1 against a deck that measures each supply's current on its own
       (``tests/cases/characterise/lsup_x1_supplies.sp``), and the sums at
       every entry
     - in CI
   * - 49
     - The guide claimed LSUP_ISO0_X1's VDD-off hold for every cell, and set
       no bound on ISO's high level.
     - moderate
     - The hold is qualified to nominal devices; ISO must be no lower than VDD.
     - the user guide and datasheets
     - done
