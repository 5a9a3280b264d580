* Isolation stub, Y = A whatever ISO does
.subckt buffer a iso y vin vout vss
BY y vss v = v(vout, vss) * v(a, vss) / v(vin, vss)
.ends buffer
