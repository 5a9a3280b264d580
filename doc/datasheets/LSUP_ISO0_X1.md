<!-- made by: python -m estuary datasheet LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 --runs build/datasheet/extracted --schematic-runs build/datasheet/schematic --kit build/datasheet/kit --to doc/datasheets -->
# LSUP_ISO0_X1

LSUP_ISO0_X1 is a level shifter up and an isolation cell, with Y = A & !ISO. A is in the VDD domain and Y in the VDDH domain. While ISO is high, Y is held low. The capacitances and supply voltages below are those of the Liberty at typ_1p20V_3p30V_25C.

| Pin | Direction | Domain | Capacitance (fF) |
|---|---|---|---|
| A | input | VDD | 2.07 |
| ISO | input | VDD | 2.33 |
| Y | output | VDDH | at most 221 (max_capacitance) |
| VDD | power | 1.2 V |  |
| VDDH | power | 3.3 V |  |
| VSS | ground | 0 V |  |

## Power sequence

> as LSUP_X1, except that VDD may go off while VDDH stays on when ISO is asserted before VDD falls and held high by an always-on source until VDD is back (rows vdd_off, met for the nominal devices). Under local mismatch a cell can lose its state while VDD is off and draw far more from VDDH than lsup_iso0_x1_vdd_off_leak allows until VDD returns, although Y stays near 0 V

## Layout

![LSUP_ISO0_X1 as drawn, with its pin labels](LSUP_ISO0_X1_layout.png)

| Cell | Sites | Size (um) | Area (um2) | Typical tpd (ns) |
|---|---|---|---|---|
| LSUP_ISO0_X1 | 19 | 9.12 x 7.56 | 68.9 | 0.688 |
| sg13g2_buf_1 | 4 | 1.92 x 3.78 | 7.26 | 0.107 |
| sg13g2_LevelUp | IO cell | 4.75 x 20.0 | 95.2 | 0.648 |

The kit buffer's size is the SIZE of its macro in the kit's LEF. Sites are counted in steps of 0.48 um, the width of both CoreSiteDouble and the kit's CoreSite. The kit's level shifter is an IO cell whose GDS draws no boundary, so its size is its bounding box. Each delay is the slower edge at typ_1p20V_3p30V_25C, with the kit cell in one deck beside LSUP_ISO0_X1 and both driving the same load of 10.3 fF.

## Specification after extraction

| Row | Limit | typ 25 C | typ 25 C schematic | typ -40 C | typ 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | sf -40 C | sf 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lsup_iso0_x1_tpd | at most 2 ns |  |  | 0.590 | 0.836 | 1.11 | 1.31 | 0.432 | 0.632 | 1.38 | 1.42 |
| lsup_iso0_x1_tpd_typ | at most 1 ns | 0.688 | 0.682 |  |  |  |  |  |  |  |  |
| lsup_iso0_x1_energy | at most 3500 fJ |  |  | 441 | 443 | 441 | 406 | 513 | 523 | 938 | 780 |
| lsup_iso0_x1_energy_typ | at most 1400 fJ | 444 | 438 |  |  |  |  |  |  |  |  |
| lsup_iso0_x1_leak | at most 60 nW |  |  | 0.0336 | 5.35 | 0.00487 | 0.656 | 0.239 | 33.7 | 0.0268 | 7.41 |
| lsup_iso0_x1_leak_typ | at most 2 nW | 0.119 | 0.125 |  |  |  |  |  |  |  |  |
| lsup_iso0_x1_tpd_mismatch | at most 2 ns, 3sigma of 30 samples |  |  |  |  |  |  |  |  | 1.19 to 1.73 | 1.31 to 1.61 |

