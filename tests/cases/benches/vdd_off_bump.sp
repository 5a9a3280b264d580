* Power stub, Y lifted while VIN ramps, by early of VOUT before 50 s and by late of VOUT after
.subckt vdd_off_bump a iso y vin vout vss x xb params: early=0.3 late=0.2
* weigh the ramp 1 at half of VDD and 0 at either end
BRAMP ramp vss v = 4 * (v(vin, vss) / {vdd}) * (1 - v(vin, vss) / {vdd})

* lift Y on the falling ramp by early and on the rising ramp by late
BY y vss v = v(vout, vss) * v(ramp, vss) * ({early} * (1 - u(time - 50)) + {late} * u(time - 50))

* hold X at VOUT and XB at VSS
BX x vss v = v(vout, vss)
BXB xb vss v = 0
.ends vdd_off_bump
