* Isolation stub, Y at 1/20 of VOUT with ISO high
.subckt divider a iso y vin vout vss
* drive Y from A AND NOT ISO through 1k
BLOGIC logic vss v = v(vout, vss) * v(a, vss) * (v(vin, vss) - v(iso, vss)) / (v(vin, vss) * v(vin, vss))
RLOW logic y 1k

* pull Y up through 19k only while ISO is high
BTOP top vss v = v(vout, vss) * v(iso, vss) / v(vin, vss)
RHIGH top y 19k
.ends divider
