# estuary-sizer

estuary-sizer is a library of level shifters and isolation cells for the IHP SG13G2 PDK. The cells move signals between the 1.2 V core (VDD) and a 3.3 V domain (VDDH). Every cell is double height (7.56 um, two sg13g2_stdcell rows) and sits in the rows of sg13g2_stdcell beside the kit's own cells. Each cell is drawn by a KLayout Ruby generator from a size vector, and every view is written from the same sources: GDS, SPICE schematic, LEF, Liberty at four corners from the project's own ngspice runs, and Verilog with specify delays.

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

An LSUP cell holds Y in a latch on VDDH, and only the VDD side pulls its latch nodes down. Follow these rules for LSUP_X1:

- Bring VDD up before VDDH rises.
- Remove VDDH before VDD falls.
- Never remove VDD while VDDH is on.

LSUP_ISO0_X1 follows the same rules with one exception. You may remove VDD while VDDH stays on if ISO is asserted before VDD falls and is held high by an always-on 1.2 V source until VDD is back. ISO then sets X high and Y at 0 V before VDD goes, and the latch keeps that state on VDDH alone. Asserting ISO does not help at power-up, because the gate that ISO drives has no supply until VDD is up.

With VDD absent, both input NMOS are off, and the latch takes whatever state the VDDH ramp, leakage and the load give it. In `benches/probes/lsup_powerup.sp` (LSUP_X1 schematic, tt, 25 C, VDD at 0 V, VDDH ramped to 3.3 V in 10 us), Y is at 0% of VDDH at the end of the ramp as drawn and with 1 fF added on either latch node, but at 60 to 94% of VDDH with 2 to 5 fF added on X, while VDDH draws 41 to 85 uA.

The costly case is a cell whose Y is high when VDD falls. The pull-down of X turns off, leakage lifts X from 0 V, and the output inverter conducts from VDDH to VSS. The probes `benches/probes/lsup_vdd_off_CORNER.sp` show this on both schematics at -40 C, with A tied to VDD (so Y starts high and A falls with VDD), ISO low, 10 fF on Y, and VDD ramped to 0 V in 10 us. The table gives the least power that each cell draws from VDDH between 10 s and 100 s after VDD falls, rounded down, and Y at 100 s.

| Corner | LSUP_X1 power (uW) | LSUP_X1 Y (% of VDDH) | LSUP_ISO0_X1 power (uW) | LSUP_ISO0_X1 Y (% of VDDH) |
|---|---|---|---|---|
| typ | 307 | 19.2 | 299 | 15.5 |
| slow | 145 | 7.9 | 141 | 7.3 |
| fast | 475 | 13.7 | 475 | 13.7 |
| sf | 363 | 9.3 | 386 | 11.2 |

At typ and slow these states are not settled, since Y or a latch node still moves by 50 to 61% of VDDH between 10 s and 100 s, but the power never drops below the value in the table over that time.

### Power-sequence bench

The power-sequence figures of LSUP_ISO0_X1 come from a bench of their own, `benches/lsup_iso0_x1_power.sp`, so that the 30 mismatch samples of the delay rows do not repeat its long runs. The first run ramps VDDH from 0 V in 10 us with VDD, A and ISO at 0 V. The second run starts with both supplies up and ISO held at VDD's level by an always-on source, ramps VDD to 0 V in 10 us, keeps it off until 100 s, and ramps it back in 10 us. Both runs go on to at least 100 s, because leakage moves the latch nodes for milliseconds at 125 C and can take seconds at -40 C. Y carries 10 fF, about 5 x cin_ff as in the delay bench, because the power-up state depends on the load. At typ and 125 C, Y ends at 0% of VDDH with no load or 2 fF and at 100% with 5 fF or 20 fF (`signoff sim signoff/estuary.toml lsup_iso0_x1_power --corner typ_1p20V_3p30V_25C --at temp=125 --at cload=0,2f,5f,20f`, extracted).

| Figure | Definition |
|---|---|
| powerup_pct | Y at 100 s in the first run, as a percentage of VDDH |
| powerup_vddh_nw | power drawn from VDDH at 100 s in the first run |
| vdd_off_pct | the worst distance of Y from its clamp level (0 V) in the second run, from the start of the VDD fall to the end of the run 1 ms after VDD starts to return, as a percentage of VDDH |
| vdd_off_leak_nw | power drawn from VDDH at 100 s in the second run, just before VDD returns |

A run prints its figures only if Y, X and XB each moved by less than 1% of VDDH between 10 s and 100 s. Otherwise it prints an error line in their place, so signoff gets no value for their rows.

These figures come from `signoff sim signoff/estuary.toml lsup_iso0_x1_power --samples 0 -j 2` on the extracted netlist:

