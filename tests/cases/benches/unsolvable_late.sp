* Power stub, Y = 0 V, no solution after 50 s, so that neither run reaches its end
.subckt unsolvable_late a iso y vin vout vss x xb
BY y vss v = 0
BX x vss v = 0
BXB xb vss v = v(vout, vss)

* load ROOT with c * (v^2 + 1) mA against 1k, with c stepping from 0 to 1 at 50 s
* KCL at ROOT reads c * v^2 + v + c = 0 (v in volts), which has a real root only while c is at most 1/2.
BC c vss v = u(time - 50)
RROOT root vss 1k
BROOT root vss i = 1m * v(c, vss) * (v(root, vss) * v(root, vss) + 1)
.ends unsolvable_late
