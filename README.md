# estuary-sizer

estuary-sizer is a library of level shifters and isolation cells for the IHP SG13G2 PDK. The cells move signals between the 1.2 V core (VDD) and a 3.3 V domain (VDDH). Every cell is double height (7.56 um, two sg13g2_stdcell rows) and sits in the rows of sg13g2_stdcell beside the kit's own cells. Each cell is drawn by a KLayout Ruby generator from a size vector, and every view is written from the same sources: GDS, SPICE schematic, LEF, Liberty at four corners from the project's own ngspice runs, and Verilog with specify delays.

## Cells

| Cell | Function | Input (domain) | Output (domain) | Sites | Size (um) | Area (um2) |
|---|---|---|---|---|---|---|
| LSUP_X1 | Y = A | A (VDD) | Y (VDDH) | 16 | 7.68 x 7.56 | 58.1 |
| LSDN_X1 | Y = A | A (VDDH) | Y (VDD) | 16 | 7.68 x 7.56 | 58.1 |
| LSUP_ISO0_X1 | Y = A & !ISO | A, ISO (VDD) | Y (VDDH) | 19 | 9.12 x 7.56 | 68.9 |
| ISO_AND_X1 | Y = A & !ISO | A, ISO (VDD) | Y (VDD) | 5 | 2.40 x 7.56 | 18.1 |
| LSDN_CC_X1 | Y = A | A (VDDH) | Y (VDD) | 15 | 7.20 x 7.56 | 54.4 |