| Corner | Temperature | powerup_pct | powerup_vddh_nw | vdd_off_pct | vdd_off_leak_nw |
|---|---|---|---|---|---|
| typ | -40 C | 7.3e-10 | 7.4e-5 | 1.2e-5 | 7.4e-5 |
| typ | 25 C | 1.0e-8 | 0.0014 | 1.8e-6 | 0.0014 |
| typ | 125 C | 100 | 0.72 | 6.7e-6 | 0.52 |
| slow | -40 C | 1.7e-10 | 2.4e-5 | 1.2e-5 | 2.5e-5 |
| slow | 125 C | 2.9e-6 | 0.15 | 4.0e-6 | 0.15 |
| fast | -40 C | 3.3e-8 | 0.0032 | 1.1e-5 | 0.0032 |
| fast | 125 C | 100 | 2.64 | 1.5e-5 | 2.14 |
| sf | -40 C | 7.2e-9 | 6.5e-4 | 1.0e-5 | 6.5e-4 |
| sf | 125 C | 2.17 | 82400 | 9.8e-6 | 0.68 |

The rows lsup_iso0_x1_vdd_off (at most 10%) and lsup_iso0_x1_vdd_off_leak (at most 60 nW) run at -40 C and 125 C of every corner, and both are met, the worst being 1.5e-5% and 2.14 nW at fast and 125 C. The stretch row lsup_iso0_x1_powerup (at most 10%) runs at each corner's own temperature, and is met with 2.9e-6% at slow and 125 C as the worst. That row does not run typ, fast and sf at 125 C. There the typ and fast latches flip after the ramp and settle with Y at VDDH, and at sf Y settles at 2.2% of VDDH while VDDH draws 82 uW for good, because X stays part-way and the output inverter conducts. With `--schematic`, the same command gives 2.16% and 82.5 uW at sf and 125 C, Y at VDDH at typ and fast at 125 C, and at most 1.5e-5% and 2.23 nW for the VDD-off rows (fast, 125 C).

Each run takes 6 to 7 s on one core. On a machine shared with other jobs, the 12 runs of that command (four corners at -40 C, 125 C and their own temperatures) took 45 to 49 s of wall time with `-j 2`, and the 8 runs at -40 C and 125 C alone (`--at temp=-40,125`) took 37 s.

## Liberty views

Each corner of the specification has one Liberty library, `lib/estuary_CORNER.lib`, which holds all four cells. `make lib` extracts the cells and runs `python -m estuary characterise` on the extracted netlists (`build/extracted/CELL.spice`, the netlists that signoff simulates), which writes the libraries into `build/lib/`, and then copies them to `lib/`. CI characterises into `build/lib/` again, and signoff compares those files with the committed ones.

The libraries take their units, delay and slew thresholds (50%, and 20% to 80%), slew derate and max_transition from the kit's sg13g2_stdcell library of the same corner. The characteriser reads each kit library once and only up to its first cell, which takes 0.07 s for the four corners once liberty-parser is loaded. The kit has no sf library, so sf_1p08V_3p60V_m40C takes these from sg13g2_stdcell_slow_1p08V_125C, which has the same VDD, and its header comment says so. Each input edge is a straight ramp whose 20% to 80% time is the table's input transition.

Each table has five input transitions and five loads on Y. The input transitions are geometric over the kit's delay index (0.0186, 0.06338, 0.216, 0.7359 and 2.5074 ns). The loads are geometric from 1 fF up to the cell's max_capacitance, the load at which the output transition of the slowest corner reaches the kit's max_transition of 2.5074 ns, so that no table holds a transition that the kit forbids. The header carries default_max_transition and every input pin carries max_transition, as in the kit's libraries. max_capacitance of Y is the same in all four libraries, and a comment above it names the table, arc, corner and transition that set it. The templates keep the kit's range of loads, and every table gives its own.

| Cell | max_capacitance | Set by | Transition there |
|---|---|---|---|
| LSUP_X1 | 218.6 fF | rise_transition of A-Y at slow_1p08V_3p00V_125C | 2.4995 ns |
| LSDN_X1 | 41.97 fF | rise_transition of A-Y at slow_1p08V_3p00V_125C | 2.4997 ns |
| LSUP_ISO0_X1 | 218.5 fF | rise_transition of A-Y at slow_1p08V_3p00V_125C | 2.4994 ns |
| ISO_AND_X1 | 287.8 fF | rise_transition of A-Y at slow_1p08V_3p00V_125C | 2.4972 ns |

At the kit's own limit of 300 fF, LSDN_X1's rise transition would be 10.8 ns at typ and 17.2 ns at slow. max_capacitance is found by simulation in three steps:

