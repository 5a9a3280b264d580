* LSUP_X1 whose output never moves: A sees a gate, Y is held at VSS
.subckt LSUP_X1 A Y VDD VDDH VSS
X0 VSS A VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 Y VSS 1k
.ends