For scale, sg13g2_buf_1 is 7.26 um2 (1.92 by 3.78 um in the kit's LEF), so LSUP_X1 and LSDN_X1 take the room of eight kit buffers and LSUP_ISO0_X1 that of nine and a half. The sizes come from `python -m estuary report LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1` on the GDS that `make` draws.

LSUP_X1 is the cross-coupled shifter of the mixed-supply I/O buffer report (section II.A, Fig. 3). A thin-oxide inverter on VDD makes the complement of A, two hv NMOS pull the latch nodes down against two cross-coupled hv PMOS on VDDH, and an hv inverter on VDDH drives Y. LSDN_X1 is the report's two-inverter converter (section II.A, Fig. 2): an hv inverter on VDDH followed by an inverter on VDD whose devices are hv because their gates swing to 3.3 V. Every device whose gate, source or drain can reach 3.3 V is sg13_hv_nmos or sg13_hv_pmos with L of 0.45 um or more.

The two isolation cells share one thin-oxide isolation gate on VDD. A NAND2 of A and the inverted ISO makes AN, and an inverter of AN gives A & !ISO. A drives only the NAND's gates, and its NMOS is in series with one that ISO turns off, so a floating A draws only leakage while ISO is high. ISO_AND_X1 is that gate alone, with its inverter driving Y. LSUP_ISO0_X1 puts it in place of the LSUP input inverter, with A & !ISO on the first input NMOS and AN on the second, so ISO high pulls the latch node X up and holds Y at 0 V. The NAND2 and the inverter of AN stand in one chain in the lower kit row, and the ISO inverter is mirrored above that inverter in the upper row with the same widths (`inv_n_w`, `inv_p_w`).

LSDN_CC_X1 is the cross-coupled form used downward, which the report notes also works at higher power. An hv inverter on VDDH makes the complement of A, two hv NMOS driven by A and its complement pull the latch nodes down against two cross-coupled PMOS loads on VDD, and an inverter on VDD drives Y. Only the devices whose gates see A or its complement are hv. The loads and the output inverter see VDD alone on every terminal, so they are thin-oxide devices, and the loads sit in the 1.2 V band at the cell's left edge, under the VDD rail.

The other cells of the library (LSUP_X2, LSUP_X4, LSDN_X2, LSDN_ISO0_X1, LSUP_ISO1_X1 and ISO_OR_X1) are named in the sign-off configuration from the start and stand in `signoff/pending` until they are built. Two of them carry a rule already:

- LSDN_ISO0_X1 must not drive any stage on VDDH from A. With ISO high and A left at half of VDDH, a plain hv inverter on VDDH draws 43 uA, far above the 60 nW of iso_leak_nw. Its input stage is therefore a NAND2 of A and the inverted ISO, powered from VDD with hv devices on A, followed by an inverter on VDD, so ISO cuts the only path that A controls. That NAND2 and its output inverter draw at most 0.10 nW with A at 0, 1.65 and 3.3 V (0.14 nW with the ISO inverter) and hold Y at 0 V. These figures come from `benches/probes/lsdn_iso0_input_stage.sp` (schematic, tt, 25 C).
- LSUP_ISO1_X1 and ISO_OR_X1 clamp Y high. Their benches print clamp_pct as the distance of Y from its required clamp level (see the figure definitions below), so a cell that clamps correctly to its supply reads near 0%. A NOR2 and inverter on VDD hold Y at 1.200 V with ISO high (`benches/probes/iso_or_clamp.sp`).

## Placing the cells

| Pin | Layer | Use |
|---|---|---|
| A | Metal1 | input |
| ISO | Metal1 | isolation enable, asserted high, a VDD signal whose high level is no lower than VDD's and within the 1.2 V range (isolation cells) |
| Y | Metal1, and on LSDN_X1 a Metal2 piece inside the cell | output |
| VDD | Metal1 rail at y = 3.78 um | 1.2 V supply |
| VDDH | Metal2 piece, 0.40 um tall and centred at y = 6.30 um, with two Via2 and a 1.0 by 0.4 um Metal3 landing over it | 3.3 V supply (not on ISO_AND_X1) |
| VSS | Metal1 rails at y = 0 and y = 7.56 um | ground |

The site is `CoreSiteDouble` (0.48 by 7.56 um, `lef/estuary_site.lef`). Create the rows with `initialize_floorplan ... -site CoreSite -additional_sites CoreSiteDouble`. A cell may be mirrored about its vertical axis but never flipped upside down (`SYMMETRY Y`), which keeps VDDH at the same height in every placed cell. The two VSS rails of a cell meet only through the block's followpins. Every cell has a 1.2 V band at its left edge, tied to VDD under the rail, and ISO_AND_X1 is one band from edge to edge. LSUP_X1, LSUP_ISO0_X1 and LSDN_X1 have no band at their right edge, where a neighbour's 1.2 V NWell reaches 0.24 um into the cell. Each cell keeps 1.80 um between its 3.3 V NWell and any 1.2 V NWell, including a neighbour's, so any cell can stand beside any kit cell.

### Rail keep-out

No cell draws Metal2 to Metal5 or Via1 to Via4 within 0.55 um of a rail's centre line, so each rail (y = 0, 3.78 and 7.56 um) has a keep-out band 1.10 um wide. Wherever a power strap crosses a row, the power grid drops a via stack from the strap onto the Metal1 followpin, and pdngen ignores a CORE cell's OBS. Cell metal in the band would therefore short to that stack or break its spacing, while the router, `check_placement` and `check_power_grid` stay clean. The band is as wide as the stack's pads plus each layer's spacing rule. On the ihp-sg13g2 platform's grid (TopMetal1 straps 2.2 um wide over 0.44 um Metal1 followpins), pdngen puts one row of cuts in each via layer and these pads around them:

| Layer | Pad in the stack (um) | Half its height (um) | Spacing in the SG13G2 Layout Rules (um) | Reach from the rail's centre (um) |
|---|---|---|---|---|
| Via1 to Via4 | cuts 0.19 square | 0.095 | 0.22 (V1.b, V2.b, V3.b, V4.b, sections 5.19 and 5.20) | 0.315 |
| Metal2, Metal4 | 1.84 by 0.29 | 0.145 | 0.24 (Mn.e, section 5.17, for a cell shape wider than 0.39 um over a run longer than 1.0 um) | 0.385 |
| Metal3 | 1.93 by 0.20 | 0.10 | 0.24 (Mn.e) | 0.34 |
| Metal5 | 1.46 by 0.62, under TopVia1 | 0.31 | 0.24 (M5.e, since the pad itself is wider than 0.39 um and 1.46 um long) | 0.55 |

The Metal5 pad under TopVia1 sets the band, which the template states once (`rail_keep_out`, with the layers it bars). The generators refuse to draw a barred layer inside it, and the LEF writer refuses a cell with such a shape and names the layer, the shape and the rail. A net that must cross the VDD rail does so in GatPoly between the rail's ties, either as a gate that runs on across the rail or as a poly column with a contact on each side. Because of the band, pin shapes on Metal2 and Metal3 also stay off the tracks next to a rail (y = 0.42, 3.36, 4.20 and 7.14 um).

The signal pins are placed for the block's routing grid: Metal2 tracks every 0.48 um in x, and Metal1 and Metal3 tracks every 0.42 um in y, both counted from the cell origin. Every signal pin shape holds a 0.19 um via cut centred on a crossing of that grid. A Metal1 shape does not count a crossing on a rail or on the track next to one (y = 0.42, 3.36, 4.20 and 7.14 um), because a wire or Via1 there breaks the Metal1 spacing to the rail. The LEF writer refuses a cell whose pin misses the grid.

The VDDH Metal2 piece is only as long as the cell's own VDDH wiring and its two Via2 need, so vertical Metal2 routes can cross the rest of the cell. Feed VDDH from a horizontal Metal3 stripe along the row at y = 6.30 um, which joins each cell's Metal3 landing by overlap. The landing is needed because OpenROAD's pdngen makes no via onto a CORE cell's pin.

### In a block

A block that uses the cells needs three settings beyond the rows and the VDDH stripe, because nothing else in the flow notices when they are missing:

- Set `DONT_BUFFER_PORTS = 1` and put dont_touch on every 3.3 V net (the nets, not the cells, because `global_connect` skips a dont_touch instance). Without them, a trial block got twelve sg13g2_buf_1 on its 3.3 V ports. The router reported no violation and LVS passed, and only the oxide deck caught the thin-oxide buffers, with 40 markers.
- Run `python -m estuary oxide-layout 6_final.gds --cell TOP --high PORT,PORT` on the routed GDS, naming every 3.3 V port.
- Lock a cell that must stay mirrored (place it FIXED). The legaliser in CTS undoes the flips of `optimize_mirroring`.

`block/afe_ctrl` does all three. Its floorplan hook also places one instance of each cell under a TopMetal1 VDD strap and one under a VSS strap, across the middle rail where a cell drawn before the keep-out band shorted to the via stack, and leaves a third instance of each cell to the placer.

## Power sequence

An LSUP cell holds Y in a latch on VDDH, and only the VDD side pulls its latch nodes down. Follow these rules for LSUP_X1:

- Bring VDD up before VDDH rises.
- Remove VDDH before VDD falls.
- Never remove VDD while VDDH is on.

LSUP_ISO0_X1 follows the same rules with one exception. You may remove VDD while VDDH stays on if ISO is asserted before VDD falls and is held high by an always-on source until VDD is back. ISO then sets X high and Y at 0 V before VDD goes, and for the nominal devices the latch keeps that state on VDDH alone. Under local mismatch it can lose that state. With VDD off, both input NMOS are off and nothing holds XB low, so XB floats up on leakage. In some cells it rises far enough to turn off the PMOS that holds X high, and X leaks part-way down until the output inverter conducts. Such a cell draws far more from VDDH than lsup_iso0_x1_vdd_off_leak allows until VDD returns, although Y stays near 0 V and follows A again once VDD is back and ISO is released. The power-sequence bench below runs the nominal devices only, so its figures do not show this. Asserting ISO does not help at power-up, because the gate that ISO drives has no supply until VDD is up.

ISO's high level must be no lower than VDD's and must stay within the 1.2 V range, in this case and in every other use of an isolation cell. The rows lsup_iso0_x1_iso_leak and iso_and_x1_iso_leak are taken with ISO at VDD's level. From a source that sits below VDD, the PMOS of the inverter that ISO drives conducts, and the cell can draw more than those rows allow, although Y stays clamped.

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

These figures come from `signoff sim signoff/estuary.toml lsup_iso0_x1_power --samples 0 -j 6` on the extracted netlist of the cell as now drawn (19 sites):

| Corner | Temperature | powerup_pct | powerup_vddh_nw | vdd_off_pct | vdd_off_leak_nw |
|---|---|---|---|---|---|
| typ | -40 C | 8.8e-10 | 9.5e-5 | 1.2e-6 | 9.5e-5 |
| typ | 25 C | 1.2e-8 | 0.0015 | 1.5e-6 | 0.0015 |
| typ | 125 C | 100 | 0.64 | 8.9e-6 | 0.59 |
| slow | -40 C | 3.3e-10 | 4.3e-5 | 1.3e-6 | 4.3e-5 |
| slow | 125 C | 99.95 | 763 | 5.3e-6 | 0.16 |
| fast | -40 C | 3.3e-8 | 0.0032 | 1.1e-6 | 0.0032 |
| fast | 125 C | 100 | 2.68 | 2.0e-5 | 2.58 |
| sf | -40 C | 7.4e-9 | 6.8e-4 | 9.7e-7 | 6.8e-4 |
| sf | 125 C | 3.52 | 123700 | 1.3e-5 | 0.81 |

The rows lsup_iso0_x1_vdd_off (at most 10%) and lsup_iso0_x1_vdd_off_leak (at most 60 nW) run at -40 C and 125 C of every corner, and both are met for the nominal devices, the worst being 2.0e-5% and 2.58 nW at fast and 125 C. The stretch row lsup_iso0_x1_powerup (at most 10%) runs at each corner's own temperature and is missed at slow and 125 C, where Y settles at 99.95% of VDDH. The cell as drawn before the rail keep-out band met it there with 2.9e-6%. At 125 C the typ and fast latches also flip after the ramp and settle with Y at VDDH, and at sf Y settles at 3.5% of VDDH while VDDH draws 124 uW for good, because X stays part-way and the output inverter conducts. With VDD absent at power-up, the state of Y is therefore not defined at 125 C, which is why the power sequence above asks for VDD first.

Each run takes 6 to 7 s on one core. On a machine shared with other jobs, the 12 runs of that command (four corners at -40 C, 125 C and their own temperatures) took 45 to 49 s of wall time with `-j 2`, and the 8 runs at -40 C and 125 C alone (`--at temp=-40,125`) took 37 s.

## Liberty views

Each corner of the specification has one Liberty library, `lib/estuary_CORNER.lib`, which holds every built cell. `make lib` extracts the cells and runs `python -m estuary characterise` on the extracted netlists (`build/extracted/CELL.spice`, the netlists that signoff simulates), which writes the libraries into `build/lib/`, and then copies them to `lib/`. CI characterises into `build/lib/` again, and signoff compares those files with the committed ones.

The libraries take their units, delay and slew thresholds (50%, and 20% to 80%), slew derate and max_transition from the kit's sg13g2_stdcell library of the same corner. The characteriser reads each kit library once and only up to its first cell, which takes 0.07 s for the four corners once liberty-parser is loaded. The kit has no sf library, so sf_1p08V_3p60V_m40C takes these from sg13g2_stdcell_slow_1p08V_125C, which has the same VDD, and its header comment says so. Each input edge is a straight ramp whose 20% to 80% time is the table's input transition.

Each table has five input transitions and five loads on Y. The input transitions are geometric over the kit's delay index (0.0186, 0.06338, 0.216, 0.7359 and 2.5074 ns). The loads are geometric from 1 fF up to the cell's max_capacitance, the load at which the output transition of the slowest corner reaches the kit's max_transition of 2.5074 ns, so that no table holds a transition that the kit forbids. The header carries default_max_transition and every input pin carries max_transition, as in the kit's libraries. max_capacitance of Y is the same in all four libraries, and a comment above it names the table, arc, corner and transition that set it. The templates keep the kit's range of loads, and every table gives its own.

| Cell | max_capacitance | Set by | Transition there |
|---|---|---|---|
| LSUP_X1 | 221.7 fF | rise_transition of A-Y at slow_1p08V_3p00V_125C | 2.5011 ns |
| LSDN_X1 | 42.05 fF | rise_transition of A-Y at slow_1p08V_3p00V_125C | 2.5000 ns |
| LSUP_ISO0_X1 | 221.4 fF | rise_transition of ISO-Y at slow_1p08V_3p00V_125C | 2.4979 ns |
| ISO_AND_X1 | 192.7 fF | fall_transition of A-Y at slow_1p08V_3p00V_125C | 2.4987 ns |
| LSDN_CC_X1 | 108.7 fF | rise_transition of A-Y at slow_1p08V_3p00V_125C | 2.5007 ns |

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
| rise_power, fall_power | per supply, the energy drawn from it over one edge of Y, less its leakage, and on a rise less the load's C x V^2 where it is Y's supply |
| rise_capacitance, fall_capacitance | charge over swing of the input edge at 0.06338 ns and 1 fF, with capacitance as their mean |
| leakage_power | per supply, its static power in each input state, from an operating point |
| cell_leakage_power | the input state with the greatest total over the supplies |

Each arc has one internal_power group per supply of the cell and each input state one leakage_power group per supply, each naming its supply with related_pg_pin, as in the kit's sg13g2_io libraries. A power report can therefore tell VDD from VDDH. ISO_AND_X1 has no VDDH, so it has one group per arc and state, related to VDD. The groups of an arc add up to the energy of both supplies, which is what signoff's arcs check compares, and the writer refuses a result whose shares do not add up to its totals.

`tests/test_characterise.py` checks the split against a deck of its own, `tests/cases/characterise/lsup_x1_supplies.sp`. The deck drives LSUP_X1 at typ with the characteriser's input edge (0.216 ns) into 20 fF, integrates each supply's current with `.meas` and takes each one's settled current as its leakage. The test runs the characteriser at the same point, writes and reads back the Liberty, and requires each supply's energy within 1% of the deck and its leakage within 5%. Leakage is looser because the characteriser's operating point runs at abstol 1e-13, which leaves the 0.4 pA that VDDH supplies with A high about 1% off.

| LSUP_X1 at typ, 0.216 ns, 20 fF | Liberty | Deck |
|---|---|---|
| rise_power, VDD | -1.698 fJ | -1.697 fJ |
| rise_power, VDDH | 165.35 fJ | 165.35 fJ |
| fall_power, VDD | 11.117 fJ | 11.116 fJ |
| fall_power, VDDH | 150.42 fJ | 150.42 fJ |
| leakage_power !A, VDD | 24.110 pW | 24.110 pW |
| leakage_power !A, VDDH | 1.657 pW | 1.657 pW |
| leakage_power A, VDD | 41.325 pW | 41.325 pW |
| leakage_power A, VDDH | 1.356 pW | 1.364 pW |

These come from `taskset -c 2,3 build/venv/bin/python -m pytest -s tests/test_characterise.py -k supply_shares` on the extracted netlist. With the shares of either supply swapped, the load's C x V^2 taken off twice or off VDD, or VDD's energy halved, the test fails.

Every signal pin names the supply of its domain in `cells/topologies.py` as its related power pin, and `voltage_map` gives VDD, VDDH and VSS at the corner. input_voltage_range and output_voltage_range span the four corners (VDD from 1.08 to 1.32 V, VDDH from 3.0 to 3.6 V). Like leak_nw, leakage leaves out the gate current that the driver of an input delivers. At fast and -40 C this is most of what LSUP_X1 draws with A high (25 pW from its supplies, 95 pW with A's source in signoff's arcs check).

Each simulation of a cell at a corner is one ngspice session on one thread, so the models load once. The session holds one copy of the cell and runs each table point as a transient of its own, then each static input state as an operating point. Between points, `alter` changes the load and the input sources. alterparam is not used, because the reset that it needs parses the deck again, 0.05 s a point against about 0.1 s for a whole LSDN_X1 transient. Each point therefore takes only its own time steps, and it gives the same tables as a run of its own to within 3e-5. Each input rises, settles for 120 ns, falls and settles again, with at most 40 steps across each settling time, and the edges take the steps that gear integration at reltol 3e-5 asks for. This keeps delays within 0.22% and slews within 0.26% of a run at reltol 1e-5 for LSUP_X1 and LSDN_X1 at typ. A point whose Y does not start and end within 10% of the rails fails the run, and the message names the cell, corner, arc and point. The sessions run side by side up to `-j`, each with its deck (`run.sp`) and log, the range pass in `build/lib/CELL/CORNER/range/`, the search in `build/lib/CELL/CORNER/limit_N/` and the tables in `build/lib/CELL/CORNER/`, with `result.json`.

| Cell | Points per corner | Range pass, four corners (s) | Search (s) | Tables (s), typ / slow / fast / sf |
|---|---|---|---|---|
| LSUP_X1 | 27 | 8.8 | 2.3 | 8.7 / 7.7 / 9.5 / 9.7 |
| LSDN_X1 | 27 | 4.0 | 2.0 | 4.0 / 3.7 / 3.8 / 3.8 |
| LSUP_ISO0_X1 | 54 | 30.3 | 13.7 | 28.7 / 32.5 / 35.8 / 35.1 |
| ISO_AND_X1 | 54 | 11.4 | 2.4 | 11.7 / 12.3 / 11.0 / 10.0 |

These times come from `taskset -c 2,3 make characterise JOBS=2` on the cells as drawn before the rail keep-out redraw, which took 158 s on a machine shared with other runs, with 303 s in its 38 sessions. The table of max_capacitance comes from `make all` on the cells as now drawn.

The floor of a session is what its points cost alone: one ngspice run per point, less the start-up of each run, plus one start-up. `benches/probes/session_floor.py` measures it on the grid of the committed typical library. It runs every point as a process of its own, each beside a start-up run that loads the models and the cell and simulates nothing, then runs the session on the same points, and repeats this. A start-up takes 0.18 to 0.40 s on this shared machine, so one round's ratio can be off by 0.3, and the script also gives the ratio of processor times.

| Cell at typ | Round | Floor (s) | Session (s) | Session over floor | Processor time, session over floor |
|---|---|---|---|---|---|
| LSUP_X1 | 1 | 7.92 | 7.03 | 0.89 | 0.89 |
| LSUP_X1 | 2 | 6.50 | 7.08 | 1.09 | 1.09 |
| LSDN_X1 | 1 | 3.18 | 4.66 | 1.46 | 1.13 |
| LSDN_X1 | 2 | 3.61 | 3.30 | 0.92 | 1.08 |

These come from `taskset -c 5 build/venv/bin/python benches/probes/session_floor.py`, which took 110 s.

On the kit's loads and the same netlists, these tables agree with those of the earlier method, one transient that held a copy of the cell for every point, within 0.22% for delays and 0.36% for slews at every cell and corner. Input capacitance agrees within 0.24% and leakage within 0.08%. Energies agree within 0.15% of the energy drawn. Where the load's C x V^2 is nearly all of it, that is up to 7.4% of the table entry (ISO_AND_X1 at 300 fF). In `signoff run signoff/estuary.toml --only liberty,arcs,logic,rebuilt` on the cells as drawn before the rail keep-out redraw, every liberty, arcs and logic item passed at all four corners, the delays within 0.42% (5 ps) and the slews within 0.86% (14 ps) of signoff's own ngspice runs. `make test` runs the same checks on every built cell as now drawn.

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
| iso_leak_nw | isolation cells only: static power from all supplies in the clamp states, with ISO at VDD's level |
| powerup_pct | LSUP_ISO0_X1 only: Y after VDDH ramps from 0 V in 10 us with VDD at 0 V, settled at 100 s, as a percentage of VDDH (`benches/lsup_iso0_x1_power.sp`) |
| vdd_off_pct, vdd_off_leak_nw | LSUP_ISO0_X1 only: with ISO asserted and held by an always-on source, VDD ramped to 0 V and back while VDDH stays on, Y's worst distance from 0 V as a percentage of VDDH, and the settled power drawn from VDDH while VDD is off (same bench) |

The load on an X1 cell is 5 x cin_ff, measured in the same run and applied with `alterparam`. Corners are typ (tt, 1.20/3.30 V, 25 C), slow (ss, 1.08/3.00 V, 125 C), fast (ff, 1.32/3.60 V, -40 C) and sf (1.08/3.60 V, -40 C), and the every-corner rows also run each corner at -40 C and 125 C. The mismatch rows of LSUP_X1 and LSUP_ISO0_X1 take mean plus three sigma of tpd_ns over 30 samples at sf, and that of LSDN_CC_X1 at the slow corner, at both temperatures.

The figures below come from the last step of `make sweep`, with the size vectors that the sizing loop picked (`signoff sim signoff/estuary.toml`, reports in `build/signoff/report/`). `make test` repeats them in `signoff run signoff/estuary.toml`. The every-corner figure is the worst over the four corners at both temperatures.

| Cell | cin_ff typ | tpd_ns typ | tpd_ns worst | tpd_ns mismatch | energy_fj typ | energy_fj worst | leak_nw typ | leak_nw worst |
|---|---|---|---|---|---|---|---|---|
| LSUP_X1 | 7.75 | 0.657 | 1.388 (sf, 125 C) | 1.639 (sf, 125 C) | 705 | 1180 (sf, -40 C) | 0.043 | 19.3 (fast, 125 C) |
| LSDN_X1 | 2.15 | 0.572 | 1.066 (slow, -40 C) | no row | 82.6 | 104 (fast, 125 C) | 0.0003 | 0.64 (fast, 125 C) |
| LSUP_ISO0_X1 | 2.07 | 0.688 | 1.417 (sf, 125 C) | 1.731 (sf, -40 C) | 444 | 938 (sf, -40 C) | 0.12 | 33.7 (fast, 125 C) |
| ISO_AND_X1 | 1.75 | 0.147 | 0.222 (slow, -40 C) | no row | 19.4 | 25.1 (fast, 125 C) | 0.094 | 28.1 (fast, 125 C) |
| LSDN_CC_X1 | 3.33 | 0.504 | 0.805 (slow, 125 C) | 0.882 (slow, 125 C) | 96.9 | 124 (fast, 125 C) | 0.042 | 15.0 (fast, 125 C) |

With ISO high, LSUP_ISO0_X1 holds Y within 1.8e-5% of 0 V and draws at most 39.8 nW, and ISO_AND_X1 holds Y within 0.0021% and draws at most 30.5 nW, both at fast and 125 C (limits 10% and 60 nW). Each pick sits on the edge of its binding row, as a least-area pick does: ISO_AND_X1 reads 0.147 ns against 0.15 ns typical, LSDN_X1 0.572 ns against 0.60 ns typical, and both LSUP cells sit on their mismatch rows, whose next smaller input NMOS misses them.

Both stretch rows of LSUP_X1 are missed. lsup_x1_tpd_stretch asks for 0.45 ns at typ and measures 0.657 ns. lsup_x1_area_stretch asks for 50 um2 and measures 58.06 um2, the bounding box of the drawn cell (16 sites), which since the redraw holds every shape inside the cell boundary. The binding area row, 86 um2 on the same bounding box, is met.

Four figures that signoff does not re-simulate are compared at one point with a second calculation in `tests/test_crosscheck.py`, on the LSUP_X1 schematic at the typical corner. Each comparison would catch a factor of 2.

| Figure | Bench | Second calculation | Ratio | Accepted |
|---|---|---|---|---|
| cin_ff | 7.99 fF | 7.01 fF, W x L x eps0 x 3.9 / tox of the three gates on A, tox from the kit's model files | 1.140 | 0.9 to 1.4 |
| energy_fj | 719 fJ | 760 fJ, the load's C V^2 (435 fJ) plus an unloaded run of the cell (325 fJ) | 0.945 | 0.85 to 1.05 |
| leak_nw | 0.0427 nW | 0.0429 nW, an operating point with A high, the worse state | 0.997 | 0.97 to 1.03 |
| area | 58.06 um2 | 7.68 x 7.56 um, the GDS boundary | 1.000 | 0.999 to 1.001 |

The bench's cin includes overlap and fringe capacitance, which the W x L product leaves out. The unloaded run wastes more current in the output stage while both of its devices conduct, so the sum is above the bench's energy.

## Beside the kit's own shifter

The bench `lsup_x1_vs_kit` (`benches/lsup_x1_vs_kit.py`, a command bench) drives the extracted LSUP_X1 and the kit's sg13g2_LevelUp from the same input edge into the same load, 5 x LSUP_X1's cin_ff, measured first in the same run. The kit's netlist is read from its IO library under `PDK_ROOT` at run time. The rows lsup_x1_vs_kit_tpd and lsup_x1_vs_kit_energy hold LSUP_X1 over the kit at no more than 1.0 at every corner, at -40 C and 125 C. These figures come from `signoff sim signoff/estuary.toml lsup_x1_vs_kit` on the cell as now drawn:

| Corner | Temperature | LSUP_X1 tpd (ns) | Kit tpd (ns) | tpd ratio | LSUP_X1 energy (fJ) | Kit energy (fJ) | Energy ratio |
|---|---|---|---|---|---|---|---|
| typ | -40 C | 0.569 | 0.626 | 0.909 | 696 | 1012 | 0.688 |
| typ | 125 C | 0.798 | 0.932 | 0.856 | 711 | 1068 | 0.666 |
| slow | -40 C | 0.925 | 1.204 | 0.768 | 618 | 895 | 0.690 |
| slow | 125 C | 1.213 | 1.490 | 0.814 | 609 | 912 | 0.668 |
| fast | -40 C | 0.441 | 0.492 | 0.895 | 849 | 1249 | 0.680 |
| fast | 125 C | 0.618 | 0.733 | 0.843 | 864 | 1317 | 0.656 |
| sf | -40 C | 1.151 | 1.555 | 0.740 | 1180 | 1848 | 0.639 |
| sf | 125 C | 1.389 | 1.933 | 0.718 | 1087 | 1769 | 0.615 |

The energy counts only the two supplies, as energy_fj does. The kit cell's input takes about 20 fF against LSUP_X1's 7.7 fF, so leaving out the input source favours the kit.

## Datasheets and the library table

Each built cell has a one-page datasheet, `doc/datasheets/CELL.md`, with a picture of its layout (`CELL_layout.png`, rendered by KLayout with the kit's layer properties) and a plot of delay and output transition against load from the typical and slow Liberty (`CELL_load.png`). `doc/comparison.md` is the library table: one row per built cell with its sites, area, delay, energy, leakage and input capacitance, beside the nearest kit buffer (sg13g2_buf_N for a cell of drive N) and, for a level shifter, the kit's own shifter of the same direction (sg13g2_LevelUp, sg13g2_LevelDown), at the cell's own load and input edge at the typical corner.

`make datasheets`, the last step of `make all`, runs the cells' benches on the extracted and the schematic netlists and the kit benches into `build/datasheet/`, then writes both with `python -m estuary datasheet` and `python -m estuary comparison`. Every number on a page is read from those runs, the Liberty or the LEF, and the writers refuse a missing or garbled source, and a Liberty whose cell area disagrees with the LEF. The kit figures come from the command bench `benches/kit_vs.py`, which shares its deck writer (`benches/kit_deck.py`) with `lsup_x1_vs_kit`. The kit buffer's simulated delay is held within 10% of the kit's own Liberty table at the same slew and load. The kit's sg13g2_LevelDown stops ngspice 45 with a time step too small in its dantenna protection diode as its input falls, so the bench leaves that diode (XDN, reverse biased over the whole swing, about 2 fF) out of its copy of the kit netlist, and the page says so. The kit figures are printed, and only the rows lsup_x1_vs_kit_tpd and lsup_x1_vs_kit_energy gate. `make datasheets` ends by checking every number of the committed table against the runs it has just made (`tests/test_comparison.py::test_real_page_equals_its_sources`). `make test` leaves that one test out, because CI does not make those runs, and checks the writers on committed cases instead.

## Generators and size vectors

A size vector (`cells/sizes/CELL.json`) gives each entry of the cell's topology (`cells/topologies.py`): device widths in um, the load length of LSUP, and the finger counts of the folded devices (`out_nf` for the LSUP output inverter, `second_p_nf` for the LSDN band PMOS). A width with fingers is the total over all fingers. The generators draw the widths and lengths of the sized topology, and the size reader refuses what they cannot draw. Where a row is short, a device is drawn in more fingers than its count, and LVS merges the parallel fingers. The LSUP input pair stands as four fingers in the lower row, the LSUP output PMOS as two in its column, and the LSDN band PMOS as up to three. The size reader takes the greatest finger width of each slot from the generators themselves, through one plan-only KLayout session (`layout/plan.rb`):

| Slot | Devices | Greatest finger width (um) |
|---|---|---|
| inv_n | LSUP MNI; the isolation gate's NMOS | 0.65 |
| inv_p | LSUP MPI; the isolation gate's PMOS | 1.24 |
| n_row | LSUP MN1, MN2, MNO; LSDN MNA, MNY | 2.20 |
| p_row | LSUP MPO; LSDN MPA | 1.91 |
| p_load | LSUP MP1, MP2 | 1.06 |
| band_p | LSDN MPY | 1.76 |

Every finger is at least 0.30 um wide. The LSUP load hangs its first gate under the VDD rail, so a load longer than 0.645 um leaves no room for its VDDH contact above the rail, and the generators refuse it. The size reader does not check this length. `make variants` draws the size vectors of `tests/cases/sizes/variants.json` in one KLayout session (for each topology the least and greatest of every slot, the longest load, odd widths on the 5 nm grid, and two and three fingers where a topology has a finger entry) and runs `signoff run signoff/variants.toml --only drc,lvs` on them. CI runs it on every change.

### What sets each width

The PMOS of the shifter's 3.3 V NWell and the LSDN band PMOS stand turned on their side, in columns with their gates running across them, so the NWells stay narrow. The widths below are for the picked size vectors, and the sites before are those of the cells drawn with Metal2 across the rails.

| Cell | Sites before | Sites now | What sets the width |
|---|---|---|---|
| LSUP_X1 | 21 | 16 | The input inverter's PMOS fills the left band to 1.25 um (0.13 um from the edge, 0.81 um long, NW.c 0.31 um). Then come NW.b1 (1.80 um), the 3.3 V NWell (2.59 um, made of NW.c1 0.62 um, the 0.30 um load column, Gat.b1 0.25 um between the two columns' gates, the 0.80 um output PMOS column and NW.c1 again) and NW.b1 to a neighbour's NWell 0.24 um inside the edge. They add up to 7.68 um. A 0.40 um load takes a 17th site. |
| LSUP_ISO0_X1 | 24 | 19 | The isolation gate's lower chain ends at 2.255 um and its band 0.31 um beyond (NW.c). The shifter follows as in LSUP_X1 (1.80, 2.59, 1.80 and 0.24 um), 8.995 um in all. |
| LSDN_X1 | 21 | 16 | The band PMOS stands as three 0.535 um fingers. The thick oxide starts 0.69 um from the edge (TGO.b 0.27 um from the 0.42 um VDD tie there) and covers the column by 0.27 um (TGO.a), and the band covers it by 0.62 um (NW.c1). NW.b1, the 1.54 um 3.3 V NWell around the 0.30 um first PMOS, NW.b1 and the neighbour's 0.24 um follow, 7.495 um in all. |
| ISO_AND_X1 | 5 | 5 | The lower chain (output inverter and NAND2, 1.925 um) starts at 0.33 um, so that Y's strap stands on the 0.48 um track, and ends 0.145 um from the right edge. |

LSDN_X1 misses the 15 sites of the target by 0.30 um. With the band's tie moved from the edge onto the band PMOS, the thick oxide could start 0.27 um from the edge and the cell would be 7.08 um wide. The three-finger column then needs its NWell below the band so close to the edge that it comes within NW.d (0.31 um) of a neighbour's N+ diffusion, which kit cells draw 0.11 um from their edge, and two such cells mirrored edge to edge break TGO.e (0.86 um). Both showed up in signoff's abutment check.

## Sizing loop

`python -m estuary sweep CELL` picks a cell's size vector: the least-area vector that meets every row of the specification after extraction. `make sweep` runs it on every built cell and then remakes the views. The grid of each topology is `sizing/grids/TOPOLOGY.toml`. It searches the input NMOS and at most two other entries, on steps that are whole multiples of the 5 nm grid, and fixes the rest. The reader refuses a grid with any vector that the size reader would refuse.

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

These results come from `make sweep JOBS=6` on the cells as now drawn, on a machine shared with other jobs, and ISO_AND_X1's from `python -m estuary sweep ISO_AND_X1 -j 6` after its grid was widened to the least finger:

| Cell | Searched | Grid | Schematic probes | Laid out | Time | Pick | Next smaller step |
|---|---|---|---|---|---|---|---|
| LSUP_X1 | in_n_w, load_p_w, load_p_l | 52 | 24 | 13 | 517 s | in_n_w 2.0, load 0.3 x 0.45, 16 sites | in_n_w 1.9: mismatch 1.841 ns, limit 1.8; the load at its floor |
| LSUP_ISO0_X1 | in_n_w, load_p_w, load_p_l | 52 | 24 | 8 | 700 s | in_n_w 1.7, load 0.3 x 0.60, 19 sites | in_n_w 1.6: mismatch 2.145 ns, limit 2.0; load_p_l 0.45: sf delay 2.107 ns, limit 2.0 |
| LSDN_X1 | first_n_w, second_p_w, second_n_w | 60 | 15 | 25 | 178 s | 0.3, 1.6, 0.3, 16 sites | second_p_w 1.4: typical delay 0.622 ns, limit 0.6; the NMOS at their floor |
| ISO_AND_X1 | nand_n_w, inv_n_w, inv_p_w | 96 | 24 | 13 | 119 s | 0.3, 0.3, 0.65, 5 sites | inv_p_w 0.5: typical delay 0.159 ns, limit 0.15; the NMOS at their floor |
| LSDN_CC_X1 | in_n_w, load_p_w, load_p_l | 120 | 18 | 1 | 281 s | 0.3, load 0.3 x 0.13, 15 sites | every searched entry at its floor |

The picks of LSUP_X1, LSUP_ISO0_X1 and LSDN_X1 are the vectors that the loop picked before the redraw, now at 16, 19 and 16 sites instead of 21, 24 and 21. LSDN_CC_X1's times come from `python -m estuary sweep LSDN_CC_X1 -j 2`. Its least drawable vector meets every row, so its pick has no smaller step to test, and its width is set by the NWell spacings rather than its devices. ISO_AND_X1's pick moved from 0.4, 0.5, 0.8 to 0.3, 0.3, 0.65 at the same 5 sites, because the redrawn isolation gate is faster (0.147 ns typical) and the grid now reaches the least finger. Three of LSUP_X1's points (in_n_w 1.7 to 1.9 with the 0.60 um load) passed their mismatch row and then missed lsup_x1_vs_kit_tpd at typ and -40 C (1.003 to 1.019), a row that the loop judges since the second review.

In LSDN_X1 nothing fights, and a wider input NMOS only raises cin and so the load, so its pick sits on the least finger. Its binding entry is the second-stage PMOS, whose next smaller step (1.4 um) misses the typical delay row at 0.612 ns. The input NMOS and the second-stage NMOS are at the least step of their grids, and the table records both as floors.

A post-layout point of LSDN_X1 that fails costs about 17 s of one core: 1 s for the LEF writer, 2.5 s for LVS, and 13 s for `signoff sim`, which extracts the point (3 s) and runs nine decks. DRC, 30 s, runs on the pick alone. In `python -m estuary sweep LSDN_X1 -j 8` on the cell as drawn before the redraw (21 sites, the same pick), the 25 recorded points took 114 s from the first drawing to the pick's DRC, 13 points a minute, on a machine whose other jobs held about four of its eight cores (load 4.7 before the start). At 17 s a point, eight free cores would evaluate about 28 points a minute and reach the pick, whose DRC ends the search, in about 85 s. That estimate was not measured on a free machine. LSUP_X1's pick is the vector it was drawn with before the loop existed.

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
| thin_output_stage | MNO and MPO become sg13_lv devices outside the thick oxide | 3 gate and 3 source_drain markers (MNO and the two fingers of MPO) |
| thin_input_pair | MN1 and MN2 become sg13_lv_nmos outside the thick oxide | 4 source_drain markers (the four fingers of the pair) |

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

| Instances | Cell | Connection |
|---|---|---|
| d0_reg to d5_reg | sg13g2_dfrbpq_1 | register the 1.2 V inputs d[0] to d[5] |
| up_vdd, up_vss, up_free | LSUP_X1 | d0_reg to d2_reg to the 3.3 V outputs hv_out[0] to hv_out[2] |
| up_iso_vdd, up_iso_vss, up_iso_free | LSUP_ISO0_X1 | d3_reg to d5_reg to hv_out[3] to hv_out[5], clamped low by the port iso |
| down_vdd, down_vss, down_free | LSDN_X1 | the 3.3 V inputs hv_in[0] to hv_in[2] down to in0_reg to in2_reg |
| in0_reg to in2_reg, out0_reg to out2_reg | sg13g2_dfrbpq_1 | register hv_in and the outputs q[0] to q[2] |
| gate_vdd, gate_vss, gate_free | ISO_AND_X1 | in0_reg to in2_reg to out0_reg to out2_reg, clamped low by iso |
| down_cc, in3_reg | LSDN_CC_X1, sg13g2_dfrbpq_1 | the 3.3 V input hv_in[3] down and registered to q[3], placed freely |

The flow adds `lef/estuary_site.lef` and the cells' LEF (ADDITIONAL_LEFS, the site first), their GDS, the site CoreSiteDouble and the project's Liberty at the slow and fast corners. Its tracks are the library's pin grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5, with a global routing layer adjustment of 0.3. The cells are on DONT_USE_CELLS, DONT_BUFFER_PORTS is 1, and the 3.3 V nets are dont_touch. The nets carry it rather than the cells, because `global_connect` skips a dont_touch instance.

The post-floorplan hook (`floorplan.tcl`) remakes every double-site row as R0. It then places the `_vdd` instance of each cell FIXED under the first TopMetal1 VDD strap and the `_vss` instance under the VSS strap beside it, one cell to a double row, with the strap's centre over the cell's middle rail crossing (6.88 um into LSUP_X1, 8.32 um into LSUP_ISO0_X1, 3.52 um into LSDN_X1 and 1.6 um into ISO_AND_X1 for the VDD strap). These are the spots where a cell drawn before the rail keep-out band shorted its latch or output node to the strap's via stack. Built with those older cells, the same block gave 2889 oxide markers from the merged nets. The `_free` instances are left to the placer. The power grid (`pdn.tcl`) draws the platform's VDD and VSS. It also draws a 0.40 um Metal3 VDDH stripe over every double row at y = 6.30 um, which overlaps each cell's Metal3 landing. These stripes reach a TopMetal1 and TopMetal2 ring that holds VDDH beside VDD and VSS, and the ring carries the block's VDDH pin. After the flow, `make block` runs `check_power_grid` on VDDH, VDD and VSS (`build/block/check_grid.log`) and the oxide deck on the routed GDS, with hv_in[0] to hv_in[3] and hv_out[0] to hv_out[5] declared as 3.3 V.

| Figure | Value |
|---|---|
| die | 150 x 150 um, core 89.28 x 89.28 um |
| design area | 1364 um2, 18% of the core |
| detailed router violations | 0 |
| check_power_grid | every shape of VDDH, VDD and VSS connected |
| oxide deck | 0 markers, 27 nets at 3.3 V |
| signoff routed | LVS (1570 devices) and DRC clean, with eight cells under straps |
| `make block` with JOBS=6 on a shared machine | 100 s |

These figures come from `make block JOBS=6` and `signoff run signoff/estuary.toml --only routed`.

## Set-up

You need the machine's `signoff` command, KLayout 0.30 (for the Ruby generators), ngspice 45, Magic and Netgen (which `signoff` runs), Python 3.11 with its `venv` module, OpenSTA and Yosys (for the Liberty tests), OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) with OpenROAD for the block, and the IHP SG13G2 PDK under `PDK_ROOT`. The Python packages are pinned in `requirements.txt` (the klayout module, numpy, liberty-parser, matplotlib for the datasheet plots, pytest and pytest-xdist). Both commands below first install them into a virtual environment, `build/venv`, which also sees the packages of the Python it was made from, so a package already present at its pinned version is not downloaded again. Set `HOST_PYTHON` to make the environment from another Python 3.11. Two commands cover the work:

| Command | What it does |
|---|---|
| `make sweep` | The main job. Runs the sizing loop on every built cell (about 35 minutes with JOBS=6 on a machine shared with other jobs), which writes `cells/sizes/` and `sizing/results/`. Then it draws every cell that has a size vector, writes its schematic and LEF into the committed views (`cells/`, `lef/`), extracts it with `signoff extract`, prints its area and the figures of its bench at every corner, and characterises it into `lib/`. `make` alone does the second half from the committed size vectors. |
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
| `estuary/` | Python package: template, size-vector, grid and variant readers, the sizing loop and its picker, schematic writer, LEF writer, characteriser and Liberty writer, Verilog writer, layout driver, area report, oxide check driver, library table and datasheet writers |
| `benches/` | ngspice testbenches, one per cell, and `probes/`, the schematic probes behind the figures in the documents |
| `lef/` | generated LEF of each cell and of the site |
| `lib/` | generated Liberty library of each corner |
| `verilog/` | generated Verilog model of each cell |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | `design_review.rst`, the review findings and how each is covered, the generated `comparison.md` and `datasheets/` |
| `tests/` | pytest files, `cases/` (inputs written for the tests), `faults/` (planted faults, as patches) |
| `decks/` | `oxide.drc`, the KLayout deck of the oxide stress check |
| `block/` | `afe_ctrl`, the ORFS design that places and routes the cells beside kit cells |
| `tools/` | `stage`, which times a CI stage |
