* Delay stub, Y = A OR A
.subckt delay_or a y vin vout vss params: early=0.1n late=0.3n
* copy A through two matched lines
* The buffer keeps A unloaded, and each line ends in its own impedance, so no edge is reflected.
EBUF drive vss a vss 1
TFIRST drive vss first vss z0=50 td={early}
RFIRST first vss 50
TSECOND drive vss second vss z0=50 td={late}
RSECOND second vss 50

* scale the smooth OR to VOUT
* Y rises with the earlier copy and falls with the later one, as long as the gap between the copies is longer than the input ramp.
BY y vss v = v(vout, vss) * (v(first, vss) / v(vin, vss) + v(second, vss) / v(vin, vss) - v(first, vss) * v(second, vss) / (v(vin, vss) * v(vin, vss)))
.ends delay_or
