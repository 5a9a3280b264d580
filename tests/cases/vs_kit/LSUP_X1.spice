* LSUP_X1 stub
.subckt LSUP_X1 A Y VDD VDDH VSS
.ends LSUP_X1