1. A range pass simulates every corner at the greatest input transition and the kit's five loads, 1 to 300 fF.
2. At the corner that passes max_transition at the least load, a search interpolates between the two loads on either side and simulates every input transition at the estimate, rounded to four digits, until the slowest transition lies between 0.5% and 0.1% below max_transition. The search fails after six loads. Where no corner passes max_transition by 300 fF, max_capacitance is 300 fF.
3. The tables of every corner are simulated up to that load, and the run fails if any corner's transition at the last load is over max_transition.

`tests/test_liberty.py` holds each committed library to this. At max_capacitance the slowest corner's transition is within max_transition and at least 99.5% of it, and one table step further (a factor of 3.8 for LSUP_X1) a short simulation puts it over.

| Cell | Timing arcs to Y | Level shifter | Isolation pins |
|---|---|---|---|
| LSUP_X1 | A, positive unate | LH | |
| LSDN_X1 | A, positive unate | HL | |
| LSUP_ISO0_X1 | A when !ISO, positive unate; ISO when A, negative unate | LH | ISO enable, A data |
| ISO_AND_X1 | A when !ISO, positive unate; ISO when A, negative unate | | ISO enable, A data |

| Entry | Definition |
|---|---|
| cell_rise, cell_fall | from the input at 50% of its swing to Y at 50% of its swing |
| rise_transition, fall_transition | Y from 20% to 80% of its swing |
| rise_power, fall_power | energy drawn from VDD and VDDH over one edge of Y, less leakage, and on a rise less the load's C x V^2 at Y's supply |
| rise_capacitance, fall_capacitance | charge over swing of the input edge at 0.06338 ns and 1 fF, with capacitance as their mean |
| leakage_power | static power from VDD and VDDH in each input state, from an operating point |
| cell_leakage_power | the worst input state |

Every signal pin names the supply of its domain in `cells/topologies.py` as its related power pin, and `voltage_map` gives VDD, VDDH and VSS at the corner. input_voltage_range and output_voltage_range span the four corners (VDD from 1.08 to 1.32 V, VDDH from 3.0 to 3.6 V). Like leak_nw, leakage leaves out the gate current that the driver of an input delivers. At fast and -40 C this is most of what LSUP_X1 draws with A high (25 pW from its supplies, 95 pW with A's source in signoff's arcs check).

Each simulation of a cell at a corner is one ngspice session on one thread, so the models load once. The session holds one copy of the cell and runs each table point as a transient of its own, then each static input state as an operating point. Between points, `alter` changes the load and the input sources. alterparam is not used, because the reset that it needs parses the deck again, 0.05 s a point against about 0.1 s for a whole LSDN_X1 transient. Each point therefore takes only its own time steps, and it gives the same tables as a run of its own to within 3e-5. Each input rises, settles for 120 ns, falls and settles again, with at most 40 steps across each settling time, and the edges take the steps that gear integration at reltol 3e-5 asks for. This keeps delays within 0.22% and slews within 0.26% of a run at reltol 1e-5 for LSUP_X1 and LSDN_X1 at typ. A point whose Y does not start and end within 10% of the rails fails the run, and the message names the cell, corner, arc and point. The sessions run side by side up to `-j`, each with its deck (`run.sp`) and log, the range pass in `build/lib/CELL/CORNER/range/`, the search in `build/lib/CELL/CORNER/limit_N/` and the tables in `build/lib/CELL/CORNER/`, with `result.json`.

| Cell | Points per corner | Range pass, four corners (s) | Search (s) | Tables (s), typ / slow / fast / sf |
|---|---|---|---|---|
| LSUP_X1 | 27 | 8.8 | 2.3 | 8.7 / 7.7 / 9.5 / 9.7 |
| LSDN_X1 | 27 | 4.0 | 2.0 | 4.0 / 3.7 / 3.8 / 3.8 |
| LSUP_ISO0_X1 | 54 | 30.3 | 13.7 | 28.7 / 32.5 / 35.8 / 35.1 |
| ISO_AND_X1 | 54 | 11.4 | 2.4 | 11.7 / 12.3 / 11.0 / 10.0 |

These times come from `taskset -c 2,3 make characterise JOBS=2`, which took 158 s on a machine shared with other runs, with 303 s in its 38 sessions.

The floor of a session is what its points cost alone: one ngspice run per point, less the start-up of each run, plus one start-up. `benches/probes/session_floor.py` measures it on the grid of the committed typical library. It runs every point as a process of its own, each beside a start-up run that loads the models and the cell and simulates nothing, then runs the session on the same points, and repeats this. A start-up takes 0.18 to 0.40 s on this shared machine, so one round's ratio can be off by 0.3, and the script also gives the ratio of processor times.

