<!-- made by: python -m estuary comparison build/datasheet/extracted build/datasheet/kit, from the signoff sim runs in build/datasheet/extracted and build/datasheet/kit and the LEF in build/lef -->
# The library beside the kit

Each built cell is set here beside the nearest cells of the kit. Every simulated figure comes from the extracted netlists through `signoff sim`, and every area from a LEF or GDS. The cell figures come from each cell's own bench over the corners of the specification. Each kit cell is simulated at typ_1p20V_3p30V_25C and 25 C in one deck with the library cell, from the same input edge (100 ps from 20% to 80%) into the same load, five times the library cell's input capacitance. A ratio is the library cell's figure over the kit cell's, so a ratio below 1 favours the library.

## Cells

The typical figures are at the typical corner and its own temperature. A worst figure is the greatest value over the rows of the specification on that figure, given with the corner and temperature where it occurs. The mismatch delay is the greatest value of the cell's mismatch row, with the statistic that signoff names, and a cell without such a row has none. The input capacitance is that of A at the typical corner.

| Cell | Sites | Area (um2) | Typical tpd (ns) | Worst tpd (ns) | Mismatch tpd (ns) | Typical energy (fJ) | Worst energy (fJ) | Typical leakage (nW) | Worst leakage (nW) | Input capacitance (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| LSUP_X1 | 16 | 58.1 | 0.657 | 1.39 (sf_1p08V_3p60V_m40C, 125 C) | 1.64 (sf_1p08V_3p60V_m40C, 125 C, 3sigma of 30 samples) | 705 | 1180 (sf_1p08V_3p60V_m40C, -40 C) | 0.0426 | 19.3 (fast_1p32V_3p60V_m40C, 125 C) | 7.75 |
| LSDN_X1 | 16 | 58.1 | 0.572 | 1.07 (slow_1p08V_3p00V_125C, -40 C) | no row | 82.6 | 104 (fast_1p32V_3p60V_m40C, 125 C) | 0.000284 | 0.642 (fast_1p32V_3p60V_m40C, 125 C) | 2.15 |
| LSUP_ISO0_X1 | 19 | 68.9 | 0.688 | 1.42 (sf_1p08V_3p60V_m40C, 125 C) | 1.73 (sf_1p08V_3p60V_m40C, -40 C, 3sigma of 30 samples) | 444 | 938 (sf_1p08V_3p60V_m40C, -40 C) | 0.119 | 33.7 (fast_1p32V_3p60V_m40C, 125 C) | 2.07 |
| ISO_AND_X1 | 5 | 18.1 | 0.147 | 0.222 (slow_1p08V_3p00V_125C, -40 C) | no row | 19.4 | 25.1 (fast_1p32V_3p60V_m40C, 125 C) | 0.0939 | 28.1 (fast_1p32V_3p60V_m40C, 125 C) | 1.75 |
| LSDN_CC_X1 | 15 | 54.4 | 0.504 | 0.805 (slow_1p08V_3p00V_125C, 125 C) | 0.882 (slow_1p08V_3p00V_125C, 125 C, 3sigma of 30 samples) | 96.9 | 124 (fast_1p32V_3p60V_m40C, 125 C) | 0.0416 | 15.0 (fast_1p32V_3p60V_m40C, 125 C) | 3.33 |

## Beside the kit buffer

Each cell stands beside the kit buffer of its drive. The buffer's area is the SIZE of its macro in the kit's standard-cell LEF, and its delay is the slower of its two edges, as for the library cells.

| Cell | Kit cell | Load (fF) | Cell tpd (ns) | Kit tpd (ns) | tpd ratio | Kit area (um2) | Area ratio |
|---|---|---|---|---|---|---|---|
| LSUP_X1 | sg13g2_buf_1 | 38.7 | 0.657 | 0.186 | 3.53 | 7.26 | 8.00 |
| LSDN_X1 | sg13g2_buf_1 | 10.8 | 0.572 | 0.108 | 5.30 | 7.26 | 8.00 |
| LSUP_ISO0_X1 | sg13g2_buf_1 | 10.3 | 0.688 | 0.107 | 6.43 | 7.26 | 9.50 |
| ISO_AND_X1 | sg13g2_buf_1 | 8.77 | 0.147 | 0.103 | 1.42 | 7.26 | 2.50 |
| LSDN_CC_X1 | sg13g2_buf_1 | 16.7 | 0.504 | 0.124 | 4.05 | 7.26 | 7.50 |

## Beside the kit's level shifters

Each level shifter stands beside the kit's own shifter of the same direction, sg13g2_LevelUp or sg13g2_LevelDown from the kit's IO library. The kit draws no boundary layer in these cells, so their area is the bounding box of the cell in the kit's IO GDS, every layer included. The energy is drawn from both supplies over one rising and one falling edge of the input.

The bench leaves one device of sg13g2_LevelDown out, the diode from VSS to its inverter's input in its secondary protection, because ngspice stops on that diode's model as the node falls to 0 V. The diode is reverse biased over the whole swing and adds about 2 fF.

| Cell | Kit cell | Load (fF) | Cell tpd (ns) | Kit tpd (ns) | tpd ratio | Cell energy (fJ) | Kit energy (fJ) | Energy ratio | Kit area (um2) | Area ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| LSUP_X1 | sg13g2_LevelUp | 38.7 | 0.657 | 0.738 | 0.890 | 705 | 1030 | 0.681 | 95.2 | 0.610 |
| LSDN_X1 | sg13g2_LevelDown | 10.8 | 0.572 | 0.410 | 1.40 | 82.6 | 63.8 | 1.29 | 221 | 0.262 |
| LSUP_ISO0_X1 | sg13g2_LevelUp | 10.3 | 0.688 | 0.648 | 1.06 | 444 | 797 | 0.557 | 95.2 | 0.724 |
| LSDN_CC_X1 | sg13g2_LevelDown | 16.7 | 0.504 | 0.419 | 1.20 | 96.9 | 71.9 | 1.35 | 221 | 0.246 |

## The kit buffer against its Liberty

The kit buffer's delay of each edge is compared with the kit's own Liberty table of the typical corner, interpolated bilinearly in input transition and load. The page is not written when either edge differs by more than 10%, as a wrong load or a swapped edge would make it.

| Beside | Kit cell | Load (fF) | Input slew (ns) | Rise (ns) | Rise, Liberty (ns) | Fall (ns) | Fall, Liberty (ns) | Greater difference (%) |
|---|---|---|---|---|---|---|---|---|
| LSUP_X1 | sg13g2_buf_1 | 38.7 | 0.100 | 0.186 | 0.193 | 0.171 | 0.177 | -3.89 |
| LSDN_X1 | sg13g2_buf_1 | 10.8 | 0.100 | 0.108 | 0.113 | 0.108 | 0.111 | -4.29 |
| LSUP_ISO0_X1 | sg13g2_buf_1 | 10.3 | 0.100 | 0.107 | 0.111 | 0.107 | 0.110 | -4.30 |
| ISO_AND_X1 | sg13g2_buf_1 | 8.77 | 0.100 | 0.102 | 0.107 | 0.103 | 0.106 | -4.30 |
| LSDN_CC_X1 | sg13g2_buf_1 | 16.7 | 0.100 | 0.124 | 0.130 | 0.121 | 0.126 | -4.40 |

## Remaking this page

Run the cells' own benches at every corner and the kit benches at the typical corner, then the writer:

```
signoff sim signoff/estuary.toml lsup_x1 lsdn_x1 lsup_iso0_x1 iso_and_x1 lsdn_cc_x1 --out build/datasheet/extracted
signoff sim signoff/estuary.toml kit_buf_vs_lsup_x1 kit_buf_vs_lsdn_x1 kit_buf_vs_lsup_iso0_x1 kit_buf_vs_iso_and_x1 kit_buf_vs_lsdn_cc_x1 lsup_x1_vs_kit kit_leveldown_vs_lsdn_x1 kit_levelup_vs_lsup_iso0_x1 kit_leveldown_vs_lsdn_cc_x1 --corner typ_1p20V_3p30V_25C --at temp=25 --out build/datasheet/kit
python -m estuary comparison build/datasheet/extracted build/datasheet/kit
```

Both runs must simulate the same layout. The writer stops when a kit bench measures a cell's input capacitance more than 0.1% away from the cell's own bench.
