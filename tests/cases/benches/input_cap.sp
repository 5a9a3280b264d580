* Load stub, 7 fF on A
.subckt input_cap a y vin vout vss
CIN a vss 7f
RPULL y vss 1k
.ends input_cap