| Cell at typ | Round | Floor (s) | Session (s) | Session over floor | Processor time, session over floor |
|---|---|---|---|---|---|
| LSUP_X1 | 1 | 7.92 | 7.03 | 0.89 | 0.89 |
| LSUP_X1 | 2 | 6.50 | 7.08 | 1.09 | 1.09 |
| LSDN_X1 | 1 | 3.18 | 4.66 | 1.46 | 1.13 |
| LSDN_X1 | 2 | 3.61 | 3.30 | 0.92 | 1.08 |

These come from `taskset -c 5 build/venv/bin/python benches/probes/session_floor.py`, which took 110 s.

On the kit's loads and the same netlists, these tables agree with those of the earlier method, one transient that held a copy of the cell for every point, within 0.22% for delays and 0.36% for slews at every cell and corner. Input capacitance agrees within 0.24% and leakage within 0.08%. Energies agree within 0.15% of the energy drawn. Where the load's C x V^2 is nearly all of it, that is up to 7.4% of the table entry (ISO_AND_X1 at 300 fF). In `signoff run signoff/estuary.toml --only liberty,arcs,logic,rebuilt`, every liberty, arcs and logic item of the four cells passes at all four corners, the delays within 0.42% (5 ps) and the slews within 0.86% (14 ps) of signoff's own ngspice runs.

## Verilog models

Each cell has a Verilog model, `verilog/CELL.v`, for simulation and for tools that need the cell's ports. `make verilog` writes the models into `build/verilog/` from the committed typical Liberty, `lib/estuary_typ_1p20V_3p30V_25C.lib`, and copies them to `verilog/`. Y is a continuous assignment of the Liberty `function` of Y, and the `specify` block holds one path for each timing arc. An arc with a `when` becomes a conditional path, so in the isolation cells A reaches Y only while ISO is low and ISO reaches Y only while A is high. An arc without a `when` beside conditional ones of the same pins becomes an `ifnone` path.

The rise and fall delay of each path are the middle entries of the arc's cell_rise and cell_fall tables (the third input transition and the third load of a 5 by 5 table, the lower middle of an even index), converted to ns. The second line of each file names the library and that point. The timescale is `1ns/10ps` as in the sg13g2_stdcell models, so a simulator rounds each delay to 10 ps. Use the Liberty files for timing, because a model holds one point of each table.

The supply pins (VDD, VSS and, except on ISO_AND_X1, VDDH) are in the port list only when you define `USE_POWER_PINS`. The model does not read them, so Y follows its function even with a supply off.

To write the models from another Liberty file, run `python -m estuary verilog CELL [CELL ...] --lib FILE --to DIR`. The writer refuses a file that is missing or cannot be parsed, and a cell that is not in it, has no pg_pin group or output function, lacks an arc from an input that its function reads, or has a table entry that is not a number.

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
| powerup_pct | LSUP_ISO0_X1 only: Y after VDDH ramps from 0 V in 10 us with VDD at 0 V, settled at 100 s, as a percentage of VDDH (`benches/lsup_iso0_x1_power.sp`) |
| vdd_off_pct, vdd_off_leak_nw | LSUP_ISO0_X1 only: with ISO asserted and held by an always-on source, VDD ramped to 0 V and back while VDDH stays on, Y's worst distance from 0 V as a percentage of VDDH, and the settled power drawn from VDDH while VDD is off (same bench) |

The load on an X1 cell is 5 x cin_ff, measured in the same run and applied with `alterparam`. Corners are typ (tt, 1.20/3.30 V, 25 C), slow (ss, 1.08/3.00 V, 125 C), fast (ff, 1.32/3.60 V, -40 C) and sf (1.08/3.60 V, -40 C), and the every-corner rows also run each corner at -40 C and 125 C. The mismatch rows of LSUP_X1 and LSUP_ISO0_X1 take mean plus three sigma of tpd_ns over 30 samples at sf, at both temperatures.

The figures below come from the last step of `make sweep`, with the size vectors that the sizing loop picked (`signoff sim signoff/estuary.toml`, reports in `build/signoff/report/`). `make test` repeats them in `signoff run signoff/estuary.toml`. The every-corner figure is the worst over the four corners at both temperatures.

| Cell | cin_ff typ | tpd_ns typ | tpd_ns worst | tpd_ns mismatch | energy_fj typ | energy_fj worst | leak_nw typ | leak_nw worst |
|---|---|---|---|---|---|---|---|---|
| LSUP_X1 | 7.29 | 0.685 | 1.451 (sf, 125 C) | 1.738 (sf, 125 C) | 703 | 1164 (sf, -40 C) | 0.043 | 19.1 (fast, 125 C) |
| LSDN_X1 | 2.16 | 0.568 | 1.037 (slow, -40 C) | no row | 85.5 | 107 (fast, 125 C) | 0.0003 | 0.64 (fast, 125 C) |
| LSUP_ISO0_X1 | 2.13 | 0.746 | 1.554 (sf, 125 C) | 1.807 (sf, 125 C) | 476 | 965 (sf, -40 C) | 0.12 | 33.5 (fast, 125 C) |
| ISO_AND_X1 | 1.99 | 0.149 | 0.225 (slow, -40 C) | no row | 23.4 | 30.2 (fast, 125 C) | 0.11 | 31.4 (fast, 125 C) |

