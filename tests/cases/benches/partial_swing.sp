* Swing stub, Y from low to high of VOUT as A goes from 0 to VIN
.subckt partial_swing a y vin vout vss params: low=0 high=1
BY y vss v = v(vout, vss) * ({low} + ({high} - {low}) * v(a, vss) / v(vin, vss))
.ends partial_swing
