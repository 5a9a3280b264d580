<!-- made by: python -m estuary datasheet LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 --runs build/datasheet/extracted --schematic-runs build/datasheet/schematic --kit build/datasheet/kit --to doc/datasheets -->
# LSUP_X1

LSUP_X1 is a level shifter up, with Y = A. A is in the VDD domain and Y in the VDDH domain. The capacitances and supply voltages below are those of the Liberty at typ_1p20V_3p30V_25C.

| Pin | Direction | Domain | Capacitance (fF) |
|---|---|---|---|
| A | input | VDD | 7.75 |
| Y | output | VDDH | at most 222 (max_capacitance) |
| VDD | power | 1.2 V |  |
| VDDH | power | 3.3 V |  |
| VSS | ground | 0 V |  |

## Power sequence

> VDD up before VDDH, VDDH down before VDD, and VDD never off while VDDH is on

## Layout

![LSUP_X1 as drawn, with its pin labels](LSUP_X1_layout.png)

| Cell | Sites | Size (um) | Area (um2) | Typical tpd (ns) |
|---|---|---|---|---|
| LSUP_X1 | 16 | 7.68 x 7.56 | 58.1 | 0.657 |
| sg13g2_buf_1 | 4 | 1.92 x 3.78 | 7.26 | 0.186 |
| sg13g2_LevelUp | IO cell | 4.75 x 20.0 | 95.2 | 0.738 |

The kit buffer's size is the SIZE of its macro in the kit's LEF. Sites are counted in steps of 0.48 um, the width of both CoreSiteDouble and the kit's CoreSite. The kit's level shifter is an IO cell whose GDS draws no boundary, so its size is its bounding box. Each delay is the slower edge at typ_1p20V_3p30V_25C, with the kit cell in one deck beside LSUP_X1 and both driving the same load of 38.7 fF.

## Specification after extraction

| Row | Limit | typ 25 C | typ 25 C schematic | typ -40 C | typ 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | sf -40 C | sf 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lsup_x1_tpd | at most 1.8 ns |  |  | 0.569 | 0.798 | 0.925 | 1.21 | 0.440 | 0.618 | 1.15 | 1.39 |
| lsup_x1_tpd_typ | at most 0.9 ns | 0.657 | 0.668 |  |  |  |  |  |  |  |  |
| lsup_x1_energy | at most 3000 fJ |  |  | 696 | 711 | 618 | 609 | 849 | 864 | 1180 | 1090 |
| lsup_x1_energy_typ | at most 1200 fJ | 705 | 719 |  |  |  |  |  |  |  |  |
| lsup_x1_leak | at most 60 nW |  |  | 0.00906 | 3.06 | 0.00176 | 0.438 | 0.0485 | 19.3 | 0.0102 | 5.48 |
| lsup_x1_leak_typ | at most 2 nW | 0.0426 | 0.0427 |  |  |  |  |  |  |  |  |
| lsup_x1_tpd_mismatch | at most 1.8 ns, 3sigma of 30 samples |  |  |  |  |  |  |  |  | 0.881 to 1.51 | 1.15 to 1.64 |
| lsup_x1_vs_kit_tpd | at most 1 |  |  | 0.909 | 0.856 | 0.768 | 0.814 | 0.895 | 0.843 | 0.740 | 0.718 |
| lsup_x1_vs_kit_energy | at most 1 |  |  | 0.688 | 0.666 | 0.690 | 0.668 | 0.680 | 0.656 | 0.639 | 0.615 |
| lsup_x1_tpd_stretch | at most 0.45 ns (stretch) | 0.657 | 0.668 |  |  |  |  |  |  |  |  |

The columns are the corners typ_1p20V_3p30V_25C, slow_1p08V_3p00V_125C, fast_1p32V_3p60V_m40C, sf_1p08V_3p60V_m40C at each temperature where a row runs, on the extracted netlist. The schematic column holds the same row on the schematic. Its devices take their diffusion from the model (pre_layout=1), while the extracted devices carry their drawn diffusion (pre_layout=0) and the wiring's resistance and capacitance, so the two differ. The mismatch rows draw their samples with fixed seeds. A 3sigma row gives the mean less and plus three sigma.

## Delay and transition against load

![LSUP_X1 delay and output transition against load](LSUP_X1_load.png)

The plot gives the arc from A to Y in the Liberty at typ_1p20V_3p30V_25C and slow_1p08V_3p00V_125C, at an input transition of 0.1 ns, interpolated between the table's columns. The dotted line marks max_capacitance, 222 fF.

## Sources

| Figures | Read from | Made by |
|---|---|---|
| Specification rows | build/datasheet/extracted (spec/values.csv) | `signoff sim signoff/estuary.toml lsup_x1 lsup_x1_vs_kit --out build/datasheet/extracted` |
| Schematic column | build/datasheet/schematic (spec/values.csv) | `signoff sim signoff/estuary.toml lsup_x1 lsup_x1_vs_kit --schematic --corner typ_1p20V_3p30V_25C --samples 0 --out build/datasheet/schematic` |
| Pins, delay plot | lib/estuary_typ_1p20V_3p30V_25C.lib and lib/estuary_slow_1p08V_3p00V_125C.lib | `python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1` |
| Sites and size | build/lef/LSUP_X1.lef | `python3 -m estuary.lef LSUP_X1` |
| Layout picture | build/gds/LSUP_X1.gds | `python -m estuary layout LSUP_X1`, drawn with the kit's sg13g2.lyp |
| Kit cells' size | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds | the kit |
| Typical tpd beside the kit | build/datasheet/kit (run logs) | `signoff sim signoff/estuary.toml kit_buf_vs_lsup_x1 lsup_x1_vs_kit --corner typ_1p20V_3p30V_25C --at temp=25 --out build/datasheet/kit` |