With ISO high, LSUP_ISO0_X1 holds Y within 1.4e-5% of 0 V and draws at most 39.4 nW, and ISO_AND_X1 holds Y within 0.0015% and draws at most 36.5 nW, both at fast and 125 C (limits 10% and 60 nW). Each pick sits on the edge of its binding row, as a least-area pick does: ISO_AND_X1 reads 0.149 ns against 0.15 ns typical, LSDN_X1 0.568 ns against 0.60 ns typical, and both LSUP cells sit on their mismatch rows.

Both stretch rows of LSUP_X1 are missed. lsup_x1_tpd_stretch asks for 0.45 ns at typ and measures 0.685 ns. lsup_x1_area_stretch asks for 50 um2 and measures 84.48 um2, the bounding box of the drawn cell with its rails and the 1.2 V NWell overhang. The binding area row, 86 um2 on the same bounding box, is met.

Four figures that signoff does not re-simulate are compared at one point with a second calculation in `tests/test_crosscheck.py`, on the LSUP_X1 schematic at the typical corner. Each comparison would catch a factor of 2.

| Figure | Bench | Second calculation | Ratio | Accepted |
|---|---|---|---|---|
| cin_ff | 7.99 fF | 7.01 fF, W x L x eps0 x 3.9 / tox of the three gates on A, tox from the kit's model files | 1.140 | 0.9 to 1.4 |
| energy_fj | 719 fJ | 760 fJ, the load's C V^2 (435 fJ) plus an unloaded run of the cell (325 fJ) | 0.945 | 0.85 to 1.05 |
| leak_nw | 0.0427 nW | 0.0429 nW, an operating point with A high, the worse state | 0.997 | 0.97 to 1.03 |
| area | 76.20 um2 | 10.08 x 7.56 um, the GDS boundary | 1.000 | 0.999 to 1.001 |

The bench's cin includes overlap and fringe capacitance, which the W x L product leaves out. The unloaded run wastes more current in the output stage while both of its devices conduct, so the sum is above the bench's energy.

## Beside the kit's own shifter

The bench `lsup_x1_vs_kit` (`benches/lsup_x1_vs_kit.py`, a command bench) drives the extracted LSUP_X1 and the kit's sg13g2_LevelUp from the same input edge into the same load, 5 x LSUP_X1's cin_ff, measured first in the same run. The kit's netlist is read from its IO library under `PDK_ROOT` at run time. The rows lsup_x1_vs_kit_tpd and lsup_x1_vs_kit_energy hold LSUP_X1 over the kit at no more than 1.0 at every corner, at -40 C and 125 C. These figures come from `signoff sim signoff/estuary.toml lsup_x1_vs_kit`:

| Corner | Temperature | LSUP_X1 tpd (ns) | Kit tpd (ns) | tpd ratio | LSUP_X1 energy (fJ) | Kit energy (fJ) | Energy ratio |
|---|---|---|---|---|---|---|---|
| typ | -40 C | 0.591 | 0.621 | 0.952 | 693 | 990 | 0.700 |
| typ | 125 C | 0.840 | 0.924 | 0.909 | 713 | 1046 | 0.682 |
| slow | -40 C | 0.938 | 1.197 | 0.784 | 610 | 877 | 0.696 |
| slow | 125 C | 1.276 | 1.480 | 0.862 | 614 | 894 | 0.686 |
| fast | -40 C | 0.457 | 0.488 | 0.936 | 846 | 1224 | 0.691 |
| fast | 125 C | 0.648 | 0.726 | 0.892 | 864 | 1292 | 0.669 |
| sf | -40 C | 1.118 | 1.550 | 0.721 | 1164 | 1825 | 0.638 |
| sf | 125 C | 1.451 | 1.926 | 0.753 | 1114 | 1746 | 0.638 |

The energy counts only the two supplies, as energy_fj does. The kit cell's input takes about 20 fF against LSUP_X1's 7.3 fF, so leaving out the input source favours the kit.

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

## Sizing loop

`python -m estuary sweep CELL` picks a cell's size vector: the least-area vector that meets every row of the specification after extraction. `make sweep` runs it on the four central cells and then remakes the views. The grid of each topology is `sizing/grids/TOPOLOGY.toml`. It searches the input NMOS and at most two other entries, on steps that are whole multiples of the 5 nm grid, and fixes the rest. The reader refuses a grid with any vector that the size reader would refuse.

