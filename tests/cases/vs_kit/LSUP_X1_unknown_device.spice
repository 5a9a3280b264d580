* LSUP_X1 that ngspice can't elaborate
.subckt LSUP_X1 A Y VDD VDDH VSS
X0 A Y VSS VSS nokit_nmos w=1u l=0.45u
.ends LSUP_X1
