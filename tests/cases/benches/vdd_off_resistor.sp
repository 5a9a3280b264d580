* Power stub, a resistor on VOUT while VIN is off, or while it is on
.subckt vdd_off_resistor a iso y vin vout vss x xb params: r=100meg when_off=1
* pull the far end of R to VSS in the chosen state and to VOUT in the other
RLEAK vout sink {r}
BSINK sink vss v = v(vout, vss) * ({when_off} * v(vin, vss) / {vdd} + (1 - {when_off}) * (1 - v(vin, vss) / {vdd}))

* hold Y and X at VSS and XB at VOUT
BY y vss v = 0
BX x vss v = 0
BXB xb vss v = v(vout, vss)
.ends vdd_off_resistor