1. The areas of every grid point come from one plan-only KLayout session.
2. For each combination of the other searched entries, the input NMOS is bisected on the schematic at the sf corner, at -40 C and 125 C, for the least width that switches. Nothing narrower is laid out.
3. The points above that width are drawn in one KLayout session and laid out in the picker's order, each worker taking the next point as it frees. Each is checked with `signoff run signoff/sweep.toml --only lvs`, and simulated with `signoff sim` at every corner and both temperatures on the netlist that signoff extracts. DRC (`--only drc`, three KLayout decks and most of a point's cost) runs only on the first point in the picker's order that passes every row, so no point is picked without clean DRC and LVS. A point that fails it is an error, and the search goes on. Each point has its own folder under `build/sweep/CELL/POINT`, and every signoff call has its own `--out` and `-j 1`.
4. Every row that names the cell is judged, the rows of its other benches included (`lsup_x1_vs_kit` for LSUP_X1, `lsup_iso0_x1_power` for LSUP_ISO0_X1). The cell's own bench runs first. A point that passes it is run through the mismatch rows at their own corner and temperatures, with each row's own sample count (30, mean plus three sigma), and then through the other benches in one call.
5. The first point in the picker's order that passes everything is the pick. The order is the least sites, then the least total gate area (the sum of W x L), then the size vector in ascending order with the input NMOS first, then the lower tpd_ns.
6. Finally, the next smaller step of each searched entry from the pick is evaluated after extraction. Each must be a measured fail. An entry already at the least step of its grid is recorded as at its floor (a `floor` row in the table), and the proof then rests on the other entries.

Each point gets one of three verdicts, and the reasons come from signoff's own row statements.

| Verdict | Meaning |
|---|---|
| pass | every row met, the mismatch rows included |
| fail | the bench ran and a row missed, or switched was 0, or a mismatch sample did not switch |
| error | a tool stopped, a row was not reported, a row was judged only on the schematic, or a row was not measured while every run switched |

The table holds exactly the points that evaluation one at a time in the picker's order gives up to the pick, then the neighbours, so it is the same on any number of cores. Points that a batch evaluated beyond the pick are left out of it.

An error never counts as a pass or as a neighbour's failure. When a neighbour passes, or ends in error, or any point ahead of the pick in the picker's order ended in error, the pick is not shown to be the least. The loop then writes its table with the reasons in `# no pick:` lines and the pick marked `unproven`, writes no size vector, and exits with an error that names the point. At most 40 points of a cell are laid out, neighbours included. The loop writes every point to `sizing/results/CELL.csv`, with its vector, area, gate area, figures per corner and temperature, verdict and reason, and the pick to `cells/sizes/CELL.json`. Both name the command that made them. CI does not repeat the sweep. The fault smaller_input_nmos moves LSUP_X1 one input-NMOS step down, and its mismatch row must fail.

These results come from `make sweep` on 8 cores, LSDN_X1's from `python -m estuary sweep LSDN_X1 -j 8` with the loop described above:

| Cell | Searched | Grid | Schematic probes | Laid out | Time | Pick | Next smaller input NMOS |
|---|---|---|---|---|---|---|---|
| LSUP_X1 | in_n_w, load_p_w, load_p_l | 52 | 24 | 8 | 100 s | in_n_w 2.0, load 0.3 x 0.45 | 1.9: mismatch 1.940 ns, limit 1.8 |
| LSUP_ISO0_X1 | in_n_w, load_p_w, load_p_l | 52 | 24 | 8 | 179 s | in_n_w 1.7, load 0.3 x 0.60 | 1.6: mismatch 2.120 ns, limit 2.0 |
| LSDN_X1 | first_n_w, second_p_w, second_n_w | 60 | 15 | 25 | 135 s | 0.3, 1.6, 0.3 | none, 0.30 um is the floor of the grid |
| ISO_AND_X1 | nand_n_w, inv_n_w, inv_p_w | 24 | 6 | 8 | 38 s | 0.4, 0.5, 0.8 | 0.3: typical delay 0.164 ns, limit 0.15 |

In LSDN_X1 nothing fights, and a wider input NMOS only raises cin and so the load, so its pick sits on the least finger. Its binding entry is the second-stage PMOS, whose next smaller step (1.4 um) misses the typical delay row at 0.612 ns. The input NMOS and the second-stage NMOS are at the least step of their grids, and the table records both as floors.

