* Stuck stub, Y held at VSS
.subckt stuck_low a y vin vout vss
VTIE y vss 0
.ends stuck_low
