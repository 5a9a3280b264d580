* Power stub, Y and X at VOUT only while VIN, A and ISO are all at 0 V
.subckt unpowered_latch a iso y vin vout vss x xb
BY y vss v = v(vout, vss) * max(0, 1 - 10 * (v(vin, vss) + v(a, vss) + v(iso, vss)))
BX x vss v = v(y, vss)
BXB xb vss v = v(vout, vss) - v(y, vss)
.ends unpowered_latch
