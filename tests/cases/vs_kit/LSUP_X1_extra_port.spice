* LSUP_X1 stub with a port the bench does not drive
.subckt LSUP_X1 A Y VDD VDDH VSS ISO
.ends LSUP_X1
