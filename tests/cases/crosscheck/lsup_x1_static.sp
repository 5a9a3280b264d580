LSUP_X1 static power with A low and A high
.include corner.inc
.include cell.spice
.csparam supply_low={vdd}

VLOW vdd 0 {vdd}
VHIGH vddh 0 {vddh}
VIN a 0 0

* cell with nothing on Y
X1 a y vdd vddh 0 LSUP_X1

.control
* settle A at 0 V
op
let low_a_v = v(a)
let low_y_v = v(y)
let low_nw = -1e9 * (v(vdd) * i(vlow) + v(vddh) * i(vhigh))
let low_vdd_nw = -1e9 * v(vdd) * i(vlow)
let low_vddh_nw = -1e9 * v(vddh) * i(vhigh)
print low_a_v low_y_v low_vdd_nw low_vddh_nw low_nw

* settle A at VDD
alter vin dc = $&supply_low
op
let high_a_v = v(a)
let high_y_v = v(y)
let high_vdd_nw = -1e9 * v(vdd) * i(vlow)
let high_vddh_nw = -1e9 * v(vddh) * i(vhigh)
let high_nw = -1e9 * (v(vdd) * i(vlow) + v(vddh) * i(vhigh))
print high_a_v high_y_v high_vdd_nw high_vddh_nw high_nw
.endc
.end
