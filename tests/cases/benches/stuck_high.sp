* Stuck stub, Y held at VOUT
.subckt stuck_high a y vin vout vss
VTIE y vout 0
.ends stuck_high
