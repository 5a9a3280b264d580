* SAMPLE_X1 with a width that is not a number
.subckt SAMPLE_X1 A Y VDD VDDH VSS
XMNI AN A VSS VSS sg13_lv_nmos w=garbage l=0.13u ng=1
XMPI AN A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNO Y AN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMPO Y A VDDH VDDH sg13_hv_pmos
+ w=1u l=0.45u ng=1
.ends
