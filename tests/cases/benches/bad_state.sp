* Isolation stub, one bad clamp state at A = bad * VIN
.subckt bad_state a iso y vin vout vss params: bad=0 r=100meg
* weigh the state 1 at A = bad * VIN, 1/16 half a swing away and 0 a full swing away
BNEAR near vss v = 1 - abs(v(a, vss) / v(vin, vss) - {bad})
BWEIGHT weight vss v = v(iso, vss) / v(vin, vss) * v(near, vss) * v(near, vss) * v(near, vss) * v(near, vss)

* lift Y by 30% of VOUT in that state
BY y vss v = v(vout, vss) * (v(a, vss) * (v(vin, vss) - v(iso, vss)) / (v(vin, vss) * v(vin, vss)) + 0.3 * v(weight, vss))

* draw VOUT^2 / R in that state
RLEAK vout sink {r}
BSINK sink vss v = v(vout, vss) * (1 - v(weight, vss))
.ends bad_state
