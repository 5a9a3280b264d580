* Power stub, Y at level of VOUT, and Y, X and XB each moving by its own share of VOUT from 10 s to 100 s
.subckt drifting a iso y vin vout vss x xb params: level=0.05 y_move=0 x_move=0 xb_move=0 powerup=1 vdd_off=1
* pick the runs that move by ISO, 0 V in the power-up run and VDD in the VDD-off run
BRUN moving vss v = {powerup} * (1 - v(iso, vss) / {vdd}) + {vdd_off} * v(iso, vss) / {vdd}

* count from 0 at 10 s to 1 at 100 s
* The count is a straight line at every time, so the values that meas interpolates at 10 s and 100 s are exact.
BCOUNT count vss v = v(moving, vss) * (time - 10) / 90

* set Y, X and XB from the count
BY y vss v = v(vout, vss) * ({level} + {y_move} * v(count, vss))
BX x vss v = v(vout, vss) * {x_move} * v(count, vss)
BXB xb vss v = v(vout, vss) * (1 - {xb_move} * v(count, vss))
.ends drifting
