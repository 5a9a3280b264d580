* Power-up stub, Y at VOUT only while VIN, A and ISO are all at 0 V
.subckt unpowered_high a iso y vin vout vss
BY y vss v = v(vout, vss) * max(0, 1 - 10 * (v(vin, vss) + v(a, vss) + v(iso, vss)))
.ends unpowered_high
