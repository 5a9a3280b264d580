* made by: python -m estuary schematic LSDN_X1
.subckt LSDN_X1 A Y VDD VDDH VSS
XMNA AN A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPA AN A VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMNY Y AN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPY Y AN VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends
