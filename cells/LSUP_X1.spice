* made by: python -m estuary schematic LSUP_X1
.subckt LSUP_X1 A Y VDD VDDH VSS
XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPI AN A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN1 X A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN2 XB AN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP1 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMP2 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMNO Y X VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMPO Y X VDDH VDDH sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends
