* LSDN_X1 stub
.subckt LSDN_X1 A Y VDD VDDH VSS
.ends LSDN_X1
