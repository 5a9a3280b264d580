<!-- made by: python -m estuary datasheet LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1 --runs build/datasheet/extracted --schematic-runs build/datasheet/schematic --kit build/datasheet/kit --to doc/datasheets -->
# ISO_AND_X1

ISO_AND_X1 is an isolation cell, with Y = A & !ISO. A and Y are both in the VDD domain. While ISO is high, Y is held low. The capacitances and supply voltages below are those of the Liberty at typ_1p20V_3p30V_25C.

| Pin | Direction | Domain | Capacitance (fF) |
|---|---|---|---|
| A | input | VDD | 1.76 |
| ISO | input | VDD | 1.82 |
| Y | output | VDD | at most 193 (max_capacitance) |
| VDD | power | 1.2 V |  |
| VSS | ground | 0 V |  |

## Power sequence

> VDD only

## Layout

![ISO_AND_X1 as drawn, with its pin labels](ISO_AND_X1_layout.png)

| Cell | Sites | Size (um) | Area (um2) | Typical tpd (ns) |
|---|---|---|---|---|
| ISO_AND_X1 | 5 | 2.40 x 7.56 | 18.1 | 0.147 |
| sg13g2_buf_1 | 4 | 1.92 x 3.78 | 7.26 | 0.103 |

The kit buffer's size is the SIZE of its macro in the kit's LEF. Sites are counted in steps of 0.48 um, the width of both CoreSiteDouble and the kit's CoreSite. Each delay is the slower edge at typ_1p20V_3p30V_25C, with the kit cell in one deck beside ISO_AND_X1 and both driving the same load of 8.77 fF.

## Specification after extraction

| Row | Limit | typ 25 C | typ 25 C schematic | typ -40 C | typ 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | sf -40 C | sf 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| iso_and_x1_tpd | at most 0.4 ns |  |  | 0.146 | 0.149 | 0.222 | 0.216 | 0.105 | 0.112 | 0.182 | 0.176 |
| iso_and_x1_tpd_typ | at most 0.15 ns | 0.147 | 0.141 |  |  |  |  |  |  |  |  |
| iso_and_x1_energy | at most 100 fJ |  |  | 19.4 | 19.6 | 15.5 | 15.5 | 24.2 | 25.1 | 15.7 | 15.8 |
| iso_and_x1_energy_typ | at most 40 fJ | 19.4 | 17.9 |  |  |  |  |  |  |  |  |
| iso_and_x1_leak | at most 60 nW |  |  | 0.0208 | 4.19 | 0.00327 | 0.489 | 0.138 | 28.1 | 0.0212 | 6.85 |
| iso_and_x1_leak_typ | at most 1 nW | 0.0939 | 0.0979 |  |  |  |  |  |  |  |  |

The columns are the corners typ_1p20V_3p30V_25C, slow_1p08V_3p00V_125C, fast_1p32V_3p60V_m40C, sf_1p08V_3p60V_m40C at each temperature where a row runs, on the extracted netlist. The schematic column holds the same row on the schematic. Its devices take their diffusion from the model (pre_layout=1), while the extracted devices carry their drawn diffusion (pre_layout=0) and the wiring's resistance and capacitance, so the two differ. At slow, ISO_AND_X1 is slower at -40 C than at 125 C, the temperature of the slow Liberty. Its tpd_ns is 0.222 ns cold against 0.216 ns.

## Delay and transition against load

![ISO_AND_X1 delay and output transition against load](ISO_AND_X1_load.png)

The plot gives the arc from A to Y in the Liberty at typ_1p20V_3p30V_25C and slow_1p08V_3p00V_125C, at an input transition of 0.1 ns, interpolated between the table's columns. The dotted line marks max_capacitance, 193 fF.

## Clamp and power-down

| Row | Limit | typ -40 C | typ 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C | sf -40 C | sf 125 C |
|---|---|---|---|---|---|---|---|---|---|
| iso_and_x1_clamp | at most 10 % | 4.78e-7 | 4.38e-4 | 7.86e-8 | 9.12e-5 | 3.95e-6 | 0.00209 | 1.01e-6 | 0.00131 |
| iso_and_x1_iso_leak | at most 60 nW | 0.0157 | 4.63 | 0.00245 | 0.580 | 0.119 | 30.5 | 0.0180 | 8.42 |

With ISO high, clamp_pct is the distance of Y from its clamp level as a share of Y's supply, and iso_leak_nw is the power drawn meanwhile, with ISO at VDD's level. ISO's high level must be no lower than VDD's and within VDD's range. From a source below VDD, the PMOS that ISO drives does not turn fully off, and the cell can draw more than its iso_leak row allows.

## Sources

| Figures | Read from | Made by |
|---|---|---|
| Specification rows | build/datasheet/extracted (spec/values.csv) | `signoff sim signoff/estuary.toml iso_and_x1 --out build/datasheet/extracted` |
| Schematic column | build/datasheet/schematic (spec/values.csv) | `signoff sim signoff/estuary.toml iso_and_x1 --schematic --corner typ_1p20V_3p30V_25C --samples 0 --out build/datasheet/schematic` |
| Pins, delay plot | lib/estuary_typ_1p20V_3p30V_25C.lib and lib/estuary_slow_1p08V_3p00V_125C.lib | `python -m estuary characterise LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1` |
| Sites and size | build/lef/ISO_AND_X1.lef | `python3 -m estuary.lef ISO_AND_X1` |
| Layout picture | build/gds/ISO_AND_X1.gds | `python -m estuary layout ISO_AND_X1`, drawn with the kit's sg13g2.lyp |
| Kit cells' size | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef | the kit |
| Typical tpd beside the kit | build/datasheet/kit (run logs) | `signoff sim signoff/estuary.toml kit_buf_vs_iso_and_x1 --corner typ_1p20V_3p30V_25C --at temp=25 --out build/datasheet/kit` |
