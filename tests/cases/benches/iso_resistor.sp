* Isolation stub, a resistor on VOUT with ISO high
.subckt iso_resistor a iso y vin vout vss params: r=100meg
BY y vss v = v(vout, vss) * v(a, vss) * (v(vin, vss) - v(iso, vss)) / (v(vin, vss) * v(vin, vss))

* pull the far end of R to VSS with ISO high and to VOUT with ISO low
RLEAK vout sink {r}
BSINK sink vss v = v(vout, vss) * (v(vin, vss) - v(iso, vss)) / v(vin, vss)
.ends iso_resistor
