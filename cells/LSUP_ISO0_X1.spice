* made by: python -m estuary schematic LSUP_ISO0_X1
.subckt LSUP_ISO0_X1 A ISO Y VDD VDDH VSS
XMNA AN A M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB M ISOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA AN A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPB AN ISOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNS ISOB ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPS ISOB ISO VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMND AD AN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPD AD AN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN1 X AD VSS VSS sg13_hv_nmos w=1.7u l=0.45u ng=1
XMN2 XB AN VSS VSS sg13_hv_nmos w=1.7u l=0.45u ng=1
XMP1 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1
XMP2 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1
XMNO Y X VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMPO Y X VDDH VDDH sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends
