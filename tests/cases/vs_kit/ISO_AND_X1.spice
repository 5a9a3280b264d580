* ISO_AND_X1 stub
.subckt ISO_AND_X1 A ISO Y VDD VSS
.ends ISO_AND_X1
