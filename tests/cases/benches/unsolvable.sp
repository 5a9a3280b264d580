* Isolation stub, Y = A AND NOT ISO, no operating point at A = VIN with ISO at at_iso * VIN
.subckt unsolvable a iso y vin vout vss params: at_iso=1
BY y vss v = v(vout, vss) * v(a, vss) * (v(vin, vss) - v(iso, vss)) / (v(vin, vss) * v(vin, vss))

* weigh the state 1 at A = VIN with ISO at at_iso * VIN, 1/8 at half of A and 0 with ISO at the other level
BC c vss v = pwr(v(a, vss) / v(vin, vss), 3) * ({at_iso} * v(iso, vss) / v(vin, vss) + (1 - {at_iso}) * (1 - v(iso, vss) / v(vin, vss)))

* load ROOT with c * (v^2 + 1) mA against 1k
* KCL at ROOT reads c * v^2 + v + c = 0 (v in volts), which has a real root only while c is at most 1/2. CROOT keeps the transient runs solvable, since 1 mA into 1 uF moves ROOT by only 11 mV in 11 us.
RROOT root vss 1k
CROOT root vss 1u
BROOT root vss i = 1m * v(c, vss) * (v(root, vss) * v(root, vss) + 1)
.ends unsolvable
