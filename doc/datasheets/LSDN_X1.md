<!-- made by: python -m estuary datasheet LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 --runs build/datasheet/extracted --schematic-runs build/datasheet/schematic --kit build/datasheet/kit --to doc/datasheets -->
# LSDN_X1

LSDN_X1 is a level shifter down, with Y = A. A is in the VDDH domain and Y in the VDD domain. The capacitances and supply voltages below are those of the Liberty at typ_1p20V_3p30V_25C.

| Pin | Direction | Domain | Capacitance (fF) |
|---|---|---|---|
| A | input | VDDH | 2.15 |
| Y | output | VDD | at most 42.0 (max_capacitance) |
| VDD | power | 1.2 V |  |
| VDDH | power | 3.3 V |  |
| VSS | ground | 0 V |  |

## Power sequence

> none for safety. Y is undefined while either supply is off, and the down-direction study measures the current drawn then

## Layout

![LSDN_X1 as drawn, with its pin labels](LSDN_X1_layout.png)

| Cell | Sites | Size (um) | Area (um2) | Typical tpd (ns) |
|---|---|---|---|---|
| LSDN_X1 | 16 | 7.68 x 7.56 | 58.1 | 0.572 |
| sg13g2_buf_1 | 4 | 1.92 x 3.78 | 7.26 | 0.108 |
| sg13g2_LevelDown | IO cell | 7.97 x 27.8 | 221 | 0.410 |

The kit buffer's size is the SIZE of its macro in the kit's LEF. Sites are counted in steps of 0.48 um, the width of both CoreSiteDouble and the kit's CoreSite. The kit's level shifter is an IO cell whose GDS draws no boundary, so its size is its bounding box. Each delay is the slower edge at typ_1p20V_3p30V_25C, with the kit cell in one deck beside LSDN_X1 and both driving the same load of 10.8 fF.

## Specification after extraction

| Row | Limit | typ 25 C | typ 25 C schematic | typ -40 C | typ 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | sf -40 C | sf 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lsdn_x1_tpd | at most 1.2 ns |  |  | 0.548 | 0.599 | 1.07 | 0.913 | 0.357 | 0.438 | 0.661 | 0.671 |
| lsdn_x1_tpd_typ | at most 0.6 ns | 0.572 | 0.452 |  |  |  |  |  |  |  |  |
| lsdn_x1_energy | at most 750 fJ |  |  | 82.2 | 83.7 | 64.5 | 66.4 | 104 | 104 | 92.2 | 93.3 |
| lsdn_x1_energy_typ | at most 300 fJ | 82.6 | 61.7 |  |  |  |  |  |  |  |  |
| lsdn_x1_leak | at most 60 nW |  |  | 2.10e-5 | 0.129 | 1.33e-5 | 0.0301 | 6.07e-4 | 0.642 | 1.30e-4 | 0.279 |
| lsdn_x1_leak_typ | at most 2 nW | 2.84e-4 | 3.97e-4 |  |  |  |  |  |  |  |  |

The columns are the corners typ_1p20V_3p30V_25C, slow_1p08V_3p00V_125C, fast_1p32V_3p60V_m40C, sf_1p08V_3p60V_m40C at each temperature where a row runs, on the extracted netlist. The schematic column holds the same row on the schematic. Its devices take their diffusion from the model (pre_layout=1), while the extracted devices carry their drawn diffusion (pre_layout=0) and the wiring's resistance and capacitance, so the two differ. At slow, LSDN_X1 is slower at -40 C than at 125 C, the temperature of the slow Liberty. Its tpd_ns is 1.07 ns cold against 0.913 ns.

## Delay and transition against load

![LSDN_X1 delay and output transition against load](LSDN_X1_load.png)

The plot gives the arc from A to Y in the Liberty at typ_1p20V_3p30V_25C and slow_1p08V_3p00V_125C, at an input transition of 0.1 ns, interpolated between the table's columns. The dotted line marks max_capacitance, 42.0 fF.

## Sources

| Figures | Read from | Made by |
|---|---|---|
| Specification rows | build/datasheet/extracted (spec/values.csv) | `signoff sim signoff/estuary.toml lsdn_x1 --out build/datasheet/extracted` |
| Schematic column | build/datasheet/schematic (spec/values.csv) | `signoff sim signoff/estuary.toml lsdn_x1 --schematic --corner typ_1p20V_3p30V_25C --samples 0 --out build/datasheet/schematic` |
| Pins, delay plot | lib/estuary_typ_1p20V_3p30V_25C.lib and lib/estuary_slow_1p08V_3p00V_125C.lib | `python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1` |
| Sites and size | build/lef/LSDN_X1.lef | `python3 -m estuary.lef LSDN_X1` |
| Layout picture | build/gds/LSDN_X1.gds | `python -m estuary layout LSDN_X1`, drawn with the kit's sg13g2.lyp |
| Kit cells' size | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds | the kit |
| Typical tpd beside the kit | build/datasheet/kit (run logs) | `signoff sim signoff/estuary.toml kit_buf_vs_lsdn_x1 kit_leveldown_vs_lsdn_x1 --corner typ_1p20V_3p30V_25C --at temp=25 --out build/datasheet/kit` |
