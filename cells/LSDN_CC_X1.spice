* made by: python -m estuary schematic LSDN_CC_X1
.subckt LSDN_CC_X1 A Y VDD VDDH VSS
XMNI AN A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPI AN A VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN1 X A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMN2 XB AN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP1 X XB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 XB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNO Y X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPO Y X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
