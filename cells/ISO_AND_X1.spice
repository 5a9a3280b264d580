* made by: python -m estuary schematic ISO_AND_X1
.subckt ISO_AND_X1 A ISO Y VDD VSS
XMNA AN A M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB M ISOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA AN A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPB AN ISOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNS ISOB ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPS ISOB ISO VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1
XMND Y AN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD Y AN VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1
.ends
