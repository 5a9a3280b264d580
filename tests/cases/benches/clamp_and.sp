* Isolation stub, Y = A AND NOT ISO
.subckt clamp_and a iso y vin vout vss
BY y vss v = v(vout, vss) * v(a, vss) * (v(vin, vss) - v(iso, vss)) / (v(vin, vss) * v(vin, vss))
.ends clamp_and