A post-layout point of LSDN_X1 that fails costs about 17 s of one core: 1 s for the LEF writer, 2.5 s for LVS, and 13 s for `signoff sim`, which extracts the point (3 s) and runs nine decks. DRC, 30 s, runs on the pick alone. In the LSDN_X1 sweep above, the 25 recorded points took 114 s from the first drawing to the pick's DRC, 13 points a minute, on a machine whose other jobs held about four of its eight cores (load 4.7 before the start). At 17 s a point, eight free cores would evaluate about 28 points a minute and reach the pick, whose DRC ends the search, in about 85 s. That estimate was not measured on a free machine. LSUP_X1's pick is the vector it was drawn with before the loop existed.

## Oxide stress check

LVS cannot catch a thin-oxide device drawn where a thick one belongs when the schematic says thin as well, so `decks/oxide.drc` checks the layout on its own. The deck extracts devices and nets as the kit's LVS deck derives them (gates from GatPoly over Activ, n or p by pSD, thick by ThickGateOx) and connects every metal and via up to TopMetal2. It extracts the rppd, rsil and rhigh resistors in the same way. It then gives each net the highest voltage it can reach. VSS is held at 0 V and VDD at 1.2 V. VDDH and every pin declared as 3.3 V start at 3.3 V, and the level spreads through transistor channels and resistor bodies, in either direction, to every net that is not a supply. A thin-oxide device (sg13_lv_nmos or sg13_lv_pmos) is marked by its gate shape in these categories:

| Category | The device is marked when |
|---|---|
| gate | its gate net can reach 3.3 V |
| source_drain | its source, drain or well net can reach 3.3 V |