The columns are the corners typ_1p20V_3p30V_25C, slow_1p08V_3p00V_125C, fast_1p32V_3p60V_m40C, sf_1p08V_3p60V_m40C at each temperature where a row runs, on the extracted netlist. The schematic column holds the same row on the schematic. Its devices take their diffusion from the model (pre_layout=1), while the extracted devices carry their drawn diffusion (pre_layout=0) and the wiring's resistance and capacitance, so the two differ. The mismatch rows draw their samples with fixed seeds. A 3sigma row gives the mean less and plus three sigma.

## Delay and transition against load

![LSUP_ISO0_X1 delay and output transition against load](LSUP_ISO0_X1_load.png)

The plot gives the arc from A to Y in the Liberty at typ_1p20V_3p30V_25C and slow_1p08V_3p00V_125C, at an input transition of 0.1 ns, interpolated between the table's columns. The dotted line marks max_capacitance, 221 fF.

## Clamp and power-down

| Row | Limit | typ 25 C | typ 25 C schematic | typ -40 C | typ 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | sf -40 C | sf 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lsup_iso0_x1_clamp | at most 10 % |  |  | 9.67e-10 | 6.93e-6 | 3.46e-10 | 3.14e-6 | 3.35e-8 | 1.83e-5 | 7.44e-9 | 1.14e-5 |
| lsup_iso0_x1_iso_leak | at most 60 nW |  |  | 0.0213 | 6.46 | 0.00310 | 0.906 | 0.170 | 39.8 | 0.0209 | 11.0 |
| lsup_iso0_x1_vdd_off | at most 10 % |  |  | 1.18e-6 | 8.87e-6 | 1.33e-6 | 5.34e-6 | 1.09e-6 | 2.00e-5 | 9.74e-7 | 1.30e-5 |
| lsup_iso0_x1_vdd_off_leak | at most 60 nW |  |  | 9.54e-5 | 0.593 | 4.29e-5 | 0.160 | 0.00324 | 2.58 | 6.77e-4 | 0.812 |
| lsup_iso0_x1_powerup | at most 10 % (stretch) | 1.20e-8 | 2.05e-8 |  |  |  | 100 | 3.29e-8 |  | 7.37e-9 |  |

With ISO high, clamp_pct is the distance of Y from its clamp level as a share of Y's supply, and iso_leak_nw is the power drawn meanwhile, with ISO at VDD's level. ISO's high level must be no lower than VDD's and within VDD's range. From a source below VDD, the PMOS that ISO drives does not turn fully off, and the cell can draw more than its iso_leak row allows. The power-down rows come from a bench of their own. It ramps VDDH with VDD at 0 V (powerup_pct), and it removes VDD while VDDH stays on and an always-on source holds ISO high (vdd_off_pct, vdd_off_leak_nw).

## Sources

| Figures | Read from | Made by |
|---|---|---|
| Specification rows | build/datasheet/extracted (spec/values.csv) | `signoff sim signoff/estuary.toml lsup_iso0_x1 lsup_iso0_x1_power --out build/datasheet/extracted` |
| Schematic column | build/datasheet/schematic (spec/values.csv) | `signoff sim signoff/estuary.toml lsup_iso0_x1 lsup_iso0_x1_power --schematic --corner typ_1p20V_3p30V_25C --samples 0 --out build/datasheet/schematic` |
| Pins, delay plot | lib/estuary_typ_1p20V_3p30V_25C.lib and lib/estuary_slow_1p08V_3p00V_125C.lib | `python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1` |
| Sites and size | build/lef/LSUP_ISO0_X1.lef | `python3 -m estuary.lef LSUP_ISO0_X1` |
| Layout picture | build/gds/LSUP_ISO0_X1.gds | `python -m estuary layout LSUP_ISO0_X1`, drawn with the kit's sg13g2.lyp |
| Kit cells' size | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds | the kit |
| Typical tpd beside the kit | build/datasheet/kit (run logs) | `signoff sim signoff/estuary.toml kit_buf_vs_lsup_iso0_x1 kit_levelup_vs_lsup_iso0_x1 --corner typ_1p20V_3p30V_25C --at temp=25 --out build/datasheet/kit` |