`make oxide` draws every cell and runs `python -m estuary oxide` on all of them in one KLayout session, which prints one line per cell and writes the markers to `build/oxide/CELL.lyrdb` (open it in KLayout's marker browser). The 3.3 V pins of a cell are the pins that its topology places in the VDDH domain (`supplies` in `cells/topologies.py`), and a cell without a VDDH port gets no VDDH start. CI runs this stage after the layout stage. The pins' domains are declared with the topology rather than in the template, because the Liberty's related power pins come from the same table.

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
| ground, core, high_supply | names of the 0 V, 1.2 V and 3.3 V supply nets (default VSS, VDD and VDDH) |
| report | marker database to write |

The supply names let you judge a kit cell. The kit's sg13g2_LevelUp, for example, is clean with `-rd ground=vss -rd core=vdd -rd high_supply=iovdd`. `python -m estuary oxide-layout GDS --cell NAME --high OUT1,OUT2` runs the same deck, with `--ground`, `--core` and `--high-supply` for the supply names, and exits non-zero on a marker or a failed run.

The deck prints one summary line and exits with an ERROR when it finds a marker. It also fails when it cannot decide: a missing or unreadable GDS, no such cell, several top cells and none named, no extracted device, no net labelled with the ground name, a `high` name or 3.3 V supply that labels no net, a supply given in `high`, one net labelled with two supplies, a 3.3 V supply label with `vddh=no`, an empty or repeated supply name, a gate of GatPoly over Activ that was not extracted as a device (a gate half under ThickGateOx, for example), or poly under PolyRes or RES that was not extracted as a resistor. The message gives the count and the first location. Supplies are recognised by their labels on nets of the checked cell. A VDD label inside a placed cell whose net does not reach the top cell is taken as a signal, so a supply must be connected up to the cell you check.

## The block afe_ctrl

`block/afe_ctrl` is a small ORFS design on the ihp-sg13g2 platform that places and routes every drawn cell beside kit cells. `make block` runs it into `build/block/orfs` and copies `6_final.odb` and `6_final.gds` to `build/block/`, which signoff's routed check judges for DRC and LVS.

| Instance | Cell | Connection |
|---|---|---|
| d0_reg, d1_reg | sg13g2_dfrbpq_1 | register the 1.2 V inputs d[0] and d[1] |
| up | LSUP_X1 | d0_reg to the 3.3 V output hv_out[0] |
| up_iso | LSUP_ISO0_X1 | d1_reg to hv_out[1], clamped low by the port iso |
| down | LSDN_X1 | the 3.3 V input hv_in down to in_reg |
| in_reg, out_reg | sg13g2_dfrbpq_1 | register hv_in and the output q |
| gate | ISO_AND_X1 | in_reg to out_reg, clamped low by iso |

The flow adds `lef/estuary_site.lef` and the cells' LEF (ADDITIONAL_LEFS, the site first), their GDS, the site CoreSiteDouble and the project's Liberty at the slow and fast corners. Its tracks are the library's pin grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5, with a global routing layer adjustment of 0.3. The cells are on DONT_USE_CELLS, DONT_BUFFER_PORTS is 1, and the 3.3 V nets are dont_touch. The nets carry it rather than the cells, because `global_connect` skips a dont_touch instance.

The post-floorplan hook (`floorplan.tcl`) remakes every double-site row as R0. It then places the four cells FIXED in the second double row with two flip-flops, so that LSUP_X1 abuts a kit cell on each side. The power grid (`pdn.tcl`) draws the platform's VDD and VSS. It also draws a 0.40 um Metal3 VDDH stripe over every double row at y = 6.30 um, which overlaps each cell's Metal3 landing. These stripes reach a TopMetal1 and TopMetal2 ring that holds VDDH beside VDD and VSS, and the ring carries the block's VDDH pin. After the flow, `make block` runs `check_power_grid` on VDDH, VDD and VSS (`build/block/check_grid.log`) and the oxide deck on the routed GDS, with hv_in, hv_out[0] and hv_out[1] declared as 3.3 V.

| Figure | Value |
|---|---|
| die | 150 x 150 um, core 89.28 x 89.28 um |
| cell area | 497 um2, 6% of the core |
| detailed router violations | 0 |
| check_power_grid | every shape of VDDH, VDD and VSS connected |
| oxide deck | 0 markers, 9 nets at 3.3 V |
| signoff routed | the four cells as now drawn, LVS (1332 devices) and DRC clean |
| `make block` on two cores | 50 s |

These figures come from `taskset -c 2,3 make block JOBS=2` and `signoff run signoff/estuary.toml --only routed`.

## Set-up

You need the machine's `signoff` command, KLayout 0.30 (for the Ruby generators), ngspice 45, Magic and Netgen (which `signoff` runs), Python 3.11 with its `venv` module, OpenSTA and Yosys (for the Liberty tests), OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) with OpenROAD for the block, and the IHP SG13G2 PDK under `PDK_ROOT`. The Python packages are pinned in `requirements.txt` (the klayout module, numpy, liberty-parser, pytest and pytest-xdist). Both commands below first install them into a virtual environment, `build/venv`, which also sees the packages of the Python it was made from, so a package already present at its pinned version is not downloaded again. Set `HOST_PYTHON` to make the environment from another Python 3.11. Two commands cover the work:

| Command | What it does |
|---|---|
| `make sweep` | The main job. Runs the sizing loop on the four central cells (about 7 minutes on 8 cores), which writes `cells/sizes/` and `sizing/results/`. Then it draws every cell that has a size vector, writes its schematic and LEF into the committed views (`cells/`, `lef/`), extracts it with `signoff extract`, prints its area and the figures of its bench at every corner, and characterises it into `lib/`. `make` alone does the second half from the committed size vectors. |
| `make test` | What CI runs. Rebuilds every view into `build/`, the Liberty libraries included, checks the oxide of every drawn cell, builds the block afe_ctrl through ORFS (`make block`), draws and judges the generator variants, runs `signoff run signoff/estuary.toml` and fails when it fails, and runs the project's own tests with pytest. |

`make probes` re-runs the schematic probes behind the figures quoted in this guide and in `doc/design_review.rst`, and `make pending` prints `signoff/pending`, which `.ci/run` does last.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which holds every cell, specification row and check that is not built or not met yet. No release is cut while that list holds a row.

Parasitic extraction may use Magic or klayout-pex. The library uses Magic, which `signoff extract` runs, and every figure above comes from that netlist. klayout-pex needs Python 3.12 and is not used.

`.ci/run` installs make and Python's `venv` module from Debian, runs `make test` with an empty home folder, and prints each stage's time.

## Sources

| Folder | Contents |
|---|---|
| `template/` | `double_row.json`, every number of the double-height template |
| `layout/` | KLayout Ruby generators: `estuary.rb` (rules, rails, wells, ties, devices, pins), `shifter.rb` (the cross-coupled stage), `isolation.rb` (the isolation gate), one file per topology (`lsup.rb`, `lsdn.rb`, `lsup_iso0.rb`, `iso_and.rb`), and `plan.rb` for plan-only sessions |
| `cells/` | `topologies.py`, size vectors in `sizes/`, and the generated schematics |
| `sizing/` | `grids/`, the sizing loop's grids, and `results/`, its tables |
| `estuary/` | Python package: template, size-vector, grid and variant readers, the sizing loop and its picker, schematic writer, LEF writer, characteriser and Liberty writer, Verilog writer, layout driver, area report, oxide check driver |
| `benches/` | ngspice testbenches, one per cell, and `probes/`, the schematic probes behind the figures in the documents |
| `lef/` | generated LEF of each cell and of the site |
| `lib/` | generated Liberty library of each corner |
| `verilog/` | generated Verilog model of each cell |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | `design_review.rst`, the review findings and how each is covered |
| `tests/` | pytest files, `cases/` (inputs written for the tests), `faults/` (planted faults, as patches) |
| `decks/` | `oxide.drc`, the KLayout deck of the oxide stress check |
| `block/` | `afe_ctrl`, the ORFS design that places and routes the cells beside kit cells |
| `tools/` | `stage`, which times a CI stage |
